* if_amplifier: complementary current-reuse stages in one shunt-feedback loop

.subckt if_amplifier in out vdd vss

* input coupling, 48 pF on stacked MIM (130 ohm at 25 MHz)
xcc1 in sb sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcc2 in sb sky130_fd_pr__cap_mim_m3_2 w=110 l=110
cw_sb sb vss 10f

* bias reference, 11 uA at tt
xmref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrref vbp vss vss sky130_fd_pr__res_high_po w=0.35 l=85
xmbn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrefn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* First stage. M1n and M1p carry one current and both take the input. M1n's gate
* sits on sb, which the loop holds at M1n's own Vgs through R_f. M1p's gate is split
* off through C_1p and biased from vbp, so Vthn + |Vthp| never meets the supply.
* Together about 18 mS for 0.55 mA at tt.
xm1n d1 sb vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.78
xm1p d1 g1p vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.18 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.18
xc1p sb g1p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* R_1p trades noise against start-up: its current noise into the source and onto
* the gate is about 0.9 nV/rtHz at ss_hot, and R_1p (C_1p + gate) is about 0.25 us.
xr1p g1p vbp vss sky130_fd_pr__res_high_po w=0.35 l=100
cw_d1 d1 vss 5f

* second stage, NMOS into a PMOS diode that M3p mirrors
xm2n d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm2p d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* Output stage, M3p a 2x mirror of M2p into the 5 kohm load. M3n is small and only
* holds out down when the load is missing; C_3n gives it the signal too.
xm3p out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xm3n out g3n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3n d2 g3n sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xr3n g3n vbn vss sky130_fd_pr__res_high_po w=0.35 l=50

* Shunt feedback R_f, 12.7 kohm. C_f (0.14 pF) adds a lead near 90 MHz and is not
* matched to the input capacitance: half or twice C_f still leaves near 60 degrees.
xrf out sb vss sky130_fd_pr__res_high_po w=1 l=38
xcf out sb sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* dominant pole with the 2 pF load, C_o 0.5 pF
xco out vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends if_amplifier
