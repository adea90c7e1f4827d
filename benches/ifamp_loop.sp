prasubharmonic IF amplifier loop bench: Tian-probe loop gain with the pumped mixer source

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

* Amplifier with the Tian probe between its output and its feedback network
* (ifamp_loop.py writes if_amplifier_probed from the cell at run time)
vseries if_port amp_in dc 0 ac 0
xamp amp_in if_out vdd 0 tian if_amplifier_probed
vtian tian if_out dc 0 ac 0
itian 0 tian dc 0 ac 0
cload if_out 0 2p
rload if_out 0 5k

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

* source resistance and closed-loop gain at 25 MHz
alter vseries acmag = 1
ac lin 1 25meg 25meg
let rs_ohm = real(-v(if_port) / i(vseries))
let gain_db = db(v(if_out))
echo "rs_ohm = $&rs_ohm"
echo "gain_db = $&gain_db"
alter vseries acmag = 0

* double injection, voltage then current
alter vtian acmag = 1
ac dec 40 10k 10g
set voltage_plot = $curplot
alter vtian acmag = 0
alter itian acmag = 1
ac dec 40 10k 10g
let av = {$voltage_plot}.v(tian)
let ai = {$voltage_plot}.i(vtian)
let bv = v(tian)
let bi = i(vtian)
let loop = -1/(1-1/(2*(ai*bv-av*bi)+av+bi))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop25 find loop_db at=25meg
meas ac fc_first when loop_db=0 fall=1
meas ac fc_last when loop_db=0 fall=last
meas ac phase_first find loop_deg at=fc_first
meas ac phase_last find loop_deg at=fc_last
let pm_first = 180 + phase_first - 360*floor((180 + phase_first + 180)/360)
let pm_last = 180 + phase_last - 360*floor((180 + phase_last + 180)/360)
let pm_deg = min(pm_first, pm_last)
let fc_mhz = fc_last / 1e6
echo "loop_db = $&loop25"
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
