prasubharmonic IF amplifier loop bench: Tian-probe loop gain with the pumped mixer source

vsup vdd 0 dc {vdd}

* pumped mixer source, and the matched LO-idle source at if_port
.include $ROOT/benches/pumped_source.inc

* Amplifier with the Tian probe between its output and its feedback network
* (ifamp_loop.py writes if_amplifier_probed from the cell at run time)
vseries if_port amp_in dc 0 ac 0
xamp amp_in if_out vdd 0 tian if_amplifier_probed
vtian tian if_out dc 0 ac 0
itian 0 tian dc 0 ac 0
cload if_out 0 2p
rload if_out 0 5k

.control
source $ROOT/benches/pumped_source.ngs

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
