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

* Gate networks exactly as in mixer_core (R_sh, C_sh, C_lo of 14 by 14 um, R_b and 12 fingers
* of 2/0.15 um a side), at a fixed vbias near the calibrated one. The drains share d with R_d
* and C_blk into the rf pin's 50 ohm, as in the mixer.
vbias vbias 0 0.69

* gate network 1
xrsh1 lo_p sh1 0 sky130_fd_pr__res_high_po w=5.73 l=0.55
xcsh1 sh1 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xclo1 g1 sh1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrb1 g1 vbias 0 sky130_fd_pr__res_high_po w=0.35 l=9.07
xm1_00 d g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_01 d g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_02 d g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_03 d g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_04 d g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_05 d g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_06 d g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_07 d g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_08 d g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_09 d g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_10 d g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_11 d g1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62

* gate network 2
xrsh2 lo_n sh2 0 sky130_fd_pr__res_high_po w=5.73 l=0.55
xcsh2 sh2 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xclo2 g2 sh2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrb2 g2 vbias 0 sky130_fd_pr__res_high_po w=0.35 l=9.07
xm2_00 d g2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_01 d g2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_02 d g2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_03 d g2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_04 d g2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_05 d g2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_06 d g2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_07 d g2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_08 d g2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_09 d g2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_10 d g2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_11 d g2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62

* drain node
xcblk_0 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_1 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_2 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_3 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_4 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_5 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xrd d 0 0 sky130_fd_pr__res_high_po w=0.35 l=4.05
rrf rf 0 50

* wiring of the drawn core, from its last extraction
cw_lop lo_p 0 2.1f
cw_lon lo_n 0 2.1f
cw_lsh1 lo_p sh1 1.1f
cw_lsh2 lo_n sh2 1.1f
cw_sh1 sh1 0 9f
cw_sh2 sh2 0 9f
cw_gsh1 g1 sh1 18.5f
cw_gsh2 g2 sh2 18.5f
cw_g1 g1 0 8.7f
cw_g2 g2 0 8.7f
cw_g12 g1 g2 2.8f
cw_gd1 g1 d 1.3f
cw_gd2 g2 d 1.3f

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
save v(sb_avg) v(trim_avg) i(vsup)
tran 10p $&tend 0 10p uic

* supply current with the LO idle and parked, and running at the end
let idle_from = tlo - 100n
let run_from = tend - 100n
meas tran idle_current avg i(vsup) from=$&idle_from to=$&tlo
meas tran run_current avg i(vsup) from=$&run_from to=$&tend
let idle_ma = -1e3*idle_current
let run_ma = -1e3*run_current
echo "idle_ma = $&idle_ma"
echo "run_ma = $&run_ma"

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
