prasubharmonic IF amplifier noise bench: input-referred noise at 25 MHz from the pumped mixer source

vsup vdd 0 dc {vdd}

* pumped mixer source, and the matched LO-idle source at if_port
.include $ROOT/benches/pumped_source.inc

* amplifier behind a zero-impedance series source, into its load
vseries if_port amp_in dc 0 ac 0
vsup_amp vdd_amp 0 dc {vdd}
xamp amp_in if_out vdd_amp 0 if_amplifier
cload if_out 0 2p
rload if_out 0 5k

* Open-circuit copy of the source: its if_port noise is the source's Thevenin noise
iref_thev iref_thev 0 dc 10u
xbias_thev iref_thev m0 m1 m2 m3 m4 m5 vbias_thev rep_thev tgt_thev vdd 0 gate_bias
vlo_thev lo_thev_s 0 dc 0
rlo_thev lo_thev_s lo_thev 50
xsplit_thev lo_thev lo_p_thev lo_n_thev vdd 0 lo_splitter
xcore_thev rf_thev lo_p_thev lo_n_thev vbias_thev if_thev 0 mixer_core
rrf_thev rf_thev 0 50
iprobe_thev 0 if_thev dc {iprobe}

.control
source $ROOT/benches/pumped_source.ngs

* amplifier supply current
op
let amp_ua = -i(vsup_amp) * 1e6
set amp_ua = "$&amp_ua"

* gain from the series source and the source resistance, at 25 MHz
alter vseries acmag = 1
ac lin 1 25meg 25meg
let gain = mag(v(if_out))
let gain_db = db(v(if_out))
let rs_ohm = real(-v(if_port) / i(vseries))
set gain = "$&gain"
set gain_db = "$&gain_db"
set rs_ohm = "$&rs_ohm"

* The amplifier's own noise is the total at if_out less the source's Thevenin noise
* times the gain and less the load; the sum over the cell's devices must agree.
noise v(if_out) vseries lin 1 25meg 25meg 1
let total2 = onoise_spectrum^2
let load2 = onoise_rload^2
let listed2 = onoise.m.xamp.xm1n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xamp.xm1p.msky130_fd_pr__pfet_01v8^2
let listed2 = listed2 + onoise.m.xamp.xm2n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xamp.xm2p.msky130_fd_pr__pfet_01v8_lvt^2
let listed2 = listed2 + onoise.m.xamp.xm3n.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xamp.xm3p.msky130_fd_pr__pfet_01v8_lvt^2
let listed2 = listed2 + onoise.m.xamp.xmref.msky130_fd_pr__pfet_01v8^2 + onoise.m.xamp.xmbn.msky130_fd_pr__pfet_01v8^2
let listed2 = listed2 + onoise.m.xamp.xmrefn.msky130_fd_pr__nfet_01v8_lvt^2
let listed2 = listed2 + onoise_r.xamp.xrf.rbody^2 + onoise_r.xamp.xrf.rhead^2 + onoise_r.xamp.xr1p.rbody^2 + onoise_r.xamp.xr1p.rhead^2
let listed2 = listed2 + onoise_r.xamp.xr3n.rbody^2 + onoise_r.xamp.xr3n.rhead^2 + onoise_r.xamp.xrref.rbody^2 + onoise_r.xamp.xrref.rhead^2
let flicker2 = onoise.m.xamp.xm1n.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise.m.xamp.xm1p.msky130_fd_pr__pfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xamp.xm2n.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise.m.xamp.xm2p.msky130_fd_pr__pfet_01v8_lvt.1overf^2
let flicker2 = flicker2 + onoise.m.xamp.xm3n.msky130_fd_pr__nfet_01v8_lvt.1overf^2 + onoise.m.xamp.xm3p.msky130_fd_pr__pfet_01v8_lvt.1overf^2
set total2 = "$&total2"
set load2 = "$&load2"
set listed2 = "$&listed2"
set flicker2 = "$&flicker2"

alter vseries acmag = 0
alter iprobe_thev acmag = 1
noise v(if_thev) iprobe_thev lin 1 25meg 25meg 1
let own2 = $total2 - onoise_spectrum^2 * $gain^2 - $load2
let en_nv = sqrt(own2) / $gain * 1e9
let flicker_pct = 100 * $flicker2 / own2
let mismatch = abs($listed2 / own2 - 1)
echo "gain_db = $gain_db"
echo "rs_ohm = $rs_ohm"
echo "amp_ua = $amp_ua"
if mismatch < 0.01
  echo "en_nv = $&en_nv"
  echo "flicker_pct = $&flicker_pct"
else
  echo "the cell's listed devices give $listed2 V^2/Hz against $&own2 by subtraction: no noise figure"
end

* Own noise from 1 to 1000 MHz by the same subtraction, written for the datasheet's plot.
* Each noise run leaves its spectrum and then an integrated plot, and the integrated one
* is destroyed so the spectrum plot is current again.
set wr_singlescale
set wr_vecnames
alter iprobe_thev acmag = 0
alter vseries acmag = 1
ac dec 10 1meg 1g
let gain_sweep = mag(v(if_out))
set gain_plot = $curplot
noise v(if_out) vseries dec 10 1meg 1g 1
destroy $curplot
set amp_plot = $curplot
alter vseries acmag = 0
alter iprobe_thev acmag = 1
noise v(if_thev) iprobe_thev dec 10 1meg 1g 1
destroy $curplot
let gain_sweep = {$gain_plot}.gain_sweep
let own_sweep = {$amp_plot}.onoise_spectrum^2 - (onoise_spectrum * gain_sweep)^2 - {$amp_plot}.onoise_rload^2
let en_sweep = sqrt(own_sweep) / gain_sweep
wrdata ifamp_noise_sweep.txt en_sweep gain_sweep
.endc
.end
