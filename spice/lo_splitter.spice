* lo_splitter: LO squaring, antiphase split and linear gate drivers

.subckt lo_splitter lo lo_p lo_n vdd vss

* self-biased input inverter
xcin sb lo sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, 0.66 kohm at 1.2 GHz against the gate, bottom plate on lo
xmin_n x0 sb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ low threshold keeps a gain over 2 at ss_cold
xmin_p x0 sb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ the lvt PMOS's minimum length, with Wp = 4.5 Wn for even edges
xrfb x0 sb vss sky130_fd_pr__res_high_po w=0.35 l=49.21 $ R_fb 50 kohm, loop pole far below the LO

* second gain stage squares the LO at ss_cold
* We repeat the input inverter's devices here rather than widen them, because the kit bins
* its models by width and a shared bin keeps the two trip points equal.
xmsq_n1 x1 x0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmsq_n2 x1 x0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmsq_p1 x1 x0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.566 as=1.566 pd=11.38 ps=11.38
xmsq_p2 x1 x0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.566 as=1.566 pd=11.38 ps=11.38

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

* Shaping ladders, three RC sections. The third section's capacitor is the drivers' own input
* (both gates through their coupling MIMs, Miller included) and la3's wire. The resistors are
* 0.69 um wide because 0.35 um poly has about 1 kohm in its two ends alone, and the drivers
* need the ladder's output at ss_hot (0.15 of the square's fundamental there).
xr1a sqa la1 vss sky130_fd_pr__res_high_po w=0.69 l=1.51 $ 1.24 kohm
xc1a la1 vss sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86 $ 100 fF
xr2a la1 la2 vss sky130_fd_pr__res_high_po w=0.69 l=2.03 $ 1.48 kohm
xc2a la2 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
xr3a la2 la3 vss sky130_fd_pr__res_high_po w=0.69 l=1.51 $ 1.24 kohm into about 90 fF of driver input and wire
xr1b sqb lb1 vss sky130_fd_pr__res_high_po w=0.69 l=1.51
xc1b lb1 vss sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86
xr2b lb1 lb2 vss sky130_fd_pr__res_high_po w=0.69 l=2.03
xc2b lb2 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xr3b lb2 lb3 vss sky130_fd_pr__res_high_po w=0.69 l=1.51

* Push-pull linear drivers with split gates, one a phase. Each gate takes the ladder through
* its own MIM, so Vthn + |Vthp| never has to fit under 1.62 V. The NMOS gates are self-biased
* from the outputs through R_f and cmo, and the PMOS gates sit on vbp, so the PMOS sets the
* current and the swing loop trims it.
xccna gna la3 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, bottom plate on la3
xccpa gpa la3 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF
xrgna gna cmo vss sky130_fd_pr__res_high_po w=0.35 l=49.21 $ 50 kohm from the common-mode bias
xrpa gpa vbp vss sky130_fd_pr__res_high_po w=0.35 l=49.21 $ 50 kohm
xmna_drv lo_p gna vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ L 0.3 um: at 0.15 um the gate h2 doubled (8.0 against 4.1 % at ss_hot)
xmpa_drv lo_p gpa vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about the NMOS gm at the same current
xccnb gnb lb3 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xccpb gpb lb3 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xrgnb gnb cmo vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xrpb gpb vbp vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xmnb_drv lo_n gnb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpb_drv lo_n gpb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Output common mode. Self-bias alone would hold lo_p at the NMOS's Vgs, 0.97 V at ss_cold and
* 0.79 V at ff_cold, and the swing then clips on one side. An OTA compares the outputs' mean
* with vdd/2 and pushes current into cmo, which shifts the self-bias by that current times R_f/2.
xrfa_drv lo_p cmo vss sky130_fd_pr__res_high_po w=0.35 l=99.37 $ R_f 100 kohm
xrfb_drv lo_n cmo vss sky130_fd_pr__res_high_po w=0.35 l=99.37
xccmo cmo vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF
xrsa lo_p cms vss sky130_fd_pr__res_high_po w=0.35 l=99.37 $ 100 kohm sense
xrsb lo_n cms vss sky130_fd_pr__res_high_po w=0.35 l=99.37
xccms cms vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, the common-mode loop's dominant pole
xrh1 vdd vhalf vss sky130_fd_pr__res_high_po w=0.35 l=99.37 $ 100 kohm
xrh2 vhalf vss vss sky130_fd_pr__res_high_po w=0.35 l=99.37
xchalf vhalf vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xmca cd cms sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, so the tail keeps its headroom at 0.81 V
xmcb cmo vhalf sb_cm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrca sa tcm vss sky130_fd_pr__res_high_po w=0.35 l=4.78 $ 5.7 kohm with a 30 uA tail: loop gain 1.9 to 2.8 over the corners, 83 to 111 degrees of margin
xrcb sb_cm tcm vss sky130_fd_pr__res_high_po w=0.35 l=4.78
xmct tcm bt vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcla cd cd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmclb cmo cd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drivers' PMOS bias, a mirror of the trim current
xmpr vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ an eighth of one driver's PMOS
xcbp vbp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF
xmtrim vbp trim tx vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so it stays saturated under vbp at 1.62 V

* Cap on the trim current, a mirror of the constant-gm reference. At ss_hot the drivers' swing
* peaks near 100 uA of trim current and falls beyond it, so the cap sits there rather than
* higher, where the loop would push past the peak and take the gain down with it.
xmlim tx bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 times the reference

* Constant-gm reference, a beta multiplier whose current goes as 1/R, with its start-up
xmbn1 bn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn2 bpg bn bns vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbn bns vss vss sky130_fd_pr__res_high_po w=0.35 l=4 $ about 5 kohm, 29 uA at tt
xmbp1 bn bpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp2 bpg bpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsu1 bpg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsu2 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA, so xmsu3 holds su low once bn is up
xmsu3 su bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Park. While the LO is idle trim is tied to vpark, the gate of a quarter copy of xmtrim over a
* quarter copy of xmlim, fed near the working current, so every LO start settles small-signal.
xmbp3 vpark bpg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 1.5 times the reference at full scale
xmtpk vpark vpark tpk vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlpk tpk bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpkn trim park vpark vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, so the switch still conducts near 0.9 V at 1.62 V and -40 C
xmpkp trim run vpark vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Park comparator, pk against rh, three quarters of V_ofs under the regulated level
xmct_pk ct pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq1 qa pk ct vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq2 cmp rh ct vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqn1 qa qa vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqn2 cmp qa vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1n park cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p park cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2n run park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2p run park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Detector common modes. The taps sit V_ofs under the reference follower's gate, and the loop
* holds the taps' swing where the full-wave peak follower makes up V_ofs. V_ofs is
* vdd R_ofs / 42 kohm, so the target moves with R_ofs (the two lower resistors keep 30 kohm).
* R_ofs is tapped for the park comparator's reference.
xrcm1 vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=11.08 $ 12 kohm
xrofs1 vcm vcmh vss sky130_fd_pr__res_high_po w=0.35 l=0.93 $ R_ofs, about 2.64 kohm, tapped near a quarter up from vcmd
xrofs2 vcmh vcmd vss sky130_fd_pr__res_high_po w=0.35 l=0.54
xrofs3 vcmh vcmd vss sky130_fd_pr__res_high_po w=0.35 l=0.54
xrcm2 vcmd vss vss sky130_fd_pr__res_high_po w=0.35 l=26.56 $ 30 kohm less R_ofs
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF
xccmd vcmd vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF
xccmh vcmh vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* loop bias, about 15 uA at tt
xrref vdd bt vss sky130_fd_pr__res_high_po w=0.35 l=59.2 $ 60 kohm, sets only the loop's small currents
xmref bt bt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Swing detector: capacitive taps of lo_p and lo_n into a pair of followers biased from vcmd
xcdp1 dp lo_p sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 $ 20 fF over 20 fF and the follower gate, near half the swing, bottom plate on lo_p
xcdp2 dp vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xrdp vcmd dp vss sky130_fd_pr__res_high_po w=0.35 l=49.21 $ 50 kohm, far above the tap at 1.2 GHz
xcdn1 dn lo_n sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcdn2 dn vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xrdn vcmd dn vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xmdp vdd dp pk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 1 uA
xmdn vdd dn pk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpk pk vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF hold, 4 mV droop between peaks
xmspk pk bt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA, a sixteenth of the bias

* reference followers, the detector pair's total width at the same current
xmdr vdd vcm rs vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcrs rs vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmsrs rs bt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdh vdd vcmh rh vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmsrh rh bt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator: PMOS-input OTA into C_int on trim
xmsp pb bn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a twentieth of the constant-gm reference, so the loop gain at ss_hot keeps up with ff_cold
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpt ott pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff ot park ott vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the tail while parked, so the switches need not overpower the OTA
xmp1 oa rs ot vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gain of about 100, so the offset from trim's level stays small
xmp2 trim pk ot vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 oa oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 trim oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint trim vss sky130_fd_pr__cap_mim_m3_1 w=18.03 l=18.03 $ C_int 0.65 pF, crossover 3 MHz at ff_cold, 2 MHz at tt and 0.3 MHz at ss_hot

* Estimated wire loads until the redraw, from the last drawing's extraction: 103 fF on the six
* rail-to-rail nodes together, the ladder MIMs' plate fringe on la1 and la2, and trim's track.
cw_x0 x0 vss 17f
cw_x1 x1 vss 17f
cw_a a vss 17f
cw_b b vss 17f
cw_sqa sqa vss 17f
cw_sqb sqb vss 17f
cw_la1 la1 vss 5f
cw_lb1 lb1 vss 5f
cw_la2 la2 vss 4f
cw_lb2 lb2 vss 4f
cw_la3 la3 vss 13f
cw_lb3 lb3 vss 13f
cw_gna gna vss 13f
cw_gpa gpa vss 13f
cw_gnb gnb vss 13f
cw_gpb gpb vss 13f
cw_lop lo_p vss 22f
cw_lon lo_n vss 22f
cw_trim trim vss 24f

.ends lo_splitter
