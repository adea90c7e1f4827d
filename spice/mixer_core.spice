* mixer_core: sub-harmonic switch pair, gate networks and IF low-pass

.subckt mixer_core rf lo_p lo_n vbias if_port vss

* RF feed and drain return
* C_blk 10.5 pF in six units (bottom plates on rf), 0.17 of the 42 ohm node at ff_cold and 2.425 GHz
xcblk_0 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_1 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_2 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_3 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_4 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_5 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xrd d vss vss sky130_fd_pr__res_high_po w=0.35 l=4.05 $ R_d 5 kohm, holds d at vss with the LO idle

* gate network 1
xrsh1 lo_p sh1 vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ R_sh 110 ohm, low so the gates' own 2.4 GHz current makes little in-phase h2
xcsh1 sh1 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ C_sh 10 fF, pole near 9 GHz with the gate load
xclo1 g1 sh1 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ C_lo 300 fF, five times the gate, bottom plate on sh1
xrb1 g1 vbias vss sky130_fd_pr__res_high_po w=0.35 l=9.07 $ R_b 10 kohm, matched in the replica

* gate network 2
xrsh2 lo_n sh2 vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ R_sh 110 ohm
xcsh2 sh2 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ C_sh 10 fF, pole near 9 GHz with the gate load
xclo2 g2 sh2 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ C_lo 300 fF, five times the gate, bottom plate on sh2
xrb2 g2 vbias vss sky130_fd_pr__res_high_po w=0.35 l=9.07 $ R_b 10 kohm, matched in the replica

* M1, 24 fingers of 2 um x 0.15 um, the replica's finger, drawn as two-finger units sharing a drain
* (junctions as drawn) and interleaved ABBA with M2 between shorted dummies that LVS drops
xm1_00 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_01 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_02 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_03 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_04 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_05 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_06 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_07 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_08 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_09 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_10 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_11 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_12 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_13 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_14 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_15 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_16 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_17 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_18 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_19 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_20 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_21 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_22 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm1_23 d g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62

* M2, 24 fingers of 2 um x 0.15 um, the replica's finger
xm2_00 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_01 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_02 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_03 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_04 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_05 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_06 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_07 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_08 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_09 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_10 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_11 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_12 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_13 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_14 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_15 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_16 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_17 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_18 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_19 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_20 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_21 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_22 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62
xm2_23 d g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62

* IF low-pass
xrlp d m vss sky130_fd_pr__res_high_po w=1.41 l=4.00 $ R_lp 1.2 kohm, ten times the pumped 1/g0
xclp m vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ C_lp 1 pF
xr m if_port vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ R 100 ohm
xc if_port vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ C 500 fF

.ends mixer_core
