prasubharmonic calib bench: calibration from reset with the LO idle, checked against a DC sweep of the code
.include spice/prasubharmonic.spice

* supply ramp, then the reference
vsup vdd 0 pwl(0 0 10n 0 1.01u {vdd})
iref_src iref 0 pwl(0 0 1.01u 0 1.11u 10u)

* calibration clock and reset, from 50 ohm
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 1.52u 0 1.521u {vdd})
rrst rst_s rst_n 50

* LO and RF idle
rlo lo 0 50
rrf rf 0 50

* IF load
cload if_out 0 2p
rload if_out 0 5k

xdut rf lo if_out clk rst_n iref done vdd 0 prasubharmonic

* Bench-side copy of gate_bias for the DC sweep of the code, on its own supply
* and reference. Ideal logic levels decode the swept code into its bits.
vsup_sweep vdd_sweep 0 {vdd}
iref_sweep iref_copy 0 10u
vcode sweep_code 0 0
bbit0 sweep_d0 0 v={vdd}*(floor((v(sweep_code)+0.5)/1)-2*floor((v(sweep_code)+0.5)/2))
bbit1 sweep_d1 0 v={vdd}*(floor((v(sweep_code)+0.5)/2)-2*floor((v(sweep_code)+0.5)/4))
bbit2 sweep_d2 0 v={vdd}*(floor((v(sweep_code)+0.5)/4)-2*floor((v(sweep_code)+0.5)/8))
bbit3 sweep_d3 0 v={vdd}*(floor((v(sweep_code)+0.5)/8)-2*floor((v(sweep_code)+0.5)/16))
bbit4 sweep_d4 0 v={vdd}*(floor((v(sweep_code)+0.5)/16)-2*floor((v(sweep_code)+0.5)/32))
bbit5 sweep_d5 0 v={vdd}*(floor((v(sweep_code)+0.5)/32)-2*floor((v(sweep_code)+0.5)/64))
xcopy iref_copy sweep_d0 sweep_d1 sweep_d2 sweep_d3 sweep_d4 sweep_d5 sweep_vbias sweep_rep sweep_tgt vdd_sweep 0 gate_bias

.control
* calibration from reset
save v(sweep_vbias) v(sweep_rep) v(sweep_tgt) v(clk) v(rst_n) v(done) v(xdut.vbias) v(xdut.rep) v(xdut.tgt) v(xdut.cmp) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
tran 0.2n 4.3u
let half = 0.5*maximum(v(rst_n))
let last = length(v(done)) - 1

* held code and the comparator's last decision
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let level = v(xdut.d$bit)[last]
  if level > half
    let code = code + weight
  end
  let weight = weight * 2
end
let margin = v(xdut.rep)[last] - v(xdut.tgt)[last]
let last_cmp = v(xdut.cmp)[last]

* Every kept bit was a decision that rep is above tgt at its trial code, and
* the held code is the trial code of its lowest kept bit. A cleared bit 0 means
* the last strobe saw rep below tgt at the code above.
let agree = 0
if margin > 0
  let bit0 = code - 2*floor(code/2)
  if bit0 > 0.5
    if last_cmp > half
      let agree = 1
    end
  else
    if last_cmp < half
      let agree = 1
    end
  end
end

* Clock edges are counted on the samples, with no .meas that could fail: an
* edge counts while rst_n is released and done is still low.
let n = length(v(clk))
let clk_high = v(clk) gt half
let rising = clk_high[1,n-1] * (1 - clk_high[0,n-2])
let searching = (v(rst_n)[1,n-1] gt half) * (v(done)[1,n-1] lt half)
let cycles = floor(mean(rising * searching) * (n - 1) + 0.5)
let done_rose = (v(done)[last] gt half) * (maximum(searching) gt 0)

set held_code = $&code
let final_vbias = v(xdut.vbias)[last]
set held_vbias = $&final_vbias
set search_ok = $&agree
set search_done = $&done_rose
set search_cycles = $&cycles

* DC sweep of the code on the bench-side copy. The crossing is the highest
* code with rep above tgt. The sweep must rise at every step, or its crossing
* means nothing (an inverted or swapped DAC bit breaks it).
dc vcode 0 63 1
let above = v(sweep_rep) - v(sweep_tgt)
let crossing = -1
let k = 0
while k < 64
  if above[k] > 0
    let crossing = k
  end
  let k = k + 1
end
let steps = v(sweep_vbias)[1,63] - v(sweep_vbias)[0,62]
let monotonic = minimum(steps) gt 0

* The DUT's vbias at its held code must match the sweep within half an LSB.
let code = $held_code
let lsb = (v(sweep_vbias)[63] - v(sweep_vbias)[0])/63
let vbias_error = abs($held_vbias - v(sweep_vbias)[code])
let vbias_match = vbias_error lt 0.5*lsb

echo "code = $&code"
if crossing >= 0
  echo "crossing = $&crossing"
end

let valid = $search_ok * $search_done * monotonic * vbias_match
if valid > 0
  if code >= 1
    if code <= 62
      if crossing >= 0
        if abs(code - crossing) <= 1
          echo "cal_cycles = $search_cycles"
        end
      end
    end
  end
end
.endc
.end
