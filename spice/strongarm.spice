* strongarm: PMOS-input StrongARM latch for inputs near 15 mV, with a NAND SR latch

.subckt strongarm clk inp inn out vdd vss

* clock inverter
xmclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclk_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The tail stays on while clk is low, so the input pair's channels stay formed
* and the reset switches carry its current. Gating the tail instead makes the
* pair pull its channel charge (picocoulombs) out of p and q at every strobe.
* Its 20 uA puts the pair near gm/ID 12, for an integration gain near 10.
xmtail tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.2 as=1.7 pd=7.8 ps=11.2

* Input pair, 768 um2 each. Eight fixed-seed mismatch runs at tt gave a
* 0.45 mV sigma offset for the whole latch, near half of it from this pair.
xmin_p p inp tail vdd sky130_fd_pr__pfet_01v8 w=192 l=4 nf=24 ad=25.5 as=26.7 pd=218 ps=227
xmin_n q inn tail vdd sky130_fd_pr__pfet_01v8 w=192 l=4 nf=24 ad=25.5 as=26.7 pd=218 ps=227

* Regenerative pair. p and q rise no higher than tail (about 1.2 V at ss_cold),
* so the PMOS pair is short for its low threshold.
xmlatch_pa outa outb p vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.6 as=6.0 pd=21 ps=30
xmlatch_pb outb outa q vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.6 as=6.0 pd=21 ps=30
xmlatch_na outa outb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.2 as=2.3 pd=9.2 ps=12.6
xmlatch_nb outb outa vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.2 as=2.3 pd=9.2 ps=12.6

* reset to vss while clk is low
xmreset_p p clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmreset_q q clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmreset_a outa clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmreset_b outb clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Both latch outputs rest low, so they are inverted into active-low set and
* reset. outb wins when inp is above inn, and that sets out.
xmset_n set_n outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmset_p set_n outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmclear_n clear_n outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmclear_p clear_n outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SR latch, out = nand(set_n, outbar), outbar = nand(clear_n, out)
xmsr_p1 out set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsr_p2 out outbar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsr_n1 out set_n sr_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsr_n2 sr_mid1 outbar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsr_p3 outbar clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsr_p4 outbar out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsr_n3 outbar clear_n sr_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsr_n4 sr_mid2 out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends strongarm
