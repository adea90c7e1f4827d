* if_amplifier: three resistor-loaded common-source stages in one shunt-feedback loop

.subckt if_amplifier in out vdd vss

* input coupling, 48 pF on stacked MIM (130 ohm at 25 MHz)
xcc1 in sb sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcc2 in sb sky130_fd_pr__cap_mim_m3_2 w=110 l=110
cw_sb sb vss 10f

* First stage, PMOS common source into R_D1 (980 ohm), 0.75 mA, gm/ID 14 at tt.
* PMOS because its 1/f noise at 25 MHz is 3 % of its channel noise, where a 1 um
* NMOS has 25 %. L = 0.18 um raises gm/gds from 8 to 21, for a stage gain of 7.
xm1 drain1 sb vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.18 nf=54 ad=78.3 as=81.2 pd=555.7 ps=576.2
xrd1 drain1 vss vss sky130_fd_pr__res_high_po w=2 l=4.8
cw_drain1 drain1 vss 10f

* second stage, NMOS common source into R_D2 (5.6 kohm), 0.18 mA, gm/ID 13 at tt
xm2 drain2 drain1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xrd2 vdd drain2 vss sky130_fd_pr__res_high_po w=1 l=16

* Output stage, PMOS in strong inversion (gm/ID 6), 0.24 mA with the 5 kohm load.
* A small gm here sets the crossover against C_o.
xm3 out drain2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrd3 out vss vss sky130_fd_pr__res_high_po w=1 l=60

* shunt feedback R_f, 12.7 kohm; C_f (210 fF) cancels the pole of the source and M1's input capacitance
xrf out sb vss sky130_fd_pr__res_high_po w=1 l=38
xcf out sb sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* dominant pole, C_o 7.7 pF
xco out vss sky130_fd_pr__cap_mim_m3_1 w=62 l=62

.ends if_amplifier
