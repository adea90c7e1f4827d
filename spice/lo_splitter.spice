* lo_splitter: LO squaring, antiphase split and linear gate drivers

.subckt lo_splitter lo lo_p lo_n vdd vss

* self-biased input inverter
xcin sb lo sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, 0.66 kohm at 1.2 GHz against the gate, bottom plate on lo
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
xr3a la2 la3 vss sky130_fd_pr__res_high_po w=0.35 l=3.05 $ 4 kohm, low against the pair's gate load
xc3a la3 vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 $ 20 fF
xcaca ga la3 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF coupling, bottom plate on la3
xrbia ga vcm vss sky130_fd_pr__res_high_po w=0.35 l=19.10 $ 20 kohm
xr1b sqb lb1 vss sky130_fd_pr__res_high_po w=0.35 l=1.04
xc1b lb1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xr2b lb1 lb2 vss sky130_fd_pr__res_high_po w=0.35 l=3.05
xc2b lb2 vss sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xr3b lb2 lb3 vss sky130_fd_pr__res_high_po w=0.35 l=3.05
xc3b lb3 vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcacb gb lb3 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xrbib gb vcm vss sky130_fd_pr__res_high_po w=0.35 l=19.10

* input common mode, 0.71 vdd
xrcm1 vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=11.08 $ 12 kohm
xrcm2 vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=29.14 $ 30 kohm
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF

* Swing trim, low end: a PMOS in series with MIMs across the pair's inputs, on as trim falls.
* Against the ladder's coupling capacitors the capacitive shunt divides the fundamental and
* its third harmonic alike, so trimming does not undo the ladder's shaping.
xcsa ta ga sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF, as the coupling MIM: half the swing at full trim, bottom plate on ga
xcsb tb gb sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xrta vcm ta vss sky130_fd_pr__res_high_po w=0.35 l=49.21 $ 50 kohm bias
xrtb vcm tb vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xmatt ta trim tb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=12.58 ps=16.0 $ 300 ohm at full trim, under the MIMs' 900 ohm

* linear output pair, resistive loads
xmda lo_p ga tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ linear over the ladder swing at 0.5 mA a side
xmdb lo_n gb tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrla lo_p vdd vss sky130_fd_pr__res_high_po w=0.69 l=2.03 $ R_L 1.5 kohm, headroom for the tail at 1.62 V
xrlb lo_n vdd vss sky130_fd_pr__res_high_po w=0.69 l=2.03
xmtail tail bq vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3x the reference, the least tail current

* Swing trim, high end: more tail current as trim rises, capped by a mirror of the
* resistor reference. The cap follows the load's headroom (supply over R), so with the LO
* idle the integrator cannot push the pair into triode, where the swing would fall again.
xmtrim tail trim tx vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmlim tx bq vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5x the reference at most

* tail reference, supply over R
xmtref bq bq vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the current follows supply over R
xrtref vdd bq vss sky130_fd_pr__res_high_po w=0.35 l=7.06 $ 8 kohm, about 0.13 mA

* loop bias, about 15 uA at tt
xrref vdd bt vss sky130_fd_pr__res_high_po w=0.35 l=59.2 $ 60 kohm
xmref bt bt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16

* swing detector: capacitive taps of lo_p and lo_n into a pair of followers
xcdp1 dp lo_p sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59 $ 15 fF over 25 fF and the gate, a third of the swing, bottom plate on lo_p
xcdp2 dp vss sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xrdp vcm dp vss sky130_fd_pr__res_high_po w=0.35 l=49.21 $ 50 kohm, far above the tap at 1.2 GHz
xcdn1 dn lo_n sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
xcdn2 dn vss sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xrdn vcm dn vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xmdp vdd dp pk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 1 uA
xmdn vdd dn pk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpk pk vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF hold, 4 mV droop between peaks
xmspk pk bt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA, a sixteenth of the bias

* Reference follower, eight times the detector pair's width at the same current. In weak
* inversion the loop then holds I0(A/nVt) = 8 at the taps, a swing of 3.65 nkT/q there,
* so the gate swing keeps its ratio to the switches' subthreshold knee.
xmdr vdd vcm rs vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=27.87 ps=37.16
xcrs rs vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmsrs rs bt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator: PMOS-input OTA into C_int on the tail gate
xmsp pb bt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpt ot pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 oa rs ot vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gain of about 100, so the offset from trim's level stays small
xmp2 trim pk ot vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 oa oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 trim oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint trim vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ C_int 0.1 pF

.ends lo_splitter
