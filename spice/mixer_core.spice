* mixer_core: sub-harmonic switch pair, gate networks and IF low-pass

.subckt mixer_core rf lo_p lo_n vbias if_port vss

* RF feed and drain return
* C_blk 10.5 pF in six units (bottom plates on rf), 0.11 of the drain node's 59 ohm at ff_cold and 2.425 GHz
xcblk_0 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_1 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_2 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_3 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_4 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xcblk_5 d rf sky130_fd_pr__cap_mim_m3_1 w=29.41 l=29.41
xrd d vss vss sky130_fd_pr__res_high_po w=0.35 l=4.05 $ R_d 5 kohm, holds d at vss with the LO idle

* gate network 1
xrsh1 lo_p sh1 vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ R_sh 110 ohm, the shortest that passes; adds 0.05 % of gate h2 against none
xcsh1 sh1 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ C_sh 10 fF, pole near 40 GHz with the 25 fF behind C_lo, trims the driver's edges only
xclo1 g1 sh1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ C_lo 400 fF, 15 times the gate's 27 fF at 0.45 V, bottom plate on sh1
xrb1 g1 vbias vss sky130_fd_pr__res_high_po w=0.35 l=9.07 $ R_b 10 kohm, matched in the replica, 30 times C_lo's reactance at 1.2 GHz

* gate network 2
xrsh2 lo_n sh2 vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ R_sh 110 ohm
xcsh2 sh2 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ C_sh 10 fF
xclo2 g2 sh2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ C_lo 400 fF, bottom plate on sh2
xrb2 g2 vbias vss sky130_fd_pr__res_high_po w=0.35 l=9.07 $ R_b 10 kohm, matched in the replica

* M1, 12 fingers of 2 um x 0.15 um, the replica's finger, drawn as two-finger units sharing a drain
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

* M2, 12 fingers of 2 um x 0.15 um, the replica's finger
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

* IF low-pass
xrlp d m vss sky130_fd_pr__res_high_po w=1.41 l=4.00 $ R_lp 1.2 kohm, 9 to 19 times the pumped 1/g0 at 0.45 V
xclp_0 m vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ C_lp 1 pF in two units of C's size, one column with C
xclp_1 m vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xr m if_port vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ R 100 ohm
xc if_port vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ C 500 fF

.ends mixer_core
