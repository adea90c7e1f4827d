prasubharmonic strongarm bench: decisions at 20 mV common mode, half an LSB at rep each way, from the rep and tgt impedances
.include spice/strongarm.spice

* Half an LSB at rep: near the crossing one code moves rep by 4 to 6 mV at tt and 2.7 to
* 3.8 mV at ff_hot (model, R_t 2 kohm), so 1.5 mV is about half the smallest step.
.param cm=20m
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
+ 0 {cm} 400n {cm} 401n {cm+hl} 800n {cm+hl} 801n {cm-hl} 1200n {cm-hl}
+ 1201n {cm} 1600n {cm} 1601n {cm} 2000n {cm} 2001n {cm-hl} 2400n {cm-hl}
+ 2401n {cm+hl} 2800n {cm+hl} 2801n {cm} 3200n {cm} 3201n {cm} 3600n {cm}
+ 3601n {cm+hl} 4000n {cm+hl} 4001n {cm-hl} 4400n {cm-hl} 4401n {cm} 4800n {cm}
+ 4801n {cm} 5200n {cm} 5201n {cm-hl} 5600n {cm-hl} 5601n {cm+hl} 6000n {cm+hl}
+ 6001n {cm} 6400n {cm} 6401n {cm}
+ )
vinn inn_s 0 pwl(
+ 0 {cm} 400n {cm} 401n {cm} 800n {cm} 801n {cm} 1200n {cm}
+ 1201n {cm+hl} 1600n {cm+hl} 1601n {cm-hl} 2000n {cm-hl} 2001n {cm} 2400n {cm}
+ 2401n {cm} 2800n {cm} 2801n {cm-hl} 3200n {cm-hl} 3201n {cm+hl} 3600n {cm+hl}
+ 3601n {cm} 4000n {cm} 4001n {cm} 4400n {cm} 4401n {cm+hl} 4800n {cm+hl}
+ 4801n {cm-hl} 5200n {cm-hl} 5201n {cm} 5600n {cm} 5601n {cm} 6000n {cm}
+ 6001n {cm-hl} 6400n {cm-hl} 6401n {cm+hl}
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
