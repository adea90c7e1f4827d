prasubharmonic strongarm bench: decisions at 15 mV common mode, half an LSB at rep each way, from the rep and tgt impedances
.include spice/strongarm.spice

* Half an LSB at rep: one code step moves rep by about 3 mV near the crossing at tt.
.param hl=1.5m

vsup vdd 0 {vdd}

* One strobe per case, as the search fires it: each case is held for eight
* 50 ns cycles and the strobe is high for 24 ns at the end of the eighth.
vclk clk_s 0 pulse(0 {vdd} 750n 1n 1n 24n 400n)
rclk clk_s clk_in 50
xbuf_clk clk_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* Inputs, changed just after each strobe. Each of the four cases (rep or tgt
* side, above or below) comes twice per pass, in both orders, and the expected
* answer alternates so that a stale latch fails.
vinp inp_s 0 pwl(
+ 0 0.015 400n 0.015 401n {0.015+hl} 800n {0.015+hl} 801n {0.015-hl} 1200n {0.015-hl}
+ 1201n 0.015 1600n 0.015 1601n 0.015 2000n 0.015 2001n {0.015-hl} 2400n {0.015-hl}
+ 2401n {0.015+hl} 2800n {0.015+hl} 2801n 0.015 3200n 0.015 3201n 0.015 3600n 0.015
+ 3601n {0.015+hl} 4000n {0.015+hl} 4001n {0.015-hl} 4400n {0.015-hl} 4401n 0.015 4800n 0.015
+ 4801n 0.015 5200n 0.015 5201n {0.015-hl} 5600n {0.015-hl} 5601n {0.015+hl} 6000n {0.015+hl}
+ 6001n 0.015 6400n 0.015 6401n 0.015
+ )
vinn inn_s 0 pwl(
+ 0 0.015 400n 0.015 401n 0.015 800n 0.015 801n 0.015 1200n 0.015
+ 1201n {0.015+hl} 1600n {0.015+hl} 1601n {0.015-hl} 2000n {0.015-hl} 2001n 0.015 2400n 0.015
+ 2401n 0.015 2800n 0.015 2801n {0.015-hl} 3200n {0.015-hl} 3201n {0.015+hl} 3600n {0.015+hl}
+ 3601n 0.015 4000n 0.015 4001n 0.015 4400n 0.015 4401n {0.015+hl} 4800n {0.015+hl}
+ 4801n {0.015-hl} 5200n {0.015-hl} 5201n 0.015 5600n 0.015 5601n 0.015 6000n 0.015
+ 6001n {0.015-hl} 6400n {0.015-hl} 6401n {0.015+hl}
+ )

* rep and tgt source impedance
.include $ROOT/benches/cmp_source.inc

xdut strobe inp inn out vdd 0 strongarm

* next stage
xload out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_2

.control
save v(strobe) v(out) v(xdut.outa) v(xdut.outb)
tran 0.1n 6800n
linearize v(strobe) v(out) v(xdut.outa) v(xdut.outb)
compose expect values 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0
let half = maximum(v(strobe))/2
let step = 0.1n
let decisions = 0
let correct = 0
let k = 1
while k <= 16
  * latch state just before the strobe falls, held output before the inputs change
  let i_latch = floor((400n*k + 373n)/step + 0.5)
  let i_out = floor((400n*k + 398n)/step + 0.5)
  let split = v(xdut.outb)[i_latch] - v(xdut.outa)[i_latch]
  if abs(split) > half
    let decisions = decisions + 1
    let answer = v(out)[i_out] gt half
    let wanted = expect[k-1]
    let latch_answer = split gt 0
    if answer = wanted
      if latch_answer = wanted
        let correct = correct + 1
      end
    end
  end
  let k = k + 1
end
echo "decisions = $&decisions"
echo "correct = $&correct"
.endc
.end
