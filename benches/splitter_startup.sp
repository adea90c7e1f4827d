splitter_startup: LO splitter alone into its gate loads, supply ramp with the LO idle, then the LO starts

.param tramp=1u
.param tlo=1.2u
.param tend=2.8u
.csparam tramp={tramp}
.csparam tlo={tlo}
.csparam tend={tend}

vsup vdd 0 pwl(0 0 {tramp} {vdd})

* 0 dBm LO from 50 ohm, idle through the ramp and calibration, running from tlo
vlo lo_s 0 sin(0 0.632 1.2g {tlo})
rlo lo_s lo 50

xdut lo lo_p lo_n vdd 0 lo_splitter

* Gate networks of mixer_core as drawn: R_sh, C_sh, C_lo, R_b, and 12 switch fingers a side
* at a fixed vbias near the calibrated one, drains on the grounded drain node.
vbias vbias 0 0.69
xrsh1 lo_p sh1 0 sky130_fd_pr__res_high_po w=5.73 l=0.55
xcsh1 sh1 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xclo1 sh1 g1 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xrb1 g1 vbias 0 sky130_fd_pr__res_high_po w=0.35 l=9.07
xm1 0 g1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.5 ps=32.5
cw_lop lo_p 0 10f
cw_g1 g1 0 5f
xrsh2 lo_n sh2 0 sky130_fd_pr__res_high_po w=5.73 l=0.55
xcsh2 sh2 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xclo2 sh2 g2 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xrb2 g2 vbias 0 sky130_fd_pr__res_high_po w=0.35 l=9.07
xm2 0 g2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.5 ps=32.5
cw_lon lo_n 0 10f
cw_g2 g2 0 5f

* The input inverter's bias carries the LO, and trim a few mV of 2.4 GHz through the tail's
* Cgd, so both are judged through 40 ns low-passes (probes of the bench, outside the cell):
* about 2 mV of ripple left, and 40 ns of lag.
esb sb_copy 0 xdut.sb 0 1
rsb sb_copy sb_avg 40k
csb sb_avg 0 1p
etrim trim_copy 0 xdut.trim 0 1
rtrim trim_copy trim_avg 40k
ctrim trim_avg 0 1p

.control
set noaskquit
save v(sb_avg) v(trim_avg)
tran 10p $&tend 0 10p uic

* settling time: the last sample outside 20 mV of the final value, counted from the end of the ramp
* (settle_ns) and from the LO's start (lo_settle_ns);
* no figure if a node still drifts by over 5 mV in the last 300 ns
let index = vector(length(time))
let worst = 0
let still = 0

let node = v(sb_avg)
let final = node[length(node)-1]
let deviation = abs(node - final)
let drift = vecmax((time gt tend-300n) * deviation)
let t_last = time[vecmax((deviation gt 0.02) * index)]
let sb_settle_ns = (t_last - tramp)*1e9
if sb_settle_ns < 0
  let sb_settle_ns = 0
end
if drift > 0.005
  let still = 1
end
let worst = max(worst, sb_settle_ns)
echo "sb_settle_ns = $&sb_settle_ns"

let node = v(trim_avg)
let final = node[length(node)-1]
let deviation = abs(node - final)
let drift = vecmax((time gt tend-300n) * deviation)
let t_last = time[vecmax((deviation gt 0.02) * index)]
let trim_settle_ns = (t_last - tramp)*1e9
if trim_settle_ns < 0
  let trim_settle_ns = 0
end
if drift > 0.005
  let still = 1
end
let worst = max(worst, trim_settle_ns)
echo "trim_settle_ns = $&trim_settle_ns"

if still = 0
  let lo_settle_ns = worst - (tlo - tramp)*1e9
  echo "settle_ns = $&worst"
  echo "lo_settle_ns = $&lo_settle_ns"
else
  echo "a self-biased node still drifts at the end of the run: no figure"
end
.endc
.end
