* lo_splitter: LO squaring, antiphase split and linear gate drivers

.subckt lo_splitter lo lo_p lo_n vdd vss

* self-biased input inverter
xcin lo sb sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, 0.66 kohm at 1.2 GHz against the gate
xmin_n x0 sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 uA at the trip point, tpd 25 ps into 5 fF
xmin_p x0 sb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Wp = 3 Wn puts the trip point near vdd/2
xrfb x0 sb vss sky130_fd_pr__res_high_po w=0.35 l=49.21 $ R_fb 50 kohm, loop pole far below the LO

* second gain stage squares the LO at ss_cold
xmsq_n x1 x0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsq_p x1 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* inverter path and matched pass-gate path
xminv_n a x1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminv_p a x1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtg_n x1 vdd b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, delay matched to the inverter
xmtg_p x1 vss b vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled pair aligns a and b
xmxa_n b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the path strength, so the paths win
xmxa_p b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxb_n a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxb_p a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* square drivers into the shaping ladders
xmsa_n sqa a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20-80 % edges of 32 ps at ss_cold, under a third of R1 C1
xmsa_p sqa a vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsb_n sqb b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb_p sqb b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* shaping ladders, three RC sections near 1.6 GHz with a 2x impedance step
xr1a sqa la1 vss sky130_fd_pr__res_high_po w=0.35 l=1.04 $ 2 kohm
xc1a la1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
xr2a la1 la2 vss sky130_fd_pr__res_high_po w=0.35 l=3.05 $ 4 kohm
xc2a la2 vss sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 $ 25 fF
xr3a la2 la3 vss sky130_fd_pr__res_high_po w=0.35 l=7.06 $ 8 kohm
xc3a la3 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF
xcaca la3 ga sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF coupling
xrbia ga vcm vss sky130_fd_pr__res_high_po w=0.35 l=19.10 $ 20 kohm
xr1b sqb lb1 vss sky130_fd_pr__res_high_po w=0.35 l=1.04
xc1b lb1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xr2b lb1 lb2 vss sky130_fd_pr__res_high_po w=0.35 l=3.05
xc2b lb2 vss sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xr3b lb2 lb3 vss sky130_fd_pr__res_high_po w=0.35 l=7.06
xc3b lb3 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xcacb lb3 gb sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xrbib gb vcm vss sky130_fd_pr__res_high_po w=0.35 l=19.10

* input common mode, 0.71 vdd
xrcm1 vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=11.08 $ 12 kohm
xrcm2 vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=29.14 $ 30 kohm
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF

* linear output pair, resistive loads
xmda lo_p ga tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.45 mA a side, linear over the ladder swing
xmdb lo_n gb tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrla lo_p vdd vss sky130_fd_pr__res_high_po w=0.69 l=4.19 $ R_L 2.5 kohm
xrlb lo_n vdd vss sky130_fd_pr__res_high_po w=0.69 l=4.19
xmtail tail bt vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8x the reference
xmref bt bt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrref vdd bt vss sky130_fd_pr__res_high_po w=0.35 l=5.05 $ 6 kohm, about 0.15 mA

.ends lo_splitter
