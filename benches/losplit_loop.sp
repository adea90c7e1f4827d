losplit_loop: LO splitter input stage, self-bias loop gain by double injection at R_fb

* losplit_loop.py places the models and a copy of lo_splitter above this line. In
* that copy the feedback resistor leaves the inverter output x0 at a new port
* tian_b, so the probe below sits in series inside the loop.

vdd vdd 0 {vdd}

* LO port from 50 ohm, idle
vlo lo_src 0 dc 0
rlo lo_src lo 50

xdut lo lo_p lo_n vdd 0 x0 tian_b lo_splitter_probed

* gate networks as the drivers' load
rsh_p lo_p sh_p 300
csh_p sh_p 0 90f
rsh_n lo_n sh_n 300
csh_n sh_n 0 90f

* probe, x0 toward R_fb
vtian x0 tian_b dc 0 ac 0
itian 0 tian_b dc 0 ac 0

.control
set noaskquit

* voltage injection
alter @vtian[acmag] = 1
alter @itian[acmag] = 0
ac dec 100 1meg 100g
let v_out = v(x0)
let v_in = v(tian_b)

* current injection
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 100 1meg 100g
let i_out = i(vtian)

* Middlebrook's double-injection loop gain, exact for a bilateral break
let tv = -ac1.v_out/ac1.v_in
let ti = -i_out/(i_out + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)

if loop_mag[0] > 1
  meas ac f_cross when loop_mag=1 fall=1
  meas ac deg_cross find loop_deg at=f_cross
  let pm = 180 + deg_cross
  let loop_dc = loop_mag[0]
  let f_cross_mhz = f_cross/1e6
  echo "loop_dc = $&loop_dc"
  echo "f_cross_mhz = $&f_cross_mhz"
  echo "pm_deg = $&pm"
else
  echo "loop gain below one at low frequency"
end
quit
.endc

.end
