prasubharmonic strongarm bench: decisions at 15 mV common mode, half an LSB at rep each way
.include spice/strongarm.spice

* Half an LSB at rep: one code step moves rep by about 3 mV near the crossing at tt.
.param hl=1.5m

vsup vdd 0 {vdd}

* 20 MHz strobe from 50 ohm through a kit buffer
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_s clk_in 50
xbuf_clk clk_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* Inputs from 50 ohm, changed while the strobe is low. Each of the four
* cases (rep or tgt side, above or below) comes twice per pass, in both
* orders, and the expected answer alternates so that a stale latch fails.
vinp inp_s 0 pwl(
+ 0 0.015 40n 0.015 41n {0.015+hl} 90n {0.015+hl} 91n {0.015-hl} 140n {0.015-hl}
+ 141n 0.015 190n 0.015 191n 0.015 240n 0.015 241n {0.015-hl} 290n {0.015-hl}
+ 291n {0.015+hl} 340n {0.015+hl} 341n 0.015 390n 0.015 391n 0.015 440n 0.015
+ 441n {0.015+hl} 490n {0.015+hl} 491n {0.015-hl} 540n {0.015-hl} 541n 0.015 590n 0.015
+ 591n 0.015 640n 0.015 641n {0.015-hl} 690n {0.015-hl} 691n {0.015+hl} 740n {0.015+hl}
+ 741n 0.015 790n 0.015 791n 0.015
+ )
rinp inp_s inp 50
vinn inn_s 0 pwl(
+ 0 0.015 40n 0.015 41n 0.015 90n 0.015 91n 0.015 140n 0.015
+ 141n {0.015+hl} 190n {0.015+hl} 191n {0.015-hl} 240n {0.015-hl} 241n 0.015 290n 0.015
+ 291n 0.015 340n 0.015 341n {0.015-hl} 390n {0.015-hl} 391n {0.015+hl} 440n {0.015+hl}
+ 441n 0.015 490n 0.015 491n 0.015 540n 0.015 541n {0.015+hl} 590n {0.015+hl}
+ 591n {0.015-hl} 640n {0.015-hl} 641n 0.015 690n 0.015 691n 0.015 740n 0.015
+ 741n {0.015-hl} 790n {0.015-hl} 791n {0.015+hl}
+ )
rinn inn_s inn 50

xdut strobe inp inn out vdd 0 strongarm

* next stage
xload out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_2

.control
save v(strobe) v(out) v(xdut.outa) v(xdut.outb)
tran 0.1n 860n
linearize v(strobe) v(out) v(xdut.outa) v(xdut.outb)
compose expect values 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1 0
let half = maximum(v(strobe))/2
let step = 0.1n
let decisions = 0
let correct = 0
let k = 1
while k <= 16
  * latch state just before the strobe falls, held output before the next strobe
  let i_latch = floor((10n + 50n*k + 23n)/step + 0.5)
  let i_out = floor((10n + 50n*k + 45n)/step + 0.5)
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
