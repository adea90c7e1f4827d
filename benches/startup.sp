prasubharmonic start-up bench: self-biased nodes after a 1 us supply ramp from 0 V
.include spice/prasubharmonic.spice

.param tramp=1u
.param tend=3u
.csparam tramp={tramp}
.csparam tend={tend}

vsup vdd 0 pwl(0 0 {tramp} {vdd})
iref_src iref 0 pwl(0 0 {tramp} 10u)

* clock running, reset held, LO and RF idle
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_s clk 50
vrst rst_s 0 dc 0
rrst rst_s rst_n 50
vlo lo_s 0 dc 0
rlo lo_s lo 50
vrf rf_s 0 dc 0
rrf rf_s rf 50
cload if_out 0 2p
rload if_out 0 5k

xdut rf lo if_out clk rst_n iref done vdd 0 prasubharmonic

.control
save v(xdut.xifamp.sb) v(xdut.xifamp.g1p) v(xdut.xifamp.g3n) v(xdut.xlosplit.sb) v(xdut.xlosplit.trim)
tran 1n $&tend uic

* settling time: the last sample outside 20 mV of the final value, counted from the end of the ramp;
* no figure if the node still drifts by over 5 mV in the last 500 ns
let index = vector(length(time))

* The amplifier has three self-biased nodes: sb through the loop, and the split
* gates g1p and g3n through their own resistors. The figure is the slowest of them.
let ifamp_settle_ns = 0
let ifamp_drift = 0
foreach name sb g1p g3n
  let node = v(xdut.xifamp.$name)
  let final = node[length(node)-1]
  let deviation = abs(node - final)
  let drift = vecmax((time gt tend-500n) * deviation)
  let t_last = time[vecmax((deviation gt 0.02) * index)]
  let settle = (t_last - tramp)*1e9
  if settle > ifamp_settle_ns
    let ifamp_settle_ns = settle
  end
  if drift > ifamp_drift
    let ifamp_drift = drift
  end
end
if ifamp_drift < 0.005
  echo "ifamp_settle_ns = $&ifamp_settle_ns"
else
  echo "if_amplifier bias still drifting at the end of the run: no figure"
end

let node = v(xdut.xlosplit.sb)
let final = node[length(node)-1]
let deviation = abs(node - final)
let drift = vecmax((time gt tend-500n) * deviation)
let t_last = time[vecmax((deviation gt 0.02) * index)]
let losplit_settle_ns = (t_last - tramp)*1e9
if losplit_settle_ns < 0
  let losplit_settle_ns = 0
end
if drift < 0.005
  echo "losplit_settle_ns = $&losplit_settle_ns"
else
  echo "lo_splitter bias still drifting at the end of the run: no figure"
end

* The swing loop's integrator, here with the LO idle as during calibration: it goes to the
* top of its range. Its start-up with the LO running is the splitter_startup bench.
let node = v(xdut.xlosplit.trim)
let final = node[length(node)-1]
let deviation = abs(node - final)
let drift = vecmax((time gt tend-500n) * deviation)
let t_last = time[vecmax((deviation gt 0.02) * index)]
let swing_settle_ns = (t_last - tramp)*1e9
if swing_settle_ns < 0
  let swing_settle_ns = 0
end
if drift < 0.005
  echo "swing_settle_ns = $&swing_settle_ns"
else
  echo "swing loop integrator still drifting at the end of the run: no figure"
end
.endc
.end
