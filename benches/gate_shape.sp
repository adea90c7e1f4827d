gate_shape: LO splitter into the mixer core at three LO levels, gate swing and harmonics, conversion through the real IF path

* The LO runs at -6 dBm for tsettle, which must cover the swing loop's start from the operating
* point, and then steps to 0 and +6 dBm, each after tresettle. Every level ends in an 80 ns
* coherent window (1 IF, 48 LO and 97 RF periods a half), and gate_shape_post.py refuses a window
* whose halves disagree. Waveforms are kept from tsave (--at tsave=0 shows the whole start).
.param tsettle=1.5u
.param tresettle=200n
.param twindow=80n
.param tsecond={tsettle+twindow+tresettle}
.param tthird={tsecond+twindow+tresettle}
.param tend={tthird+twindow+1n}
.param tsave={tsettle-1n}
.csparam tsettle={tsettle}
.csparam tsecond={tsecond}
.csparam tthird={tthird}
.csparam tend={tend}
.csparam tsave={tsave}

* supplies, the splitter's apart for its current
vdd vdd 0 {vdd}
vsplit vdd_split 0 {vdd}

* LO from 50 ohm at -6, 0 and +6 dBm in turn (0.316, 0.632 and 1.262 V open circuit).
* Each step adds a source in phase with the first, so the LO never jumps in phase.
vlo_m6 lo_a 0 sin(0 0.316 1.2g)
vlo_0 lo_b lo_a sin(0 0.316 1.2g {tsecond-tresettle} 0 {360*1.2g*(tsecond-tresettle)})
vlo_p6 lo_src lo_b sin(0 0.630 1.2g {tthird-tresettle} 0 {360*1.2g*(tthird-tresettle)})
rlo lo_src lo 50

* -30 dBm RF from 50 ohm
vrf rf_src 0 sin(0 0.02 2.425g)
rrf rf_src rf 50

xlosplit lo lo_p lo_n vdd_split 0 lo_splitter
xmixer rf lo_p lo_n vbias if_port 0 mixer_core

* IF amplifier into its load
xifamp if_port if_out vdd 0 if_amplifier
cload if_out 0 2p
rload if_out 0 5k

* gate bias from the calibrator's own DAC and replica
iref_cal iref 0 dc 10u
xbias iref c0 c1 c2 c3 c4 c5 vbias rep tgt vdd 0 gate_bias

* Ceiling probe: for one operating point trim is pulled to the supply, so the trim device
* carries the cap's current. The resistor stays at 1 Tohm otherwise.
rceiling xlosplit.trim trim_pull 1e12
vceiling trim_pull 0 {vdd}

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

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=12
let high = @vdd[dc]

* calibrated code by the search's own rule, on DC operating points
let code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  alter vc$bit dc = $&high
  op
  if v(rep) <= v(tgt)
    alter vc$bit dc = 0
  else
    let code = code + weight
  end
  let weight = weight/2
end
op
let vbias_cal = v(vbias)
echo "$&code $&vbias_cal" > gate_code.txt

* the drivers' current ceiling, with trim pulled up
alter rceiling = 1
op
let ceiling = @m.xlosplit.xmtrim.msky130_fd_pr__nfet_01v8[id]
echo "$&ceiling" > gate_ceiling.txt
alter rceiling = 1e12
destroy all

* the post reads the figures; nothing is printed here, so an unsettled window gives none
save v(xmixer.g1) v(xmixer.g2) v(rf) v(if_port) v(if_out) i(vsplit) @m.xlosplit.xmpa_drv.msky130_fd_pr__pfet_01v8[id] @m.xlosplit.xmpb_drv.msky130_fd_pr__pfet_01v8[id] @m.xlosplit.xmtrim.msky130_fd_pr__nfet_01v8[id]
tran 20p $&tend $&tsave 20p
echo "$&tsettle $&tsecond $&tthird" > gate_window.txt
let drivers = @m.xlosplit.xmpa_drv.msky130_fd_pr__pfet_01v8[id] + @m.xlosplit.xmpb_drv.msky130_fd_pr__pfet_01v8[id]
let trim_current = @m.xlosplit.xmtrim.msky130_fd_pr__nfet_01v8[id]
wrdata gate_wave.txt v(xmixer.g1) v(xmixer.g2) v(rf) v(if_port) v(if_out) i(vsplit) drivers trim_current
.endc

.end
