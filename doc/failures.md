# Design failures

Each entry is a failure met in simulation while the first cut was built, with its cause and the fix that went in. Numbers are from ngspice runs at the corner named.

## LO splitter and gate drive

**Single RC section left 13.8 % third harmonic at the gate (tt).** A square's third harmonic is attenuated at most three times more than its fundamental by one pole, so one section can never reach 4 %. Fixed by a three-section RC ladder per phase (2 k/50 f, 4 k/25 f, 8 k/10 f) followed by a linear NMOS pair, see Changes from the plan (Gate drive).

**RC-only networks could not give both swing and 4 %.** Ladders and twin-T notches fed straight from the square drivers into the gates could not hold at least 0.25 V of gate swing with the third harmonic under 4 % over the RC corners, because the gate capacitance loads the last section and getting close needed 1 to 1.4 mA per phase. Fixed by buffering the ladder output through the linear pair.

**Distorted squares from weak pull-up (tt).** Drivers with Wp = 1.4 Wn gave 86 ps rising and 37 ps falling edges. Fixed with Wp = 3 Wn.

**Sinusoidal splitter output at ss_cold.** The input inverter alone has too little gain there, leaving 18 % second harmonic. Fixed with a 2/6 input inverter and a second gain stage.

**Slow driver edges at ss_cold.** 66 ps edges were more than a third of the first ladder section's time constant. Fixed by drivers of 4/12 and path stages of 2/6.

**The ladder's stopband set the gate swing (T1).** The first cut's swing ran from 0.19 V (ss_hot) to 0.44 V (ff_cold), and the gain with it (gate_shape, five corners, prasubharmonic). The linear pair's tail is now set by a swing loop, see the gain spread record.

**A wider linear pair loaded the ladder (tt, dev run of the splitter into the core).** Doubling the pair to 20 um lowered the ladder's output at the pair's gates from 0.17 to 0.11 V and the gate swing from 0.31 to 0.20 V, because the gate capacitance adds to the last 10 fF section. The pair stays at 10 um.

**The integrator's OTA had a 26 mV systematic offset (tt).** With 0.18 um input devices the two drains sat 0.6 V apart (the mirror diode against the tail gate) and the gain of about 20 turned that into 26 mV at the inputs, 20 % of the detected swing. Inputs of 0.5 um and a 2 um mirror raise the gain to about 100.

**A resistive swing trim across the pair's inputs raised the third harmonic (ff_cold).** A PMOS shunt between ga and gb divides against the 150 fF coupling MIMs, which pass the third harmonic three times better than the fundamental. At ff_cold the gate third harmonic reached 6.7 % (gate_shape, scratch copy). The shunt moved to the ladder's middle nodes was too weak at 16 um, and a PMOS in series with 150 fF MIMs (a flat, capacitive divider) still gave 6.6 % at ff_cold, because there the ladder already passes 11 % at the pair's gates. None of these went in.

**A trimmed tail without a cap latched in triode at 1.98 V and -40 C.** With the LO idle the integrator rails. A tail at full gate voltage then puts the pair in triode, where the swing falls below the loop's target, so the loop stays there. In a scratch copy with a PMOS trim it drew 3.2 mA at ff_cold and left 0.22 V at the gates. The tail-only loop of attempt 1 below did the same at two crossings (gate_shape, crossings): 0.22 V and 2.43 mA at ss_hv_cold_phigh, 0.046 V and 2.70 mA at ff_hv_cold_phigh. A 1.2 kohm degeneration starved ss_hot instead (0.16 V). The fix is a cap of nine times a supply-over-R reference in series with the tail (attempt 2), which keeps the load's drop under about 0.6 of vdd - Vgs at any corner.

**The swing loop cannot reach its target at ss_hot.** With the tail at the top of its range the pair gives 0.22 V at the gates against a target of 0.42 V, and swing_err_pct reads -48 % there (gate_shape, attempt 2). The ladder's output at ss_hot (0.11 V at the pair's gates, passives high) and the pair's headroom at 1.62 V set that limit. A stronger ladder output (third section 4 kohm and 20 fF instead of 8 kohm and 10 fF) gained 10 % there and stayed in.

**Clipping in the pair raised the third harmonic at the fast corners.** Where the loop holds a small swing against a large ladder output (ff_cold, 0.24 V at the gates) the pair runs at a low tail current and clips, and gate_h3 reads 11.4 % at ff_cold and 4.8 % at ff_hot (gate_shape, prasubharmonic). A floor of three times a supply-over-R reference under the tail (0.55 mA at ff_cold) still gave 9.9 % there (scratch copy). This is open.

**The gates' own capacitance makes in-phase second harmonic (tt).** Driven by an ideal antiphase sine of 0.41 V at lo_p and lo_n, the gates still carried 1.76 % second harmonic with R_sh at 300 ohm, and 1.18 % with R_sh at 100 ohm (dev run with ideal sources in place of the splitter, bench side only). The gate capacitance of 24 fingers changes with the gate voltage, and its 2.4 GHz current is the same on both gates. R_sh is now 100 ohm. The splitter adds 3 to 4 % more at lo_p, so h2 stays at 4 to 7 % at the five corners (open).

**More filtering in the gate network starved ss_hot.** R_sh of 500 ohm with C_sh of 100 fF took the ss_hot swing from 0.24 to 0.13 V, with the tail already at its top (gate_shape, scratch copy).

**The standard-threshold input stages stopped squaring a weak LO at ss_cold (V4).** At ss_cold and -6 dBm the squarer's output x1 swung only from 0.55 to 1.63 V and never flipped the cross-coupled pair, so the gates carried 0.0005 V (gate_shape). Each stage drew 2.4 uA there, with a gain at 1.2 GHz of 0.48 (inverter) and 0.45 (squarer) in an .ac at the self-biased point. With the pair removed from a scratch copy the old chain did square, so the failure is the drive into the pair as much as the small-signal gain. Low-threshold stages at today's 60 uA (1/2 um) still did not flip the pair at ss_cold (16 uA, gains 2.29 and 1.53). The stages are now low-threshold units of 1.2/0.15 um NMOS and 5.4/0.35 um PMOS (the lvt PMOS's shortest length), one unit in the inverter and two in the squarer, repeated rather than widened so both trip points fall in one model bin (different widths put them 100 mV apart at tt). Wp of 2 to 3 times Wn gave 8 to 31 % of differential h2 at the squares through the slow PMOS, and 4.5 times gives an even duty cycle. Gains at 1.2 GHz are 2.15 and 4.47 at ss_cold and 2.03 and 3.01 at ss_hot. ss_cold now holds 0.398, 0.398 and 0.395 V at -6, 0 and +6 dBm, and ss_lv_cold_plow 0.423 V (gate_shape). The cost is current: at tt with the LO running the splitter draws 1.599 mA against 1.542 mA, and with the LO idle the two stages draw 0.36 mA at tt against 0.13 mA. The self-bias loop's margin stays 63.9 to 85.2 degrees (losplit_loop, five corners and the crossing).

**+6 dBm of LO overstresses the input inverter (scratch copy of gate_shape, ff_cold).** The AC-coupled input has no termination or clamp, so +6 dBm from 50 ohm (1.26 V peak open circuit) reaches the inverter's gate sb almost whole. With the copy saving sb, it swung from -0.16 to 2.19 V at +6 dBm, beyond the 1.98 V supply maximum, against 0.42 to 1.59 V at 0 dBm. The circuit was not changed. The datasheet gives 0 dBm as the LO level and puts +6 dBm outside the operating conditions.

**With the LO idle the swing loop railed, and every LO start slewed (V3).** The integrator saw pk about V_ofs under rs while the LO was idle, so trim rose to the top and the drivers sat at their ceiling: the splitter drew 1.80 mA at tt with the LO idle, and each start took 493 to 1110 ns (splitter_startup). The mixer's window check, with trim's drift added, refused tt on that loop at 600 ns (trim moved 7.95 mV between the halves while the IF moved 0.021 dB and the supply 0.81 %), and the model bench refused tt at 400 ns (trim 34.8 mV, supply 4.3 %), which confirms the cause of model_agree's 1.20 dB. A comparator now parks trim on a quarter copy of the actuator while pk stays under a follower three quarters of V_ofs under rs, and cuts the OTA's tail. At half of V_ofs the loop chattered between park and run at ss_hot, and a standard-threshold pass gate could not hold trim at ss_cold, so the threshold and the low-threshold pass gate are as built. With the LO idle the splitter now draws 1.39, 0.67, 0.97, 1.79 and 2.42 mA at tt, ss_cold, ss_hot, ff_cold and ff_hot against 1.80, 1.14, 1.20, 2.59 and 2.75 mA railed, and swing_startup is 640, 375 and 626 ns at tt, ff_cold and ff_hot (splitter_startup in the sign-off run). At ss_cold and ss_hot it gives no figure, because the loop creeps toward its ceiling there (below).

**The ceiling followed (vdd - V_GS)/R and was lowest at ss_hot (V5).** It now mirrors a constant-gm reference (29 uA at tt, 17.5 uA at ss_cold, 23 uA at ss_hot, 28 uA at ff_cold, 45 uA at ff_hot), with trim on an 8/0.5 um device. The drivers themselves then set the limit at ss_hot: with a fixed ideal current in place of the trim device the gate swing there was 0.295, 0.319, 0.324 and 0.314 V at 50, 70, 90 and 110 uA, so past about 90 uA more current lowers the swing and raises h2. The estimated wire loads, raised to the last extraction, took about 0.02 V more off it. Four ceilings were run (gate_shape and mixer at ss_hot and ss_cold, schematic splitter, extracted core):

| Ceiling | ss_hot swing at -6/0 dBm (V) | ss_hot rf to if_out (dB) | ss_hot h2 (%) | ss_cold swing at -6/0 dBm (V) | Mixer settled at ss_hot and ss_cold |
|---|---|---|---|---|---|
| 5 times the reference (123 uA at ss_hot) | 0.271 / 0.290 | 5.28 | 8.75 | 0.365 / 0.389 | no, 600 ns |
| 4 times (100 uA) | 0.284 / 0.305 | 6.21 | 5.74 | 0.356 / 0.381 | no, 600 ns |
| 3.5 times (87 uA) | 0.284 / 0.306 | 6.51 | 4.49 | 0.347 / 0.372 | no at 600 ns, yes at 850 ns |
| 3 times (74 uA) | 0.279 / 0.302 | 6.65 | 3.52 | 0.331 / 0.355 | no at 600 ns, yes at 850 ns |

At 5 times the loop pushed ss_hot past the drivers' peak and the gain there fell 1.2 dB. The ceiling is 3.5 times, the least that keeps ss_cold near the window at -6 dBm. It costs ss_cold its regulation: the loop sits at the ceiling there, and splitter_startup, which met its row at ss_cold before this work (668 ns), gives no figure there now (open in signoff/pending). No ceiling brings ss_hot into the window: the drivers need more gain at slow and hot (open, signoff/pending).

**At the slow corners the loop creeps toward its ceiling.** There the swing stays a little under the target, so the integrator moves trim at about 0.3 V/us and the drivers' current approaches the ceiling with a time constant near 0.5 us. The mixer refused ss_hot and ss_cold at 600 ns (IF 0.057 to 0.11 dB between the halves) and settles at 850 ns, which the mixer and the model bench now wait. Once the current is at the ceiling trim itself keeps rising through the cap device's output conductance while the drivers' bias vbp holds within a few mV, so the window check reads the actuator at vbp rather than at trim. A mixer run at 850 ns took 310 to 340 s with eight runs sharing the eight cores.

**The drivers ran out at ss_hot because the ladder gave them too little.** With a fixed ideal current in place of the trim device (scratch copies of gate_shape's netlist at 0 dBm, extracted core, fixed code), the square at sqa carried a 0.87 V fundamental at ss_hot and la3 only 0.115 V, a loss of 17.6 dB in the ladder, against 0.29 V at la3 at ff_cold. The loop absorbs that 7.6 dB spread with the drivers' current, so ss_hot sat at the drivers' peak and ff_cold ran them nearly off. lo_p also rested 0.1 to 0.2 V over vdd/2 at ss_hot, because the common-mode OTA's loop gain (about 1) left much of the NMOS's V_GS error, and the PMOS then ran out of headroom at the top of the swing. The ladder's 0.35 um poly resistors turned out to be 1.51, 2.0 and 1.51 kohm (about 0.96 kohm sits in the two ends of a 0.35 um resistor), not the 1, 2 and 1 kohm their comments gave. Runs at ss_hot, 90 uA of trim current unless named:

| Change (scratch) | Gate swing at ss_hot (V) | h3 at ff_cold near its working current (%) |
|---|---|---|
| As before | 0.306 | 2.08 |
| Driver NMOS 9 um | 0.329 | 2.95 |
| Driver NMOS 12 um | 0.338 | 3.35 to 3.47 (ladder also lower) |
| Ladder about 15 % lower, NMOS 12 um | 0.398 | 3.5 to 4.0 |
| Common-mode OTA 5.7 kohm and 30 uA, ladder about 20 % lower | 0.387 | 2.4 to 2.9 |
| Ideal supply of 1.0 to 1.5 V on the square drivers, drivers at 25 to 40 uA | 0.34 to 0.38 (tt, ff_cold) | h2 at ff_cold 8 to 8.8 % |
| A third low-threshold stage before the split (-6 dBm) | 0.369 against 0.357 | |

A wider NMOS driver helps ss_hot but pushes ff_cold, where the loop holds the drivers at a few uA, toward class B, and its h3 follows. A supply trim on the square drivers (the loop's actuator moved ahead of the ladder) did not lower h2 at ff_cold and the squares collapse under about 1.3 V, so it was not pursued. A third input stage did not help the -6 dBm level. What went in: ladder resistors of 0.69 um poly at 1.24, 1.48 and 1.24 kohm, coupling MIMs of 200 fF, the common-mode OTA at 5.7 kohm of degeneration with a 30 uA tail (loop gain 1.9 to 2.8, 83 to 111 degrees in an ac run with the LO idle), the ceiling at four times the reference and the target 6 % lower (R_ofs 2.64 kohm). In gate_shape on the schematic splitter ss_hot then holds 0.364, 0.394 and 0.392 V at -6, 0 and +6 dBm with 33 % of the actuator's range left, ss_cold 0.365 V at -6 dBm, and gate_h3 is 3.40 % at ff_cold, where the drivers run at 2 uA of trim current. The supply at tt fell from 2.60 to 2.42 mA, because tt now needs 14 uA of trim current against 36 uA.

**The stronger drive made the loop's gain spread wider over the corners.** With C_int at 0.55 pF and the integrator biased from the 60 kohm loop reference, swing_loop gave 74.9 degrees at 1.85 MHz at tt and 48.0 degrees at 4.0 MHz at ff_cold, and at ss_hot the loop gain was 0.62 at 0.5 MHz, under the bench's tones. At ss_hot the drivers sit near their peak, where more current adds little swing, and at ff_cold near class B, where it adds much. The integrator's tail now mirrors the constant-gm reference (a twentieth), whose current is nearly flat over the corners while the old bias was twice as large at ff_cold as at ss_hot, and C_int is 0.65 pF. The swing_loop bench probes 0.25 to 8 MHz on a 4 us window and waits 1.4 us for the loop, because the slow corners start from a park point far from their working current (the bench refused ss_cold and ss_hot on trim's drift at 800 ns).

**A common-mode load on lo_p and lo_n lowered gate_h2 but broke the supply (V1).** The in-phase 2.4 GHz current at lo_p comes mostly from the push-pull drivers, not from the switch gates. Each driver runs class AB, so it rectifies the LO: at tt the NMOS and PMOS drivers put out 21 and 32 uA at 2.4 GHz against 6.2 uA into mixer_core's lo_p, and at ff_cold 78 and 67 uA against 18.6 uA, where the drivers' DC current (0.177 mA) is under their fundamental (0.244 mA). So the ideal common-mode load of the design review still left about 3 %, and the attempts below are listed under gate_h2 in the design review table. Figures are h2_pct over h2_common_pct (%) from gate_shape, unless a scratch copy of its deck at 0 dBm is named.

| Attempt | tt | ss_cold | ss_hot | ff_cold | ff_hot | Splitter at tt (mA) |
|---|---|---|---|---|---|---|
| Before (gate_shape, design before this work) | 4.85 / 4.36 | 8.59 / 5.31 | 4.17 / 3.73 | 8.87 / 8.56 | 5.22 / 4.62 | 1.54 |
| 1: NMOS load 12/0.15 on each output, gates on one node fed by 20 fF MIMs (gate_shape) | 3.64 / 3.11 | 8.49 / 2.83 | 3.35 / 2.15 | 3.98 / 3.88 | 2.90 / 2.40 | 2.39 |
| 2: complementary pairs with tails (scratch, tt and ff_cold) | 4.68 / 4.56 to 7.82 / 7.54 | | | 4.47 / 4.17 to 5.82 / 5.69 | | 1.50 to 2.18 |
| 3: NMOS and PMOS drivers' 2.4 GHz currents put in phase (PMOS 32/0.25, NMOS 9/0.3, scratch) | 3.67 / 3.03 | 9.49 / 3.23 | 3.38 / 2.22 | 4.81 / 4.61 | 3.45 / 2.89 | 1.89 |

Attempt 1 sinks 0.18 mA a side at tt, and the load's MIMs, drain capacitance and drain-dependent current cost the outputs differential current, so the swing loop doubled the PMOS drivers' current. The splitter then drew 0.3 to 0.85 mA more and the slow corners lost swing (0.24 V at ss_hot). Narrower and wider loads (8 and 24 um) gave 3.4 to 3.5 % at tt for 2.27 to 2.47 mA. The tails of attempt 2 have no headroom at 1.62 V (the NMOS tail sat in triode at 0.19 V), and their nodes carried 19 to 22 mV of 2.4 GHz into the outputs. Attempt 3 costs the least current, but the balance between NMOS and PMOS moves with the corner. None went in. What is left is a driver whose output currents sum to a constant with small, held tail nodes together with a common-mode load, which these runs put well over the 0.25 mA the supply budget leaves.

**A lower common mode moves 2 LO toward the switches' floor.** With attempt 1 in the mixer (tt and ff_hot, read from the bench's waveform without its settling check, because trim still drifted 7 to 15 mV between the halves on the loop of that time) 2 LO at the rf pin was -55.06 dBm against -55.07 dBm at tt and -53.49 against -55.48 dBm at ff_hot, while the LO fundamental fell by about 6 dB (the phase error between the gates went from 3 to about 1 degree). The drivers' common mode partly cancels the switches' own charge today, so lowering gate_h2 alone does not help lo2_leak.

## Gain spread attempts

Each attempt gives the whole-circuit gain at the five corners from `signoff sim signoff/prasubharmonic.toml mixer --corner X --samples 0` (schematic), and cg_spread_db is the highest minus the lowest. The first cut spread 5.39 dB (4.72 dB at ss_hot to 10.10 dB at ff_cold, sign-off run in the README).

| Attempt | tt | ss_cold | ss_hot | ff_cold | ff_hot | cg_spread_db |
|---|---|---|---|---|---|---|
| 1: swing loop on the tail alone | 7.60 | 7.98 | 6.17 | 7.09 | 7.24 | 1.81 |
| 2: the same with the tail capped | 8.11 | 8.20 | 5.47 | 6.97 | 7.32 | 2.72 |
| 3: driver header, lower target, extracted core | 6.27 | 4.96 | 5.21 | 6.97 | 6.07 | 2.01 |
| 4: swing window, 12 fingers, R_t 2 kohm, push-pull drivers (extracted core, schematic splitter, sign-off run) | 8.43 | 8.54 | 6.83 | 7.72 | 7.84 | 1.71 |

**Attempt 1, swing loop on the tail.** The linear pair's tail is set by the loop (detector, follower reference, OTA integrator, see the gain spread record), R_L went from 2.5 to 1.5 kohm for headroom, the ladder's third section from 8 kohm and 10 fF to 4 kohm and 20 fF, and R_sh in mixer_core from 300 to 100 ohm. The spread closed to 1.81 dB, but the loop holds a small swing at the fast corners by starving a clipping pair, and gate_h3 went to 11.4 % at ff_cold and 4.76 % at ff_hot (gate_shape, five corners). The loop also latched in triode at two crossings (above). Not kept.

**Attempt 2, tail capped.** A mirror of a supply-over-R reference (nine times 0.13 mA at tt) under the loop's tail device caps the current. The latch is gone at the crossings (0.36 V at ss_hv_cold_phigh, 0.35 V at ff_hv_cold_phigh, gate_shape), and the spread is 2.72 dB, inside 3 dB. The cap costs ss_hot 0.7 dB, where the loop already sits at the top of its range. gate_h3 is 3.6 % at ff_hot but still 10.9 % at ff_cold, and h2 stays at 5 to 8 %. Not kept, because gate_h3 was met in the first cut.

**Attempt 3, driver header.** A PMOS header now feeds the square drivers (vdd_lo), and its gate follows trim through a degenerated NMOS that tracks the tail device, so where the loop would starve the pair's tail (within about 0.5 V of its threshold) it takes the drivers' supply down instead and the pair stays linear. The reference follower went from three to two times the detector pair's width, which lowers the target from 0.35 to about 0.265 V at 300 K, and the tail cap from nine to twelve times the reference. First on the schematic core (gate_shape, five corners, with the real IF path) the spread was 2.25 dB and gate_h3 at most 3.65 %. The row above is the mixer bench on the extracted mixer_core with the splitter's schematic (`signoff sim signoff/prasubharmonic.toml mixer ... --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --out build/att3`): 2.01 dB, with gate_h3 at most 3.35 % (ff_cold) and 2.40 mA at tt. What it leaves open is listed under the swing loop below.

**Attempt 4, the flat of the conversion.** The model picked the point first (gain spread record, Operating point): a gate swing of 0.35 to 0.55 V, 12 fingers a switch, N_rep = 13 and R_t = 2 kohm. mixer_core was redrawn with 12 fingers and C_lo of 400 fF, and the splitter's resistor-loaded pair gave way to split-gate push-pull drivers with a common-mode loop and a swing loop on their PMOS mirror. In `signoff run signoff/prasubharmonic.toml` (extracted core, schematic splitter with estimated wire loads, mixer settled 600 ns after the LO starts) the gain spread is 1.71 dB, met, and the supply at tt 2.46 mA. What it leaves open is in signoff/pending: gate_h2 (4.2 to 8.9 %), the swing loop's margin and start-up, the -6 dBm LO at ss_cold, model_agree at ff_hot, unsettled mismatch samples and 2 LO at the rf pin at tt.

**The resistor-loaded pair runs out of headroom at 1.62 V (W1).** With an ideal 0.9 mA tail and R_L of 1.5 kohm it gives at most 0.45 V at lo_p at ss_cold and 0.42 V at ss_hot while h3 at lo_p stays under 2 % (scratch runs with an ideal differential input into the 12-finger core). A split-gate push-pull (NMOS 6/0.3 um, PMOS 32/0.3 um, 200 uA a phase) reaches about 0.70 and 0.65 V there for a near-fixed 0.37 to 0.42 mA. It became the driver.

**Short driver NMOS doubled the second harmonic.** At 0.15 um the NMOS gave 8.0 % of h2 at the gates against 4.1 % at 0.3 um (ss_hot). The NMOS output conductance is the main source, so the NMOS is 0.3 um long.

**The self-biased drivers sat off centre.** lo_p rested at 0.97 V at ss_cold and 0.79 V at ff_cold, so the swing clipped on one side (10.9 % of h2). A common-mode OTA now shifts the NMOS gates' self-bias to hold the output near vdd/2. Its first version saturated (3.75 uA tail); it now has 15 uA and 20 kohm of degeneration.

**gate_h2 is still 4 to 9 %.** The drivers add 4 to 10 % of in-phase second harmonic themselves against 0.3 to 1.5 % from the ladder. From an ideal source the gates carry 0.68 %, behind 300 ohm 1.46 % and behind 1 kohm 3.55 % (mixer_core schematic at tt), so a driver's common-mode output impedance at 2.4 GHz must stay near 300 ohm. An inverter driver with capacitive feedback (C_in over C_f) was studied in scratch runs and gave 3.2 to 6.9 %, with the gain only 40 to 50 % of the capacitor ratio because the inverter's own gain at 1.2 GHz is 4.5 to 6. At ss_cold the squares also carry 22 % of differential second harmonic from the squarer's duty-cycle error. Not fixed; listed in signoff/pending.

**The swing loop rang at ff_cold with C_int of 0.1 pF** (trim 0.745, 0.786, 0.647 V at 300, 400 and 440 ns). C_int is 0.3 pF, which slows the start from an idle LO: 1110 ns at ss_hot in the sign-off run.

**The benches read the old loop's transient (U2).** With the window checked, the mixer bench refused tt at 320 and 500 ns of settling (the IF moved 0.083 and 0.105 dB between the halves) and settled from 600 ns, where the old design gave 5.95 dB at tt instead of the 7.25 dB of the last sign-off. gate_shape had read 200 ns after its operating point, when the swing at tt was 0.227 V; settled it was 0.163 V. Each 100 ns of settling costs about 42 s of a mixer run, so the mixer settles 600 ns and gate_shape 1.5 us. Three of eight mismatch samples at tt still refuse at 600 ns with the new loop.

**The swing loop's own rows after attempt 3 (same run).** The loop holds the swing 5 to 22 % under its target at the corners it reaches (ss_hot stays railed at -38 %), so gate_swing is not met. The loop's phase margin is 28.8 degrees at tt with a crossover near 14 MHz (swing_loop, smooth phase from -98 degrees at 2 MHz to -157 degrees at 16 MHz), 75 degrees at ff_hot, and at ss_cold the six probe tones gave scattered magnitudes and phases, so its 24.5 degrees is not a reading to trust. The start-up with the LO running (splitter_startup) is 470 ns at tt, 985 ns at ss_hot and 1176 ns at ss_cold, over the 1000 ns of the project row. Two quick changes were tried and not kept: C_int of 0.3 pF (crossover lower, but the loop then took 1155 ns to start at tt and over 1.5 us at ss_cold, so the loop-gain bench measured before it had settled), and 130 kohm of source degeneration in the OTA with twice its tail current (start-up over 1.4 us at tt and ss_cold, loop gain bench unsettled). Both rows stay open in signoff/pending.

**The drawn splitter took the supply over 2.8 mA (tt).** With the splitter drawn, the whole circuit drew 2.99 mA at tt (mixer bench, extracted cells): 0.22 mA goes into the wiring of the six rail-to-rail nodes, and the loop raised the tail to make up swing lost to wiring on lo_p and the ladder. The loop's target came down, the tail cap went back to nine times its reference, and the cap's reference went from 8 to 18 kohm with the mirror ratio doubled (the reference itself drew 0.13 mA). With the loop back in regulation at tt the whole circuit draws 2.64 mA there (mixer bench, extracted cells).

**One of eight mismatch samples started with no swing (tt, sample 7).** With the reference follower 1.5 times the detector pair's width, the OTA's inputs sit only nVt ln 1.5 (14 mV) apart when there is no swing. In sample 7 of the lo_leak run the followers' and the OTA's mismatch cancelled that, so the integrator rested low with the tail and the drivers' header off: the mixer gave -47.7 dB and drew 1.49 mA (`signoff run signoff/prasubharmonic.toml`, extracted cells). The reference went back to twice the width (23 mV), and larger detector taps (20 fF over 20 fF, near half of lo_p's swing at the followers) keep the target near 0.2 V at the gates. A first try took the taps the wrong way (10 fF over 33 fF), which raised the target, railed the loop at tt and drew 2.80 mA there.

## 2 LO at the rf pin

The 2.4 GHz bin at the rf pin holds the switches' own channel charge, the drivers' common mode through both gate overlaps, and, while the RF runs, a product of the RF with the IF (RF - IF is exactly 2 LO). The mixer bench now stops the RF after the IF window and reads 2 LO 40 ns later over a 40 ns window with the RF idle, with the same settling check. At tt on the design before this work it read -55.45 dBm with the RF idle against -54.75 dBm with it, in the same run (`signoff sim signoff/prasubharmonic.toml mixer --corner tt --samples 0`).

**The switches' own charge sits at the limit (floor, ideal drive).** `make lo2-floor` drives lo_p and lo_n with an ideal antiphase sine about mid-rail into the extracted 12-finger core, calibrated by the search's rule, with the RF idle. This is not a circuit of the IP; it shows what is left with nothing from the splitter.

| Gate swing (V, tt) | tt (dBm) | ss_cold (dBm) | ff_hot (dBm) |
|---|---|---|---|
| 0.35 | -55.4 | -54.3 | -56.9 |
| 0.40 | -53.7 | -52.8 | -55.0 |
| 0.45 | -52.6 | -51.8 | -53.7 |
| 0.50 | -51.4 | -50.7 | -52.4 |

The floor rises about 2.5 dB for each 0.05 V of swing. Even at the bottom of the window ss_cold stays 0.7 dB over the limit with 12 fingers, so no swing in the window meets -55 dBm by itself, and the drivers' common mode decides the sign of the margin at each corner. The model gives 0.91 dB of gain spread at 0.40 V and 1.02 dB at 0.35 V with 12 fingers (model records, whole-path gain against swing), so a lower swing costs the spread little. With 8 fingers the design review measured -54.8, -54.0 and -56.0 dBm at tt, ss_cold and ff_hot at 0.45 V (schematic core), and the model gives 0.98 dB of spread at 0.45 V and 1.83 dB over the window. Eight fingers with a swing near 0.35 V is the combination that the floor table points to, about 2 dB under the 0.45 V figures by the slope above. It needs mixer_core redrawn, the replica and R_t re-picked, and the spread checked again, which was not done in this work.

## Mixer core

**Pumped switch resistance near 80 ohm, not 50 ohm.** Within the splitter's current the gate swing is 0.24 to 0.43 V, which gives 1/g0 of 75 to 83 ohm. R_lp was raised to 1.2 kohm to keep it ten times 1/g0.

**C_blk had to grow to 10.5 pF.** The drain node is lowest at ff_cold (about 42 ohm at 2.425 GHz), and C_blk must stay under 0.18 of it.

## IF amplifier

**Self-biased inverter stages starve at ss_cold.** 1.62 V barely covers Vthn + |Vthp|, so the current fell 17 times and gm 6 times from tt. Replaced by resistor-loaded common-source stages, see Changes from the plan (IF amplifier).

**Long PMOS have a threshold of 0.88 to 1.1 V.** pfet_01v8 at L of 0.25 um or more leaves no headroom at 1.62 V, so the PMOS stages use L = 0.15 to 0.18 um (0.18 um lifts gm/gds from 8 to 21).

**14 degrees of phase margin in the first three-stage cut.** Crossover was at 720 MHz. Fixed with a dominant pole C_o at the output, a small strong-inversion output device and C_f across R_f.

**A pole near 350 MHz on the first drain (ss_cold, 46 degrees).** M2 at 60/1 um loaded it. Changed to 40/0.5 um.

**A lead zero in series with C_o pushed crossover to 600 to 900 MHz.** The loop gain flattened near 0 dB. The resistor was dropped.

**Noise at 3.01 nV/rtHz after R_lp doubled (tt).** The source rose from 0.76 to about 1.3 kohm, and R_f's current noise scales with the source resistance over the gain. R_f was raised to 12.7 kohm and the first device widened, which gives 2.27 nV/rtHz at tt and 2.77 at ss_hot.

### Back to complementary stages (design review T5, T7)

Each attempt below changed the amplifier towards the specification's inverter-based topology. Runs named "scratch" used a stand-alone deck with a fixed 1.3 kohm source resistor in place of the pumped mixer source (build/ only, never committed), the others are `signoff sim` of the project's benches.

**Attempt 1: a latched second operating point (scratch, tt).** The first try put a local feedback resistor from the second stage's output back to its input to set that stage's gain. With M1n lengthened to 0.5 um the operating point came out latched (d1 at 17 mV, out at 1.17 V): once M2n is off, the resistor carries d1 straight to d2 without inversion, and the loop turns positive. The resistor was dropped. The second stage now drives a PMOS diode that the output stage mirrors, so no passive path bypasses an inversion.

**Attempt 2: low-threshold PMOS too weak for the noise (ifamp_noise, ss_hot).** The first complete cell used pfet_01v8_lvt 120/0.35 um for M1p and nfet_01v8_lvt 80/0.15 um for M1n. It gave 2.97 nV/rtHz at ss_hot (source 1390 ohm, 0.59 mA), against 3. At L = 0.35 um the lvt PMOS only reaches gm/ID 5.5 at 0.3 mA, so M1n carried most of the gm and its channel noise dominated. Because M1p's gate is split off and biased from its own mirror, its threshold no longer enters the headroom, so M1p became a standard pfet_01v8 240/0.18 um (gm/ID 14 at 0.3 mA), see the device sweep in the IF amplifier noise sweep note.

**Attempt 3: phase margin under 55 degrees with a plain output pole (scratch).** With C_o alone (5.1 pF, no C_f) the margin was 51.9 degrees at ss_hv_cold_phigh and 52.7 degrees at ss_lv_hot_plow, where slow devices leave the input and first-stage poles lowest. A small C_f (0.15 pF) across R_f now adds a lead near 100 MHz. It is not matched to the input capacitance: in scratch the margin stayed above 75 degrees at the six corners and crossings run, so C_o could shrink to 0.5 pF and the loop gain at 25 MHz rise to 8 to 18 dB.

**Attempt 4: the split gate settled too slowly (startup, tt).** With C_1p at 3.3 pF and R_1p at 150 kohm, g1p settled with a time constant near 0.85 us and still moved 11.6 mV in the last 500 ns at tt, so the bench gave no figure. R_1p is now 100 kohm and C_1p 1.8 pF, which gives at most 646 ns over the corners and 874 ns at ff_hv_cold_phigh. Larger C_1p with smaller R_1p, or the reverse, moved the noise at ss_hot by at most 0.1 nV/rtHz for the same or a slower start-up. R_1p's noise then rises to about 0.9 nV/rtHz at ss_hot (10 % of the amplifier's own noise power), because a bias resistor on the split gate trades noise against start-up time.

**Attempt 5: second stage too weak at fast, hot, 1.62 V (scratch, ff_lv_hot_plow).** With M2n at 4 um and 30 uA the second stage gave 16 % of the noise and the loop gain at 25 MHz fell to 5 dB. M2n and M2p were doubled (mirror ratio into M3p 2 instead of 4).

**More current buys little noise (ifamp_noise, tt and ss_hot).** Raising the reference by 18 % took the amplifier from 0.77 to 0.87 mA at tt and the noise at ss_hot only from 2.91 to 2.84 nV/rtHz, since R_f (39 % of the amplifier's own noise power there) and R_1p (11 %) do not scale with current. The reference stayed at 85 um of res_high_po.

## Calibrator

**A kit PMOS bin fails its parameter check.** A pfet_01v8 of w = 4 um, l = 2 um lands in a bin with negative vsat. Every DAC bit is built from repeated 2/2 um unit devices.

**Clocked tail pulled the StrongARM's internal nodes to -0.6 V.** The large input pair's channel charge left through p and q, and the latch never decided. The tail is now always on.

**No regeneration with long latch PMOS.** p and q only reach the tail voltage (about 1.3 V). Short latch PMOS fixed it.

**No decision within the 25 ns strobe at ss_cold.** A 2/2 um tail was too weak. Widened to 6/2 um, which decides in about 22 ns.

**Reset released on a clock edge.** A release at exactly 1.5 us raced the clock and one run counted 49 cycles. The benches release reset at 1.52 us, between edges.

**An inverted DAC bit passed the first calib bench.** The bench-side copy of gate_bias used for the DC sweep carries the same fault, so its crossing agreed with the faulty search (code 31, crossing 31, cal_cycles 50). The bench now also requires vbias to rise at every code step of the sweep, which catches it.

## Tables

**Stand-alone decks disagreed with sign-off.** The first model lines in `python/prasubharmonic/kit.py` left out the kit's corner and rescap files and the `ngbehavior=hsa` setting, which moved the calibrated code by 5 and the DAC step by 20 %. The lines and a `.spiceinit` now match what sign-off simulates, and the tables were rebuilt.

## Layout

Numbers in this section come from `signoff run signoff/mixer_core.toml` (DRC in Magic and KLayout, LVS in netgen, capacitance extraction) and from `signoff sim signoff/mixer_core.toml core_leak` on the extracted core, at the corner named.

**MIM spacing (DRC).** The first placement kept 1.0 um between C_lo's bottom plate and the g drop on met3, 1.3 um between C_sh's top plate and C_lo's bottom plate, and 1.0 um between the bottom plates of C_lp and C. Magic reported 47 markers of capm.11 (top plate to unrelated met3 under 1.34 um), and KLayout capm.2b (bottom plates under 1.2 um apart, 1 marker) and capm.2b_a (bottom plate to met3 under 1.2 um, 2 markers). Every MIM now keeps 1.6 um of clearance around its bottom plate (MIM_CLEAR in the layout script), and both decks are clean.

**A generated res_high_po_5p73 of l = 0.5 um fails Magic's P+poly.1a (DRC).** The generator's own cell, read back from its GDS and checked alone, leaves a 0.01 um sliver of resistor poly that Magic reads as a resistor narrower than 0.35 um. Lengths of 0.52 and 0.55 um are clean. R is drawn at l = 0.55 um (about 103 ohm instead of 100 ohm), and the schematic follows.

**Two resistors could not be drawn at their schematic lengths.** R_sh (w = 1.41 um, l = 0.14 um) and R (l = 0.48 um) are shorter than the generator's 0.5 um minimum. R_sh was then drawn 2.85 um by 1.49 um, 305 ohm at tt in an ngspice operating point against 308 ohm for the old size. That was the first cut's R_sh of about 300 ohm; the swing loop's first attempt brought it down to 110 ohm (w = 5.73 um, l = 0.55 um, the shortest that passes P+poly.1a), which is its value today.

**Magic could not rewrite the generated devices.** Generating into a folder that still held the previous run's cells made Magic report "I/O error in writing file switch.gds" for every device but one, and gdstk then failed on the empty files. The script now empties the folder before it runs the generators.

**Label beside its metal (LVS).** In a first version of the layout fault the lo_p label sat 2 um outside the met2 feed it was meant to name. netgen then found lo_p without its res_high_po end and one extra net (the resistor's head). A port label must lie on its own metal, in the top cell.

**Gate-to-gate coupling (extraction).** With the two gate tracks 0.4 um apart the extraction gave 6.4 fF from g1 to g2, which loads each gate by about twice that in antiphase. A 1.0 um gap brings it to 4.9 fF. The mirrored gate networks extract to within 1 % of each other (g1 to d 2.57 fF, g2 to d 2.56 fF, each gate to vss 13.5 fF), and C_blk's straps add 0.48 pF from d to rf in parallel with C_blk.

The lo_splitter notes below come from `signoff run signoff/lo_splitter.toml`, `signoff extract signoff/lo_splitter.toml lo_splitter` and `signoff sim signoff/prasubharmonic.toml gate_shape --corner tt` on the extracted core and splitter.

**Via cuts off the grid, pads too close and a short track (DRC).** The first lo_splitter layout gave KLayout via2.1a_b (8 markers, via2 cuts 0.205 um long where a cut was centred off the 5 nm grid), m2.2 (3) and Magic met2.2 (8) where two vss pins 0.4 um apart each had their own met2 pad, via2.2 (1) for the same pair, and met3.6 (KLayout 1, Magic 3) for the lo track, whose one pin left a 0.4 um square. Cuts are now centred on a grid point, pins of one net closer than 0.8 um share one pad and one cut, and every track is at least 0.8 um long.

**Undriven tail bias in the schematic (LVS).** The splitter schematic drawn first had no source for bq, the gate of the tail and limit transistors, so netgen reported "unmatched nets of the schematic: bq (2 nfet_01v8 gate)" against the drawn tail reference. The schematic now has the tail reference (xmtref, xrtref).

**A transistor under a MIM (placement).** With the bottom row's centre group shifted by 10.7 um to clear pins in the channel, the phase groups still started from the unshifted half width, and the a side's output transistor sat under the common-mode MIM. Neither DRC deck nor LVS complains about a transistor under a MIM's plates, so the placement was only found by listing the cell origins. The phase groups now start from the centre group's real extent.

**Antiphase nodes on neighbouring tracks (extraction).** In the first floorplan a and b ran on adjacent channel tracks for about 60 um, with 6.26 fF between them, and the six rail-to-rail nodes (x0, x1, a, b, sqa, sqb) carried 116 fF of wiring. With vcm between a and b the coupling fell to 0.52 fF and the sum to 96 fF. Likewise ta beside pk gave 11.4 fF and trim beside tail 6.2 fF, so the loop's slow nodes now have quiet bias tracks on both sides.

**Drawn ladder and pair input cut the gate swing by half (extraction, tt).** With the extracted splitter gate_shape gave a gate amplitude of 0.113 V against 0.258 V with the schematic splitter, and splitter_startup showed trim settling at 1.58 V, the top of its range, against 1.05 V on the schematic. The last ladder node la3 (4 kohm, 20 fF) drives the pair's gate through the 150 fF coupling MIM, so the wiring on ga and on the trim MIM's far node ta is reflected onto the ladder. In scratch runs that dropped the extracted wire capacitance of single nets, removing it from ga, ta and the ladder nodes together brought the amplitude back to 0.235 V. Drawing the ladder and its coupling MIM as one block with their own short wires cut la1, la2 and la3 from 7.9, 6.4 and 15.9 fF to 5.0, 3.6 and 13.5 fF (7.1 fF of la3's is to ga, beside the coupling MIM). Placing the pair and the trim MIMs under the ladders with the trim switch on the axis cut ta from 41 to 29 fF. The amplitude is now 0.138 V. Most of what is left on la1 and la2 (4.8 and 3.6 fF) lies between each ladder MIM's own plates outside the capacitor layer, which the short wires cannot remove (C1's 4.85 um MIM extracted alone gives 2.47 fF between its plates and 0.47 fF from its top plate to the substrate, on top of its model). This is not closed in the layout alone. The ladder values or the loop's range have to take about 30 fF on ga and 13 fF on la3.

The notes below come from the redraw of lo_splitter for its final schematic (driver header, one tail device under its cap, no trim MIMs). Capacitances are net totals, coupling included, from `signoff extract signoff/lo_splitter.toml lo_splitter`. The first drawing's figures come from the same command on its own commit and schematic.

**Ladder, coupling MIM and pair transistor side by side (extraction).** The whole fast path now sits in the top row. Each phase runs outward from the input stage through its path, driver, ladder block, pair transistor (xmda, xmdb) and gate bias resistor, so ga and gb join neighbouring devices on the channel's first track. The bottom row holds the loads and detector taps under each phase, and the tail, header and integrator in one run on the axis.

| Net | First drawing (fF) | Redraw (fF) |
|---|---|---|
| la1, la2, la3 | 4.98, 3.63, 13.52 | 4.98, 3.63, 13.40 |
| ga | 30.87 | 13.35 |
| x0, x1, a, b, sqa, sqb together | 105.6 | 102.9 |
| lo_p | 18.56 | 21.71 |
| vdd_lo | not drawn | 95.2 |
| trim | 36.25 | 23.74 |

Of ga's 13.35 fF, 7.12 fF lies to la3 beside the coupling MIM and adds to its 150 fF; to vss it has 5.5 fF against 9.9 fF before, and ta (7.5 fF) went with the trim MIMs. The ladder nodes did not move, because their capacitance is the MIMs' own plate fringe (note above). The six rail-to-rail nodes fell only 3 %. Their capacitance sits at the pins (each transistor's source and drain risers side by side, and the gate lane over the device's height), not in the tracks: widening the pitch of their tracks from 0.9 to 1.35 um took off 2.7 fF in all.

**The drawn splitter costs 0.6 mA at tt (mixer, tt).** The whole circuit drew 2.99 mA with the extracted splitter (cg_db 7.94 dB) and 2.40 mA with the schematic splitter (cg_db 6.27 dB), against the specification's 2.8 mA. In scratch copies of the gate_shape deck at tt, the splitter drew 2.14 mA extracted, 1.91 mA with the wiring of the six rail-to-rail nodes removed, and 1.76 mA with all of its wiring removed. So the rail-to-rail nodes take 0.22 mA (about 22 uA per 10 fF, as budgeted), and the rest of the wiring takes 0.15 mA, mostly through the loop raising the tail current for the swing lost on lo_p and the ladder. This is not closed.

**Risers of the two rows on one x (placement).** In the redraw's first placement, pins of the bottom row fell 0.1 um from pins of the top row, and the script's spacing check reported met2 clashes of vss against vdd (x = -59.9 and 22.7 um) and of vdd_lo against vdd and vss. The script now moves the bottom row's centre group and sides in 0.4 um steps until no riser clashes. Moving the common-mode divider and loop bias to the ends of the top row, to narrow the cell, left no clash-free step in the range searched, so they stay in the bottom row. The cell is 289 by 145 um (280 by 142 um before), because the header's 1 pF MIM and 55 kohm resistor came in.

**pk beside trim (extraction).** With pk and trim on neighbouring tracks the integrator's input and output coupled by 10.8 fF, a Miller capacitor across an OTA with a gain of about 100. The bias bq between their tracks brought it to 5.6 fF, and the integrator beside the tail to 2.0 fF, with trim's total down from 38 to 24 fF. Start-up at ss_cold did not follow (trim settled at 1476 and 1470 ns in the two states, splitter_startup).

**The swing loop settles in over 1 us at ss_cold, schematic included (splitter_startup, ss_cold).** The final schematic gives 1176 ns at ss_cold, 470 ns at tt and 245 ns at ff_cold (scratch configuration with the splitter's layout left out). The 747 ns in the pending list came from an earlier loop. With the extracted splitter trim still rises at the end of the run (1.29 V at 2.2 us, 1.39 V at 2.59 us), so the bench prints no figure at ss_cold; tt gives 579 ns and ff_cold 259 ns. The integrator slews C_int with about 1 uA, so trim's 24 fF of wiring adds about a quarter to the slew time. This is not closed in the layout.

**The drawn splitter loses swing at the slow corners (gate_shape, five corners).** With the extracted splitter against the schematic one, both into the extracted core (`signoff sim signoff/prasubharmonic.toml gate_shape`, and the same with the splitter's layout left out):

| Corner | Swing against target, extracted (%) | Schematic (%) | h2, extracted (%) | h3, extracted (%) | rf to if_out, extracted (dB) | Schematic (dB) | Splitter current, extracted (mA) | Schematic (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | -7.1 | -14.2 | 4.2 | 1.32 | 7.95 | 6.90 | 2.14 | 1.56 |
| ss_cold | -33.1 | -14.2 | 9.0 | 1.00 | 5.48 | 6.89 | 1.56 | 1.31 |
| ss_hot | -57.7 | -38.0 | 3.9 | 0.79 | 1.96 | 5.19 | 1.52 | 1.35 |
| ff_cold | +7.5 | -22.3 | 3.7 | 1.96 | 8.13 | 6.94 | 2.39 | 1.98 |
| ff_hot | -7.4 | -4.7 | 3.6 | 1.17 | 7.77 | 5.91 | 2.68 | 1.76 |

At ss_hot the loop already sits at the top of its tail current on the schematic, so the wiring on lo_p and the ladder comes straight off the swing. At ss_cold the loop has not slewed to its target within the bench's 200 ns (start-up note above), and the slower trim node makes that worse. Across the five corners rf to if_out spreads 6.2 dB with the extracted splitter against 1.8 dB with the schematic one. This is not closed.

The notes below come from the redraw of lo_splitter for the push-pull schematic (layout/lo_splitter.py, which now reads every size from spice/lo_splitter.spice). The runs were `signoff run signoff/lo_splitter.toml` on a copy of the schematic with the wire-load estimates taken out, because LVS refuses ideal capacitors, and the mixer bench on a scratch copy of the whole-circuit configuration with both cells drawn (tt).

**A folded R_fb grew into the side groups (LVS).** Folding R_fb into eight bars widened the input stage until it overlapped the phases' groups, and the extraction merged x0 with a and b with vdd. The script now checks every row for overlap and clearance and raises rather than moves anything.

**Wiring on the fast nodes (extraction).** The six rail-to-rail nodes carried 135 fF in the first drawing, with 7.4 fF from a to b, and trim 82 fF. Turning each MIM so its bottom-plate pin faces the axis, keeping antiphase nodes off neighbouring tracks and moving the cross-coupled pair to the axis of the ladder row took the six nodes to 112 fF (42 fF of it to vss). pk and trim had 7.5 fF between their spines, a Miller capacitor across the integrator, and about none once kept apart. Moving R_dp and R_dn into the drivers' row took dp only from 11.6 to 9.6 fF and the cell over 20,000 um2, so it was reverted. The cell is 19,709 um2.

**The drawn wiring costs more than the estimates (splitter_startup and mixer, tt).** On the extraction the splitter draws 1.74 mA at tt against 1.54 mA on the schematic with its estimates and 1.20 mA bare. The six rail-to-rail nodes cost 0.25 mA, as budgeted, and the ladder, gate and output nodes another 0.25 mA, about twice their estimate. The whole circuit draws 2.63 mA and gives 8.43 dB. The detector taps dp and dn carry 11.6 fF each, much of it their MIMs' own fringe, so the taps divide less and the loop regulates a larger swing, and 2 LO at the rf pin reads -54.77 dBm at tt against -57.12 dBm with the schematic (-56.89 dBm with the dp and dn wiring taken out of the extraction). The taps must be resized for the drawing before the whole circuit takes it. gate_shape probes the drivers and the trim device by their schematic names and losplit_loop expects R_fb as one resistor, and neither holds for the extraction. For these reasons the sign-off still runs the splitter's schematic with its estimates (signoff/pending).

The notes below come from taking the drawing into the whole-circuit configuration in a scratch work tree: the schematic's wire-load estimates removed, lo_splitter listed as drawn in signoff/prasubharmonic.toml, and gate_shape, losplit_loop and swing_loop changed to read an extraction (sense copies of the drivers and the trim device at the extracted node voltages; R_fb found as the one poly resistor with an end on x0; the integrator's input found with its drain and source either way round). `signoff run signoff/lo_splitter.toml` passed DRC, LVS, extraction and splitter_startup with the changes below (559 ns at worst with the taps resized, 557 ns with the third squarer copy as well). None of this is in the project's schematic yet, because the slow corners below are not met.

**The drawn detector taps raised the regulated swing (gate_shape, tt).** dp and dn carry 11.1 fF each in the drawing: 7.3 fF to vss, 1.5 fF to lo_p, 0.8 fF to the PMOS driver's gate and about 2 fF to quiet nets. The tap then divides less, and the gate swing at tt came out at 0.479 V against 0.419 V on the schematic with its estimates, with 30 uA of trim current against 14. C_dp2 and C_dn2 of 12 fF (2.32 um MIMs, against 20 fF) give back the ratio the target was set for: 0.416 V at tt, 0.475 V at ff_cold, and 2 LO at the rf pin -56.91 dBm at tt with 8.18 dB and 2.49 mA (mixer, tt).

**The drawn a and b lose the square at ss_hot and -6 dBm (gate_shape, ss_hot).** With the taps resized, ss_hot gave 0.164, 0.331 and 0.342 V of gate swing at -6, 0 and +6 dBm. At -6 dBm the swing stayed under the park comparator's threshold, so trim sat at the park point (45 uA) and the loop never ran. With the park forced off in a copy of the deck, trim went to its ceiling (94 uA) and the gates reached only 0.25 V (half of peak to peak), against 0.39 V for the schematic with its estimates under the same forcing. Peak-to-peak amplitudes along the chain in those two copies: x1 1.17 against 1.15 V, a 1.35 against 1.63 V, b 0.99 against 1.18 V, sqa 1.20 against 1.42 V, sqb 0.76 against 1.30 V. The cause is the wiring on a and b, 22.4 and 25.7 fF against the 17 fF estimated: scaling their extracted capacitance to 17 fF in a copy gave a 1.61 V and 0.70 V of gate peak to peak. Tried in copies of the extracted netlist, same forcing, gate peak to peak: the inverter and pass gate 1.5 and 2 times wider, 0.46 and 0.38 V (x1 is loaded more); square drivers of 3/9 and 2/6 um, 0.61 and 0.57 V; a third copy of the squarer, 0.73 V. Moving the cross-coupled pair into the squarer row, beside the inverter and pass gate, made a and b longer (24.9 and 29.5 fF) and was reverted. Its first version failed LVS with two unnamed nets inside the square drivers: a and sqb, and b and sqa, shared tracks there, and the script's check of nets on one track passed it, most likely because that check reads the pins' span and not the spine a net joins (not checked further).

**With a third squarer copy the drivers run out at ss_hot (gate_shape, ss_hot).** The third copy went into the drawing (squarer row 8 um wider, the input MIM moved out). ss_hot then gave 0.296, 0.369 and 0.374 V at -6, 0 and +6 dBm with trim at 90 uA against its 95 uA ceiling (5 % headroom), tt 0.416 V and ff_cold 0.475 V with h2 8.76 % and h3 2.81 %, and ss_cold did not settle at +6 dBm within the bench's window (the gate swing moved 0.070 dB between its halves). Raising the ceiling in copies to 5 and 6 times the reference took the trim current to 109 and 128 uA and the swing at -6 dBm to 0.298 and 0.292 V, with h2 up to 6.1 and 8.4 %: the drivers sit at their peak at ss_hot, so more current does not buy swing. The drawn splitter needs more drive at the slow corners (the ladder and gate nodes carry about twice their estimate, above) before the whole circuit can take it. This is not closed.

**More squarer copies and wider drivers on the drawing (gate_shape, copies of the extracted netlist).** Starting from the drawing with three squarer copies, each variant edited the extraction of a gate_shape run at ss_hot (swing at -6, 0 and +6 dBm): drivers' NMOS 9 um, 0.312, 0.392 and 0.395 V; drivers' PMOS 32 um, 0.306, 0.377 and 0.383 V; both, 0.324, 0.404 and 0.406 V with 17 % headroom; the last ladder resistor at l = 1.0 um, 0.308, 0.384 and 0.388 V. A fourth squarer copy: with both wider drivers 0.362, 0.384 and 0.384 V (42 % headroom, h2 3.0 %), and with the drivers as drawn 0.341, 0.364 and 0.369 V (21 % headroom). At ff_cold the wider drivers gave h2 10.4 % and h3 3.50 %, and the fourth copy with the drawn drivers h2 9.09 % and h3 2.80 %. At ss_cold both four-copy variants were refused by the bench: after the step from -6 to 0 dBm the loop pulled trim from 51 to 39 uA over 600 ns, so the swing was still falling in the window (0.070 and 0.096 dB between its halves). So the drawing needs a fourth squarer copy and about 3 % more swing at ss_hot, and a loop or a bench window that follows the LO step at ss_cold. None of this is drawn or in the schematic.

## Search logic flow

**rst_n counted as unconstrained (first flow run, slow corner).** The first SDC bounded rst_n with `set_max_delay -ignore_clock_latency` and no input delay, and check_setup at the slow corner reported one input port without set_input_delay. The timing script now refuses a report whose check_setup is not clean, so rst_n got a zero input delay against the clock. The bound and the removed hold check still decide its timing, and the worst setup slack moved from 10.05 to 9.47 ns because the delay now counts from the clock's arrival at the registers.

## Model

**The first knee doubled the subthreshold slope (finger fit, tt).** With v_eff = n phi_t ln(1 + exp((v - V_t)/(n phi_t))) the current, which goes as v_eff squared, falls by e for every n phi_t / 2 below threshold, so the fit drove n to its upper bound of 3.0 to match a slope of about 90 mV a decade. The knee is now 2 n phi_t, the EKV form, and the fit gives n = 1.52 at tt with an rms error of 0.021 in ln(i_d).

**A run outside sign-off's run folder gave another DAC (tt, development run).** ngspice started without the kit's .spiceinit (ngbehavior=hsa) read the PDK's models differently: the DAC stepped 11.9 mV a code instead of 9.8 mV, and the search ended on code 20 instead of 24. The model bench runs only inside `signoff sim` and `signoff run`, whose command runs carry those settings (each run log opens with "Compatibility modes selected: hs a").

**The first IIP3 divided the distortion twice (model, tt).** The second pass of the two-tone model took the switches' whole IF current, which already carries the return of g0 through the drain's IF voltage, and then divided it again by 1 + g0 z_dd. IIP3 read -11.4 dBm. The test that the third-order products grow with the cube of the input failed on it, because the fundamental grew eightfold as well. Each tone is now a Norton current (the g0 return put back) shared once by the network and g0, and the same point gives -4.5 dBm.

**The DAC loop inside the whole-path deck cost a minute a corner.** The 64 operating points of the replica were solved with the splitter, core and amplifier in the same deck, so the bench took 2 min 35 s at tt. The DC sweeps now have a deck of their own and the bench takes 1 min 33 s.

**The model read 0.15 to 1.09 dB under the transistors (model bench, five corners).** Two terms were missing. The drain sees about 50 ohm through C_blk at the image (2.375 GHz) and near 4.8 GHz, not a short, and the 2 LO and 4 LO harmonics of the conductance mix those voltages back into the IF. Solving the drain at f_IF + m f_LO for |m| up to 8 gives back 0.64, 0.63, 0.25, 0.98 and 0.66 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot. The fit also tied the knee's width to the subthreshold slope (2 n phi_t, about 65 mV at -40 C), while the kit's device keeps a knee 83 to 102 mV wide at every corner, which put the 2 LO conductance 0.52 dB low at ss_cold and 0.36 dB at ff_cold (a transient of 24 fingers driven with the measured gate harmonics against a held drain). The knee's width is now fitted, and the model's network runs to 20 GHz. Candidates that did not explain it: the gates' mean against the bias (within 0.75 mV), the fit's drain range (0.02 dB), the switches' capacitive paths at 2.4 GHz (0.03 dB), non-quasi-static effects (0.02 dB) and the body and source. In `signoff run` the error is now 0.04 to 0.08 dB, and the replica fault gives 1.9 to 2.4 dB at tt, ss_cold and ff_hot (scratch copy with the patch applied). The model's IIP3 rose to 1.1 to 5.0 dBm, because its two-tone now solves the drain the same way; it leaves the IF amplifier's own distortion out, and one transistor two-tone at tt (-20 dBm a tone) gave 0.84 dBm at if_out against 4.66 dBm on the model.

**The model records could not be regenerated after the sideband fix.** benches/model_records.py now builds its whole-path gain with the sideband solution, which reads 0.14 to 0.70 dB over the old first-order gain. `make model-records` on the present design ran while CI held the cores, and three corners passed the bench's 30-minute time-out. At ss_cold and ss_hot the transistor window of one LO level was refused as unsettled (IF moved -0.057 and -0.169 dB between the halves), because the LO sweep's windows are shorter than the present swing loop needs at the slow corners. doc/model_records.md and its plots therefore still come from the design and the model before this work.

## Bench run time

**The project's CI failed on the swing loop bench's run time.** The sign-off allows one run 30 minutes. swing_loop simulates 5.8 us of the splitter, the extracted core and the calibrator's DAC at a 5 ps step; in the last local CI run each corner took 1,621 to 1,672 s with eight runs sharing the machine, and the project's CI machine, about 17 % slower there (its fault runs took 1,173 s against 1,006 s), failed the spec check. Only part of that CI output is on record and it names no row; every figure it shows matches the local run, so the time-out is the likely cause, not a shown one. A copy of one run with the others still loading the machine gave, at tt, 76.08 degrees in 954 s at a 10 ps step and 76.15 degrees in 550 s at 20 ps, against 76.06 degrees at 5 ps, whose copy took 1,884 s, over the 30 minutes; at 20 ps ss_hot read 98.0 against 97.5 degrees and ff_cold 57.6 against 57.4. The bench now steps at 10 ps. The next local CI run then refused ss_hot on the bench's own settling check: trim's mean over the window was 2.12 mV from its mean before the probe (limit 2 mV), the loop still creeping from its park point at 1.4 us. The loop now has 2.4 us before the tones, and copies of the five corners' runs (five at once, 940 to 985 s each) gave trim's hold within 0.19 mV at ss_hot and 0.007 mV elsewhere, and margins of 76.1, 83.2, 98.8, 57.4 and 65.0 degrees at tt, ss_cold, ss_hot, ff_cold and ff_hot. The run is 17 % longer, so the bench is given 45 minutes in its configuration.

**One mixer run takes over 5 minutes (mixer, tt).** ngspice prints "Reducing trtol to 1 for xspice 'A' devices": the search logic's d_cosim instance tightens the truncation tolerance of the whole transient from 7 to 1, LO and RF included. Its variable xtrtol overrides that. Copies of the tt run from a CI run, each run while CI held the machine, against 358 s for the same run inside the previous CI run and its cg_db of 8.098 dB at trtol 1: xtrtol 7 took 171 s and the bench refused its window (vbp moved 2.48 mV between the halves, limit 2 mV); xtrtol 3 took 235 s with 8.118 dB and the IF halves 0.043 dB apart; xtrtol 2 took 253 s with 8.114 dB, lo_rf_dbm -69.16 against -69.22, lo2_rf_dbm -57.11 against -57.12, and the IF halves 0.048 dB apart against 0.034 dB, with the bench's limit at 0.05 dB. The looser tolerance moves the IF halves toward the window check's limit, which the mismatch samples already approach, so it was not taken in. This is not closed.
