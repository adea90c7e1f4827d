swing_loop: LO splitter swing loop, loop gain by voltage injection at the integrator's input, LO running

* swing_loop.py places the models, the cells and a copy of lo_splitter above this line.
* In that copy the OTA's input on the detector output pk moves to a port pk_in, and the
* probe below sits in series between them. That gate draws no current, so the voltage
* ratio alone is the loop gain. The loop only exists with the LO running, so the probe
* is a transient one: six tones on one 4 us window, read only once the loop has settled.

vdd vdd 0 {vdd}
vlo lo_src 0 sin(0 0.632 1.2g)
rlo lo_src lo 50
rrf rf 0 50

xdut lo lo_p lo_n vdd 0 pk pk_in lo_splitter_swing
xmixer rf lo_p lo_n vbias if_port 0 mixer_core

* gate bias from the calibrator at its calibrated code
iref_cal iref 0 dc 10u
xbias iref c0 c1 c2 c3 c4 c5 vbias rep tgt vdd 0 gate_bias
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

* Probe tones at 0.25, 0.5, 1, 2, 4 and 8 MHz, 1 mV each, from 2400 ns. Each is a whole number of
* cycles in the 4 us window from 2800 ns, which leaves the loop's response to their start 400 ns.
* The crossover moves from about 0.3 MHz at ss_hot, where the drivers near their peak, to 3 MHz at
* ff_cold.
vprobe pk_in pk_mid sin(0 1m 0.25meg 2400n)
vprobe2 pk_mid pk_mid2 sin(0 1m 0.5meg 2400n)
vprobe3 pk_mid2 pk_mid3 sin(0 1m 1meg 2400n)
vprobe4 pk_mid3 pk_mid4 sin(0 1m 2meg 2400n)
vprobe5 pk_mid4 pk_mid5 sin(0 1m 4meg 2400n)
vprobe6 pk_mid5 pk sin(0 1m 8meg 2400n)

.control
set noaskquit
let high = @vdd[dc]

* calibrated code by the search's own rule
foreach bit 5 4 3 2 1 0
  alter vc$bit dc = $&high
  op
  if v(rep) <= v(tgt)
    alter vc$bit dc = 0
  end
end
destroy all

* The LO runs from the operating point, where the loop is parked, so the loop starts small-signal.
* 2400 ns for it to settle (the slow corners start from a park point far from their working
* current; at ss_hot 1400 ns left trim 2.1 mV from its mean over the window), then 400 ns for the
* tones to start and 4 us of window. A 10 ps step (83 points a LO cycle) reads the same margin as
* 5 ps within 0.1 degree at tt, in about half the time: at 5 ps one run took over 30 minutes with
* eight runs sharing the machine.
save v(pk) v(pk_in) v(xdut.trim) v(xdut.rs) v(xdut.park) v(vdd)
tran 10p 6800n 1900n
linearize v(pk) v(pk_in) v(xdut.trim) v(xdut.rs) v(xdut.park) v(vdd)
let tstep = time[1] - time[0]

* The loop must be running and settled before the tones start, and hold across the window;
* swing_loop.py judges these figures and prints no margin without them.
let early = (time ge 2000n) * (time lt 2200n)
let late = (time ge 2200n) * (time lt 2400n)
let window = (time ge 2800n) * (time lt 6800n)
let trim_early = mean(early * v(xdut.trim))/mean(early)
let trim_late = mean(late * v(xdut.trim))/mean(late)
let trim_window = mean(window * v(xdut.trim))/mean(window)
let error_late = mean(late * (v(pk) - v(xdut.rs)))/mean(late)
let drift_mv = 1e3*abs(trim_late - trim_early)
let hold_mv = 1e3*abs(trim_window - trim_late)
let error_mv = 1e3*error_late
let park_v = vecmax((time ge 2000n) * v(xdut.park))
let supply_v = mean(v(vdd))
echo "trim_v = $&trim_late"
echo "trim_drift_mv = $&drift_mv"
echo "trim_hold_mv = $&hold_mv"
echo "pk_error_mv = $&error_mv"
echo "park_v = $&park_v"
echo "supply_v = $&supply_v"

let n = length(time)
let first = floor((2800n - time[0])/tstep + 0.5)
let count = floor(4u/tstep + 0.5)
let last = first + count - 1
let phase = 2*pi*(time[first,last] - time[first])/4u
let ret = v(pk)[first,last]
let inj = v(pk_in)[first,last]

* loop gain -v(pk)/v(pk_in) at each tone, bins in cycles of the window (0.25 MHz each)
let bins = vector(6)
let bins[0] = 1
let bins[1] = 2
let bins[2] = 4
let bins[3] = 8
let bins[4] = 16
let bins[5] = 32
let loop_mag = vector(6)
let loop_deg = vector(6)
let k = 0
while k < 6
  let b = bins[k]
  let ret_c = mean(ret*cos(b*phase)) - j(mean(ret*sin(b*phase)))
  let inj_c = mean(inj*cos(b*phase)) - j(mean(inj*sin(b*phase)))
  let ratio = -ret_c/inj_c
  let loop_mag[k] = mag(ratio)
  let loop_deg[k] = 180/pi*cph(ratio)
  let k = k + 1
end
print bins loop_mag loop_deg

* crossover between tones, interpolated on log frequency
let found = 0
let k = 0
while k < 5
  if found = 0
    if loop_mag[k] >= 1
      if loop_mag[k+1] < 1
        let x = ln(loop_mag[k])/(ln(loop_mag[k]) - ln(loop_mag[k+1]))
        let f_cross = 0.25e6*exp(ln(bins[k]) + x*(ln(bins[k+1]) - ln(bins[k])))
        let deg_cross = loop_deg[k] + x*(loop_deg[k+1] - loop_deg[k])
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 0
  echo "no figure: no crossover between 0.25 and 8 MHz"
end
if found = 1
  let pm = 180 + deg_cross
  let f_cross_mhz = f_cross/1e6
  let loop_low = loop_mag[0]
  echo "loop_low = $&loop_low"
  echo "f_cross_mhz = $&f_cross_mhz"
  echo "pm_deg = $&pm"
end
quit
.endc

.end
