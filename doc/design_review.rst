Design review
=============

The plan was reviewed before any design work, by reading and hand calculation, and fixed. A second reading of the plan and the specification raised two more cases (S1 and S2). This table keeps every finding with the test or run that covers it and what that run has shown so far. Results of R1 to S2 are from ngspice runs of the first cut's schematic, except where a result names the model bench or a later run, those of T1 to T7 from the drawn design, those of U1 to W5 from the design at its new operating point (12-finger core drawn, splitter schematic), and those of V1 to V6 from the LO drive after the fourth review (same views), through ``signoff run signoff/prasubharmonic.toml`` (the five corners) or ``signoff sim`` of one bench, as named.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 20 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - R1
     - Square gate drive through C_lo makes the conversion follow the drivers' edge rate, which moves two to three times over the corners and which the LO-idle calibration cannot see.
     - blocking
     - Near-sinusoidal gate drive set by kit R and C, third harmonic at most 4 %. Because of S2 this is now a three-section RC ladder per phase and a linear NMOS pair (see Changes from the plan, Gate drive).
     - ``gate_shape`` bench at the five corners (``signoff sim``); mixer bench at the five corners; the model bench (row model_agree), whose model takes the gate's first five harmonics from its own transient.
     - Model bench in the sign-off run of the drawn design: the model and the transistors agree within 0.04 to 0.20 dB at the five corners, met. Gate third harmonic 1.12 % (tt), 1.00 % (ss_cold), 0.14 % (ss_hot), 3.34 % (ff_cold), 2.21 % (ff_hot): met. In the first cut the conversion did not stay within 1 dB (swing 0.19 to 0.44 V, gain spread 5.39 dB). At the new operating point (U1) the gain spreads 1.71 dB over the corners in ``signoff run`` (6.83 to 8.54 dB), met, and gate_h3 is at most 2.13 %. Not run: the crossings.
   * - R2
     - An NMOS-input StrongARM cannot compare rep and tgt near 15 mV, so the search walks to a rail.
     - blocking
     - PMOS-input StrongARM resetting while clk is low, tgt = 15 mV with the replica in triode, rep and tgt loaded alike (dummy fingers on tgt).
     - ``strongarm`` bench (15 mV common mode, half an LSB each way, both orders) at ss_cold and ff_hot; calib at the five corners.
     - 16 of 16 decisions right at tt, ss_cold and ff_hot. calib holds the code equal to the swept crossing at all five corners (24, 26, 14, 39, 26 at tt, ss_cold, ss_hot, ff_cold, ff_hot). Offset from eight fixed-seed mismatch runs at tt: sigma about 0.45 mV, too few samples to bound 3 sigma.
   * - R3
     - IF amplifier benches with an LO-idle source see 5 to 70 times the pumped source resistance, so noise and phase margin are judged at the wrong point.
     - blocking (noise), serious (phase margin)
     - Both benches find the calibrated code, measure the pumped if_port resistance in a short LO run, and bias the switches through gate_bias and R_b at the code whose idle resistance matches it. Each prints ``rs_ohm``, and the mixer bench prints ``rs_if_ohm``.
     - ``ifamp_noise``, ``ifamp_loop`` and ``mixer`` at the five corners.
     - Source resistance of the amplifier benches against the mixer bench: 1251/1256 (tt), 1322/1324 (ss_cold), 1390/1388 (ss_hot), 1076/1084 (ff_cold), 1149/1154 ohm (ff_hot), all within 1 %. if_noise and if_phase_margin met at all five corners.
   * - R4
     - NMOS flicker noise dominates a short first stage at 25 MHz, and the budget mixed temperatures.
     - serious
     - First stage chosen from a .noise sweep of the 1/f and thermal terms: a PMOS (1/f at 3 % of channel noise at L = 0.15 um, tt), budget taken at ss_hot with resistors high.
     - .noise sweep in scratch (nfet 1/f over thermal at 25 MHz: 8.5, 0.93, 0.25, 0.07 at L = 0.15, 0.5, 1, 2 um, tt); ``ifamp_noise`` at the five corners.
     - Flicker share of the amplifier's own noise 4.7 % (tt) and 3.5 % (ss_hot). en_nv 2.27 (tt) to 2.80 nV/rtHz (ss_hot): met.
   * - R5
     - C_blk and C_c against the moving pumped resistance, and a current-mode IF, spread the gain by up to 4 dB.
     - serious
     - Voltage-mode IF with R_lp = 1.2 kohm, about fifteen times 1/g0; C_blk 10.5 pF (0.17 of the drain node at ff_cold); C_c 48 pF on stacked MIM.
     - AC run of the IF path with the pumped-equivalent source: the ``ifamp_noise`` bench's gain from the series source to if_out at 25 MHz, five corners.
     - First cut: 18.56 (tt), 18.50 (ss_cold), 18.12 (ss_hot), 18.77 (ff_cold), 18.36 dB (ff_hot), 0.65 dB peak to peak. The complementary amplifier that replaced it (Changes from the plan, IF amplifier) gives 17.83 to 18.76 dB, 0.93 dB peak to peak, over the 0.8 dB allowed, with the remaining spread taken by the model's whole-path budget. The AC run covers C_c, the IF low-pass and the amplifier, not C_blk. Not run: the passives-against-transistors crossing.
   * - R6
     - cal_cycles is fixed by the state machine, so the calibration row cannot fail.
     - serious
     - calib prints cal_cycles only if done rose, the code is off both rails, rep - tgt at the held code agrees with the last decision, the code is within one of a DC-swept crossing, the swept vbias rises at every step, and the circuit's vbias matches the sweep at the held code.
     - calib at the five corners; the planted fault ``tests/faults/swap_comparator_inputs.patch`` (a ``[[fault]]`` on cal_time); an inverted DAC bit, run once by hand in a scratch copy; the logic bench (every target code, resets mid-search, a contrary comparator) with its planted fault ``tests/faults/sar_bit_order.patch`` on logic_bench.
     - cal_time met at all corners (50 cycles). Swapped inputs: code 63, no cal_cycles, and the sign-off fault check passes. Logic bench: 0 failures over 64 codes, 13 resets and 384 contrary-comparator cases; the LSB-first fault gives 5254 failures in the sign-off fault check. Inverted bit 3: the first bench version still printed cal_cycles (the swept copy carries the same fault); with the rising-vbias check it prints none.
   * - S1
     - The noise bench divided by the gain from if_port, a low-impedance node under shunt feedback, and could pass an amplifier far over 3 nV/rtHz. The budget also left out the noise gain 1 + Rs/Rf.
     - serious
     - A zero-volt AC source in series between if_port and the amplifier input. en_nv is the amplifier's own output noise over the gain from that source, and it is printed only if the subtraction agrees within 1 % with the sum of the cell's per-device noise vectors.
     - ``ifamp_noise`` at the five corners.
     - The case held for the plan's bench. Fixed; if_noise met at every corner (worst 2.80 nV/rtHz at ss_hot).
   * - S2
     - One RC section cannot bring a square's third harmonic under 4 %, so the spread budget relied on a gate shape the plan could not give.
     - serious
     - RC ladder of three sections per phase and a linear pair, rebudgeted for swing, 1/g0 and current (Changes from the plan, Gate drive).
     - A single-section run in scratch at tt; ``gate_shape`` at the five corners, kept as the project's own row ``gate_h3`` (at most 4 %) in the sign-off configuration.
     - The case held: one section left 13.8 % at tt. With the ladder the third harmonic is at most 3.3 %, but the swing now moves with the pair's bias (see R1).
   * - T1
     - The gate swing follows absolute R and C through a ladder in its stopband, and the gain follows the swing (5.39 dB of spread in the first cut).
     - blocking
     - A swing loop in lo_splitter: peak followers on lo_p and lo_n against a reference follower twice as wide, an OTA integrator on the linear pair's tail (capped by a supply-over-R mirror), and a driver header that lowers the square drivers' supply where the tail would starve. The target is a multiple of nkT/q at the taps, 0.2 V at the gates at 300 K.
     - ``gate_shape`` (row gate_swing), ``swing_loop`` (row swing_phase_margin), ``splitter_startup`` (rows swing_startup, splitter_startup), mixer bench at the five corners in ``signoff run``; three recorded attempts in the design failures; decomposition in the gain spread record.
     - cg_spread_db 6.24 dB on the extracted cells (1.01 dB at ss_hot to 7.25 dB at tt), 2.01 dB with the splitter's schematic. The loop is railed at ss_cold and ss_hot once the splitter is drawn. Phase margin 19.5 to 28.9 deg, start-up over 1000 ns at the slow corners. Open, listed in ``signoff/pending``.
   * - T2
     - The calibration point was chosen with a 100 ohm IF load, not the voltage-mode IF.
     - blocking
     - ``gate_shape`` loads if_port with the real IF amplifier into 2 pF || 5 kohm and takes its code from gate_bias's own replica by the search's rule.
     - ``gate_shape`` at the corners; two scratch points of R_t; the model's gain over every code (``make model-records``, tt, ss_hot, ff_cold).
     - The bench's rf-to-if_out figure agrees with the mixer bench within 1.1 dB at the five corners (signoff run). R_t of 1.0 and 2.2 kohm moved both ends of the spread alike on the second attempt, so N_rep = 13 and R_t = 1.5 kohm stay. On the drawn design the held code lies above the code of highest gain at all three corners run (24 against 15 at tt, 14 against 11, 39 against 32), and ss_hot gives at most 1.57 dB at any code, so re-picking the point alone cannot close the spread. The point was not re-picked.
   * - T3
     - In-phase second harmonic on both gates moves the conversion, and no row sees it; gate_h3 missed at two crossings.
     - serious
     - Rows gate_h2 (at most 1.5 %) and gate_h3; R_sh down to 110 ohm, since the gates' own capacitance makes 1.8 % against 300 ohm with an ideal drive.
     - ``gate_shape`` at the corners (signoff run) and crossings (``make crossings``); the model bench, which takes each gate's measured harmonics.
     - gate_h3 at most 1.58 % at the five corners. With the measured h2 in its gate waveform the model agrees with the transistors within 0.20 dB (model_agree). h2 3.3 to 9.3 %: open, listed in ``signoff/pending``. Crossings in the crossings record.
   * - T4
     - The mixer bench gives no value at two crossings, because its time step grows in the window.
     - serious
     - A PWL source with corners every 40 ps through the window, so no step there exceeds 40 ps (a pulse of zero width set no breakpoints).
     - ``make crossings`` (mixer at the four crossings).
     - ss_hv_cold_phigh gave 9.28 dB on the first cut's circuit with the fix (no value before). The drawn design's crossings are in the crossings record.
   * - T5
     - The IF loop's phase margin falls under 55 degrees at a crossing (52.6 at slow, 1.98 V, -40 C).
     - serious
     - Inverter-based amplifier with the output node as the dominant pole and a small C_f across R_f that is not matched to the input capacitance.
     - ``ifamp_loop`` at the five corners (signoff run) and four crossings.
     - 68.4 to 79.0 deg at the five corners; 64.4 to 83.3 deg at the four crossings (runs recorded in Changes from the plan, before the cells were drawn). Met.
   * - T6
     - The drawn core will load the gates and the drain, and a broken centroid cannot fail lo_leak.
     - serious
     - Both cells drawn with mirrored gate networks and lo_p/lo_n routes, ABBA switches with dummies, bottom plates on driven nodes; the swing loop closes around the drawn load. The planted layout fault routes the lo_p feed under C_blk, which couples LO into rf.
     - Every whole-circuit row on the extracted cells; core_lo_leak on the extracted core alone; the fault in ``signoff/mixer_core.toml``.
     - core_lo_leak met and the fault caught (about -42 dBm under the fault). The drawn splitter lowered the swing more than T6 estimated (wiring on the ladder and lo_p), see T1.
   * - T7
     - The IF amplifier left the specification's inverter-based topology.
     - serious
     - Complementary current-reuse stages with a split, AC-coupled first-stage PMOS gate, nfet_01v8_lvt NMOS, 0.76 mA at tt.
     - ``ifamp_noise``, ``ifamp_loop``, ``startup`` at the five corners and four crossings; supply_current.
     - if_noise at most 2.86 nV/rtHz (ss_hot), if_phase_margin at least 68.4 deg, ifamp_startup at most 638 ns at the corners (874 ns at ff_hv_cold_phigh). Met.
   * - U1
     - The switches are pumped on the knee of their conversion (0.12 to 0.27 V at the gates), where the gain follows the swing.
     - blocking
     - Gate swing window 0.35 to 0.55 V, 12 fingers a switch (1/g0 kept), push-pull drivers with a coarse swing loop.
     - Model records at five corners (``make model-records``, section Operating point); ``gate_shape`` rows gate_swing_min and gate_swing_max; the goal cg_spread_db in ``signoff run``.
     - Model: 0.88 dB of spread at 0.45 V and 1.29 dB over the window. Sign-off run: cg_spread_db 1.71 dB (6.83 to 8.54 dB), met; swing 0.39 to 0.51 V at four corners, 0.32 V at ss_hot where the loop is railed; gate_swing_min open there and at -6 dBm at ss_cold (U5).
   * - U2
     - The benches read the swing loop's transient, not a settled circuit.
     - blocking
     - The mixer and gate_shape benches compare the IF and the supply current in the two halves of their window and print nothing unless they agree within 0.05 dB and 1 %; mixer settles 600 ns, gate_shape 1.5 us.
     - Each bench's own check at every corner and sample in ``signoff run``; tests of the comparison in tests/.
     - The old design refused at 320 and 500 ns at tt and read 5.95 dB settled (7.25 dB before). In the sign-off run every corner settled; three of eight mismatch samples at tt did not (lo_leak, lo2_leak open). The recorded 1.5 us settle at the five corners was not run.
   * - U3
     - In-phase second harmonic at the gates moves the gain about 1 dB and puts 2 LO on the rf pin.
     - serious
     - Row gate_h2 (at most 1.5 %) and a new row lo2_leak (2 LO at the rf pin at most -55 dBm, corners and samples).
     - ``gate_shape`` and the mixer bench in ``signoff run``.
     - gate_h2 4.2 to 8.9 %, lo2_leak -54.8 dBm at tt: open. The push-pull drivers add most of it (Design failures).
   * - U4
     - The calibration holds the bias on the falling side of the whole path's gain, with the old point.
     - serious
     - N_rep 13 and R_t 2 kohm chosen with the model for the least worst-case spread over the corners, the window and one code either side, codes at least 8 off either rail.
     - Model records, calibration point table and gain over every code at five corners; calib at the five corners.
     - Model: 1.53 dB worst case, codes 23, 25, 12, 38, 24. calib holds code 23 at tt, equal to its swept crossing. Not run: the codes at the crossings.
   * - U5
     - The LO range was taken at tt only, and the splitter stops at a few dB under 0 dBm at ss_cold.
     - serious
     - gate_shape reads the swing at -6, 0 and +6 dBm at every corner (rows gate_swing_min, gate_swing_max).
     - ``gate_shape`` in ``signoff run``.
     - At -6 dBm the splitter does not square the LO at ss_cold (0.0005 V at the gates): open. The datasheet's LO range was not redone.
   * - U6
     - R_lp's own noise sets the noise figure.
     - serious for the stretch row
     - R_lp toward three or four times 1/g0 with the amplifier rechecked.
     - nf_dsb on the model.
     - Not worked on; left for the next issue. nf_dsb 27.1 dB.
   * - W1
     - A resistor-loaded pair gives at most about 0.44 V at lo_p at 1.62 V.
     - serious
     - Push-pull drivers.
     - Headroom table at ss_cold and ss_hot (gain spread record).
     - Confirmed: 0.45 and 0.42 V with an ideal tail; push-pull reaches about 0.70 and 0.65 V.
   * - W2
     - A class-A pair's current grows with the swing.
     - serious
     - Current budgeted from the driver's own equation; supply checked on the schematic splitter.
     - Headroom table; supply_current in ``signoff run``.
     - 2.46 mA at tt, met (schematic splitter). Not run: the extracted splitter.
   * - W3
     - An open-loop drive moves over 2 to 1, so a loop most likely stays, with a slow start.
     - serious
     - The loop stays, trimming the drivers' PMOS mirror.
     - ``swing_loop``, ``splitter_startup`` at the five corners.
     - swing_startup 1110 ns at ss_hot, swing_phase_margin without a value at three corners, trim not held while the LO is idle: open.
   * - W4
     - The flat-in-bias point lies too low, where the corners spread 2.56 dB.
     - serious
     - Calibration point picked on the worst-case spread instead (U4).
     - Model records, bias-offset and calibration point tables.
     - Held codes 12 to 38, the gain falling about 0.026 dB per mV at every corner.
   * - W5
     - The spread budget left out h3 and counted the gates' own h2 as moving with the corner.
     - serious
     - Harmonics budgeted at their measured phasors through the model; C_lo 400 fF, 15 times the gate.
     - Model records, harmonics table; gate_h2, gate_h3.
     - h3 at 4 % moves the gain -0.73 to +0.67 dB; gate_h3 2.13 % at worst, met.
   * - V1
     - gate_h2 is set by the common-mode impedance at lo_p and lo_n at 2.4 GHz, which no attempt had lowered.
     - serious
     - An active common-mode load, then drivers whose output currents sum to a constant. Three attempts (Design failures, LO splitter): the load took gate_h2 at tt from 4.85 to 3.64 % but drew 0.85 mA more, tailed pairs had no headroom at 1.62 V, and phase-balanced drivers gave 3.4 to 9.5 %. None went in, because the drivers' own class-AB rectification (21 and 32 uA at 2.4 GHz at tt) is the larger source.
     - ``gate_shape`` at the five corners (h2_pct, h2_common_pct), each attempt numbered.
     - Open. gate_h2 4.24 to 8.42 % in ``signoff run`` (ff_cold worst) before the drive at the slow corners was strengthened, 3.85 to 9.06 % after it (ff_cold, where the drivers now run at 2 uA of trim current).
   * - V2
     - lo2_leak is a phasor sum of the drivers' common mode and the switches' own 2.4 GHz charge, whose floor lies above the limit.
     - serious
     - 2 LO read with the RF idle (the mixer stops the RF after its IF window). ``make lo2-floor`` records the floor against swing; fewer fingers and a lower swing are the levers, not taken in this work.
     - lo2_rf_dbm at the five corners and the eight samples; ``make lo2-floor``.
     - Floor with an ideal drive -55.4, -54.3 and -56.9 dBm at tt, ss_cold and ff_hot at 0.35 V, -52.6, -51.8 and -53.7 dBm at 0.45 V. ``signoff run``: -55.96 dBm at worst over the corners (tt), met there, and -54.87 dBm at worst over the samples (sample 7). With the target 6 % lower and the slow corners in regulation, -57.02 dBm at worst over the corners (ss_hot) and -55.66 dBm over the samples (sample 7), met. With the splitter drawn (scratch run, tt) -54.77 dBm, because the drawn taps raise the swing (Design failures, Layout).
   * - V3
     - With the LO idle the swing loop rails, so every LO start slews, and the model bench reads that slew with no settling check.
     - blocking (lo_leak, model_agree)
     - A comparator parks trim on a quarter copy of the actuator while the LO is idle. The mixer and model benches check the IF, the supply and the loop's actuator (vbp) across their window's halves, and wait 850 ns.
     - ``splitter_startup``, ``swing_loop``, mixer and model at the five corners and the eight samples.
     - Every mixer window of ``signoff run`` settled (five corners and eight samples); lo_leak met at -60.8 dBm worst. LO-idle splitter current 1.39 mA at tt against 1.80 mA railed. model_agree read 0.15 to 1.09 dB on settled windows, and 0.04 to 0.08 dB once the model solved the drain's sidebands (the image and 4 LO terms, which are near 50 ohm rather than shorted) and fitted the knee's width (Design failures, Model), met; the replica fault gives 1.9 to 2.4 dB (scratch copy, three corners). swing_startup 514, 552, 303, 411 and 466 ns and swing_phase_margin 76.1, 83.2, 97.5, 57.4 and 64.9 degrees at tt, ss_cold, ss_hot, ff_cold and ff_hot, met, after the drive change. LO-idle splitter current 1.41, 0.68, 0.99, 1.82 and 2.47 mA; at the fast corners the park point lies above the working current.
   * - V4
     - The splitter's standard-threshold input stages starve at slow and cold and stop squaring a weak LO.
     - serious
     - Low-threshold input inverter and squarer (1.2/0.15 and 5.4/0.35 um units), gains 2.15 and 4.47 at 1.2 GHz at ss_cold.
     - ``gate_shape`` at ss_cold and at ss_lv_cold_plow; losplit_loop and startup at the five corners.
     - ss_cold squares at -6 dBm (0.347 V in ``signoff run``, 0.0005 V before); ss_lv_cold_plow 0.423 V (helper run on the input change alone). losplit_phase_margin 65.7 to 83.4 degrees and losplit_startup 0 ns, met. After the drive change ss_cold holds 0.364 V at -6 dBm inside regulation, and ss_lv_cold_plow 0.390 V (gate_shape), met.
   * - V5
     - The drivers' ceiling follows (vdd - V_GS)/R and is lowest at ss_hot.
     - serious
     - The ceiling mirrors a constant-gm reference, at 3.5 times it (87 uA at ss_hot), near the drivers' best swing there; trim device 8/0.5 um.
     - ``gate_shape`` at ss_hot with drivers_ma, trim_ua, ceiling_ua and headroom_pct.
     - Before the drive change the drivers topped out at 0.324 V at ss_hot with an ideal trim current (0.284 to 0.307 V, headroom 1.4 %). The ladder passed only 0.15 of the square's fundamental there, and with the ladder, coupling MIMs and common-mode OTA changed and the ceiling at four times, ``signoff run`` gives 0.364, 0.394 and 0.393 V at -6, 0 and +6 dBm with 33 % of the range left, met, and 7.58 dB on the mixer.
   * - V6
     - splitter_startup loads the splitter with a C_lo the core no longer has, and the estimated wire loads are under the last extraction.
     - serious
     - splitter_startup draws mixer_core's gate network as the core has it (12 fingers, C_lo 14 by 14 um, R_d and C_blk); the wire loads follow the last extraction (103 fF on the six rail-to-rail nodes, la1, la2 and trim added).
     - splitter_startup; supply_current at tt settled.
     - supply_current 2.60 mA at tt in ``signoff run``, 2.42 mA after the drive change, met. No common-mode load went in, so none is budgeted. The drawn splitter (scratch run) costs 0.2 mA more than the estimates, 2.63 mA at tt.
