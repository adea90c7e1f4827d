prasubharmonic IF amplifier noise bench: input-referred noise at 25 MHz from the pumped mixer source

.param iprobe=10u
.param tsettle=100n
.param twindow=20n
.csparam supply={vdd}
.csparam iprobe={iprobe}
.csparam wstart={tsettle}
.csparam wstop={tsettle+twindow}

vsup vdd 0 dc {vdd}

* Pumped copy: splitter and core with the LO running, vbias from gate_bias at the
* calibrated code. A DC probe current into if_port gives its pumped DC resistance.
iref_pump iref_pump 0 dc 10u
xbias_pump iref_pump c0 c1 c2 c3 c4 c5 vbias_pump rep_pump tgt_pump vdd 0 gate_bias
vlo_pump lo_pump_s 0 dc 0 sin(0 0.632 1.2g 0 0 0)
rlo_pump lo_pump_s lo_pump 50
xsplit_pump lo_pump lo_p_pump lo_n_pump vdd 0 lo_splitter
xcore_pump rf_pump lo_p_pump lo_n_pump vbias_pump if_pump 0 mixer_core
rrf_pump rf_pump 0 50
iprobe_pump 0 if_pump dc {iprobe}

* calibration code bits
vc0 c0_s 0 dc 0
rc0 c0_s c0 50
vc1 c1_s 0 dc 0
rc1 c1_s c1 50
vc2 c2_s 0 dc 0
rc2 c2_s c2 50
vc3 c3_s 0 dc 0
rc3 c3_s c3 50
vc4 c4_s 0 dc 0
rc4 c4_s c4 50
vc5 c5_s 0 dc 0
rc5 c5_s c5 50

* Source under test: the same cells with the LO idle, the switches held by gate_bias
* at the code whose DC if_port resistance matches the pumped one
iref_main iref_main 0 dc 10u
xbias_main iref_main m0 m1 m2 m3 m4 m5 vbias_main rep_main tgt_main vdd 0 gate_bias
vlo_main lo_main_s 0 dc 0
rlo_main lo_main_s lo_main 50
xsplit_main lo_main lo_p_main lo_n_main vdd 0 lo_splitter
xcore_main rf_main lo_p_main lo_n_main vbias_main if_port 0 mixer_core
rrf_main rf_main 0 50
iprobe_main 0 if_port dc {iprobe}

* matching code bits, shared by the Thevenin copy
vm0 m0_s 0 dc 0
rm0 m0_s m0 50
vm1 m1_s 0 dc 0
rm1 m1_s m1 50
vm2 m2_s 0 dc 0
rm2 m2_s m2 50
vm3 m3_s 0 dc 0
rm3 m3_s m3 50
vm4 m4_s 0 dc 0
rm4 m4_s m4 50
vm5 m5_s 0 dc 0
rm5 m5_s m5 50

* amplifier behind a zero-impedance series source, into its load
vseries if_port amp_in dc 0 ac 0
xamp amp_in if_out vdd 0 if_amplifier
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
let high = supply

* calibrated code, by the search's own rule on DC operating points
foreach bit 5 4 3 2 1 0
  alter vc$bit dc = $&high
  op
  if v(rep_pump) <= v(tgt_pump)
    alter vc$bit dc = 0
  end
end

* pumped DC resistance at if_port
save v(if_pump)
tran 5p $&wstop 0 10p
meas tran vpump avg v(if_pump) from=$&wstart to=$&wstop
let r_pump = vpump / iprobe
set r_pump = "$&r_pump"
delete all

* code whose LO-idle DC resistance is the lowest above the pumped one
foreach bit 5 4 3 2 1 0
  alter vm$bit dc = $&high
  op
  if v(if_port) / iprobe < $r_pump
    alter vm$bit dc = 0
  end
end
op
let r_match = v(if_port) / iprobe
echo "pumped if_port DC resistance $r_pump ohm, matched LO-idle $&r_match ohm at vbias $&v(vbias_main) V"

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
let listed2 = onoise.m.xamp.xm1.msky130_fd_pr__pfet_01v8^2 + onoise.m.xamp.xm2.msky130_fd_pr__nfet_01v8^2 + onoise.m.xamp.xm3.msky130_fd_pr__pfet_01v8^2
let listed2 = listed2 + onoise_r.xamp.xrd1.rbody^2 + onoise_r.xamp.xrd1.rhead^2 + onoise_r.xamp.xrd2.rbody^2 + onoise_r.xamp.xrd2.rhead^2
let listed2 = listed2 + onoise_r.xamp.xrd3.rbody^2 + onoise_r.xamp.xrd3.rhead^2 + onoise_r.xamp.xrf.rbody^2 + onoise_r.xamp.xrf.rhead^2
let flicker2 = onoise.m.xamp.xm1.msky130_fd_pr__pfet_01v8.1overf^2 + onoise.m.xamp.xm2.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xamp.xm3.msky130_fd_pr__pfet_01v8.1overf^2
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
if mismatch < 0.01
  echo "en_nv = $&en_nv"
  echo "flicker_pct = $&flicker_pct"
else
  echo "the cell's listed devices give $listed2 V^2/Hz against $&own2 by subtraction: no noise figure"
end
.endc
.end
