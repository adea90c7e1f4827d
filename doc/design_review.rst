Design review
=============

The plan was reviewed before any design work, by reading and hand calculation, and fixed. A second reading of the plan and the specification raised two more cases (S1 and S2). This table keeps every finding with the test or run that covers it and what that run has shown so far. Results of R1 to S2 are from ngspice runs of the first cut's schematic, except where a result names the model bench, and those of T1 to T7 from the drawn design, through ``signoff run signoff/prasubharmonic.toml`` (the five corners) or ``signoff sim`` of one bench, as named.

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
     - Model bench in the sign-off run of the drawn design: the model and the transistors agree within 0.04 to 0.20 dB at the five corners, met. Gate third harmonic 1.12 % (tt), 1.00 % (ss_cold), 0.14 % (ss_hot), 3.34 % (ff_cold), 2.21 % (ff_hot): met. Conversion does not stay within 1 dB: the gate swing runs from 0.19 V (ss_hot) to 0.44 V (ff_cold), and the whole-circuit gain spreads 5.39 dB (4.72 to 10.10 dB). Open, listed in ``signoff/pending``. Not run: the crossings.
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
