prasubharmonic strongarm offset: bisection of tgt against a fixed rep, from the rep and tgt impedances, against the step of rep per code
.include spice/strongarm.spice

vsup vdd 0 {vdd}

* One strobe from 50 ohm through a kit buffer, after the inputs have settled,
* as the search fires it. Kickback from a decision takes tens of ns to leave
* the 1.5 kohm inputs, so each trial is a run of its own.
vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 24n 1u)
rclk clk_s clk_in 50
xbuf_clk clk_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* rep held at 15 mV, tgt set by the bisection
vinp inp_s 0 0.015
vinn inn_s 0 0.015
* Source impedance of rep and tgt: R_t (1.5 kohm, the replica's conductance
* at the crossing) and the drains of the 13 replica or dummy fingers
xrsrc_p inp_s inp 0 sky130_fd_pr__res_high_po w=1.41 l=5.3
xrsrc_n inn_s inn 0 sky130_fd_pr__res_high_po w=1.41 l=5.3
xmload_p0 inp 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_p1 inp 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_p2 inp 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_p3 inp 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_p4 inp 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_p5 inp 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_p6 inp 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_p7 inp 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_p8 inp 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_p9 inp 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_p10 inp 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_p11 inp 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_p12 inp 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_n0 inn 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_n1 inn 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_n2 inn 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_n3 inn 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_n4 inn 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_n5 inn 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_n6 inn 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_n7 inn 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_n8 inn 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_n9 inn 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_n10 inn 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_n11 inn 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_n12 inn 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut strobe inp inn out vdd 0 strongarm
xload out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_2

* Bench-side gate_bias for the step of rep per code near its crossing with
* tgt. Ideal logic levels decode the swept code into its bits.
iref_copy iref 0 10u
vcode code 0 0
bbit0 d0 0 v={vdd}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
bbit1 d1 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bbit2 d2 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bbit3 d3 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bbit4 d4 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bbit5 d5 0 v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
xbias iref d0 d1 d2 d3 d4 d5 vbias rep tgt vdd 0 gate_bias

.control
* step of rep per code where rep crosses tgt
dc vcode 0 63 1
let margin = v(rep) - v(tgt)
let crossing = -1
let k = 0
while k < 63
  if margin[k] > 0
    if margin[k+1] <= 0
      let crossing = k
    end
  end
  let k = k + 1
end
if crossing < 0
  echo "no crossing of rep and tgt over the codes"
  quit 1
end
let rep_step = 1000*(v(rep)[crossing] - v(rep)[crossing+1])
set crossing_code = $&crossing
set rep_step_mv = $&rep_step

* Bisection of tgt between 12 and 18 mV: a decision for inp (latch outb
* high) means tgt is still below the comparator's trip point.
save v(xdut.outa) v(xdut.outb)
set low = 0.012
set high = 0.018
repeat 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vinn dc = $middle
  tran 0.1n 100n
  linearize v(xdut.outa) v(xdut.outb)
  let split = v(xdut.outb)[730] - v(xdut.outa)[730]
  if abs(split) < 0.5
    echo "no decision at tgt = $middle"
    quit 1
  end
  if split > 0
    set low = "$middle"
  else
    set high = "$middle"
  end
  destroy
end
let offset_mv = 1000*(0.015 - ($low + $high)/2)
let offset_lsb = abs(offset_mv)/$rep_step_mv
echo "crossing_code = $crossing_code"
echo "rep_step_mv = $rep_step_mv"
echo "offset_mv = $&offset_mv"
echo "offset_lsb = $&offset_lsb"
.endc
.end
