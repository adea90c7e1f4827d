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
xmsa_p sqa a vdd_lo vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsb_n sqb b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb_p sqb b vdd_lo vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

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

* linear output pair, resistive loads, tail current set by the swing loop
xmda lo_p ga tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ limits, so the swing follows the tail current
xmdb lo_n gb tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrla lo_p vdd vss sky130_fd_pr__res_high_po w=0.69 l=2.03 $ R_L 1.5 kohm, headroom for 1 mA at 1.62 V
xrlb lo_n vdd vss sky130_fd_pr__res_high_po w=0.69 l=2.03
xmtail tail trim tx vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ set by the swing loop, a switch at the top of trim

* Cap on the tail, eighteen times a supply-over-R reference, so the load's drop stays under
* about 0.6 of (vdd - Vgs) at any corner. With the LO idle the integrator rails, and an
* uncapped tail at 1.98 V puts the pair in triode, where the swing falls and the loop latches.
xmlim tx bq vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=4 ad=10.44 as=13.92 pd=77.16 ps=96.32
xmtref bq bq vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the current follows supply over R
xrtref vdd bq vss sky130_fd_pr__res_high_po w=0.35 l=17.1 $ 18 kohm, about 58 uA

* Driver header. Where the loop would starve the pair's tail (trim within about 0.5 V of
* the tail's threshold, at fast corners with passives low), the header takes the drivers'
* supply down instead, so the pair's input shrinks and it stays linear. xmhc tracks the
* tail device, so the header engages at the same tail overdrive at every corner.
xmhc hg trim hs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrhs hs vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1 $ 20 kohm
xrhg vdd hg vss sky130_fd_pr__res_high_po w=0.35 l=54.2 $ 55 kohm
xmhdr vdd_lo hg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=7.83 pd=55.74 ps=62.71
xclo_dec vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* loop bias, about 15 uA at tt
xrref vdd bt vss sky130_fd_pr__res_high_po w=0.35 l=59.2 $ 60 kohm, sets only the loop's small currents
xmref bt bt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Swing detector: capacitive taps of lo_p and lo_n into a pair of followers biased from vcm.
* The taps' DC comes from vcm and not from the outputs, so with the tail off at power-up
* the OTA's inputs still sit in its range.
xcdp1 dp lo_p sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 $ 20 fF over 20 fF and the follower gate, near half the swing, bottom plate on lo_p
xcdp2 dp vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xrdp vcm dp vss sky130_fd_pr__res_high_po w=0.35 l=49.21 $ 50 kohm, far above the tap at 1.2 GHz
xcdn1 dn lo_n sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcdn2 dn vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xrdn vcm dn vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xmdp vdd dp pk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 1 uA
xmdn vdd dn pk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpk pk vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF hold, 4 mV droop between peaks
xmspk pk bt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA, a sixteenth of the bias

* Reference follower, twice the detector pair's width at the same current. In weak inversion
* the loop then holds I0(A/nVt) = 2 at the taps (I0 the modified Bessel function), a swing of
* about 1.8 nkT/q there and near 0.2 V at the gates at 300 K, so the gate swing keeps its ratio
* to the switches' subthreshold knee and scales with absolute temperature. With no swing the
* reference sits nVt ln 2 (23 mV) above pk, which the followers' and the OTA's mismatch must
* not cancel, or the loop rests with the tail off. A ratio of 1.5 left 14 mV and one of eight
* fixed-seed samples at tt started with no swing.
xmdr vdd vcm rs vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.58 ps=23.22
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
xcint trim vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ C_int 0.1 pF, crossover near 5 MHz

.ends lo_splitter
