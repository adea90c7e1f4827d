model_tran: the LO splitter, core and IF path at a given code, gate drive and conversion in one coherent window

* supplies, the splitter's apart for its current, and the LO from 50 ohm
vdd vdd 0 {vdd}
vsplit vdd_split 0 {vdd}
vlo lo_src 0 sin(0 {lo_amp} 1.2g)
rlo lo_src lo 50

* RF from 50 ohm
vrf rf_src 0 sin(0 {rf_amp} 2.425g)
rrf rf_src rf 50

xlosplit lo lo_p lo_n vdd_split 0 lo_splitter
xmixer rf lo_p lo_n vbias if_port 0 mixer_core

* IF amplifier into its load
xifamp if_port if_out vdd 0 if_amplifier
cload if_out 0 2p
rload if_out 0 5k

* calibrator held at the code, bits from 50 ohm
iref_cal iref 0 dc 10u
xbias iref c0 c1 c2 c3 c4 c5 vbias rep tgt vdd 0 gate_bias
vc0 c0_s 0 dc {bit0*vdd}
rc0 c0_s c0 50
vc1 c1_s 0 dc {bit1*vdd}
rc1 c1_s c1 50
vc2 c2_s 0 dc {bit2*vdd}
rc2 c2_s c2 50
vc3 c3_s 0 dc {bit3*vdd}
rc3 c3_s c3 50
vc4 c4_s 0 dc {bit4*vdd}
rc4 c4_s c4 50
vc5 c5_s 0 dc {bit5*vdd}
rc5 c5_s c5 50

.csparam tstop_run={tstop+1n}
.csparam tsave={tstart-1n}

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* The swing loop starts parked at the operating point, since the LO is at zero there. The window
* from tstart to tstop holds two coherent 40 ns halves (97 RF, 48 LO and 1 IF periods each).
save v(xmixer.g1) v(xmixer.g2) v(rf) v(if_out) i(vsplit) v(xlosplit.vbp)
tran 4p $&tstop_run $&tsave
wrdata model_wave v(xmixer.g1) v(xmixer.g2) v(rf) v(if_out) i(vsplit) v(xlosplit.vbp)
.endc

.end
