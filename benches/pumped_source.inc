* Pumped mixer source shared by the IF amplifier benches; the search that sets its codes is pumped_source.ngs
.param iprobe=10u
.param tsettle=100n
.param twindow=20n
.csparam supply={vdd}
.csparam iprobe={iprobe}
.csparam wstart={tsettle}
.csparam wstop={tsettle+twindow}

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
