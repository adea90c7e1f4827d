# Changes from the plan

The first cut left the plan (architecture and its fixes after the design review) in four places. The IF amplifier's departure is now closed, and the swing loop adds a driver header that the plan does not have. Each was forced by a simulation result, and each must be reviewed before later work builds on it. None of them changes a limit.

## Gate drive: squared LO, RC ladder, then a linear pair

The plan drives each gate with the splitter's squares through one R_sh/C_sh section and expects at most 4 % third harmonic at the gate. One pole attenuates the third harmonic of a square at most three times more than the fundamental, so one section leaves at least 11 % (13.8 % simulated at tt). Ladders and notches of kit R and C driven straight into the gates could not hold 0.25 V of gate swing with 4 % over the RC corners, because the 24 gate fingers load the last section.

We keep the squaring splitter, so the phase split stays digital and matched. Each phase goes through a three-section RC ladder whose shape is set by kit passives and not by driver edges, and linear drivers re-amplify the two near-sinusoids onto lo_p and lo_n. In the first cut the ladder was 2 k/50 f, 4 k/25 f, 8 k/10 f and the drivers an NMOS pair with 2.5 kohm loads; the swing loop's attempts took the loads to 1.5 kohm and the third section to 4 kohm and 20 fF, and the present design (below) uses a ladder of half that impedance into push-pull drivers. mixer_core keeps its own R_sh, C_sh, C_lo and R_b. The third harmonic at the gates is at most 3.3 % at the five corners (gate_shape bench in signoff run, schematic).

What this costs: the gate swing now follows the pair's tail current and gain (0.24 V at ss_cold to 0.43 V at ff_cold), and that is where most of the mixer's conversion spread comes from. Both gates also carry 3 to 6 % second harmonic, in phase, that no row measures.

The pair's tail is now set by the plan's swing loop (gain spread record). For it R_L fell from 2.5 to 1.5 kohm, the ladder's third section went from 8 kohm and 10 fF to 4 kohm and 20 fF, and mixer_core's R_sh from 300 to 110 ohm, since the gates' own capacitance makes in-phase second harmonic against it (110 and not 100 ohm because a 0.5 um long res_high_po fails Magic's P+poly.1a rule). C_blk, R_lp, C_sh, C_lo and R_b are unchanged.

The loop leaves the plan in one place. A loop on the tail alone holds a small swing at the fast corners by starving the pair, which then clips and squares the gate drive (10.9 % third harmonic at ff_cold). We added a driver header: a PMOS between vdd and the square drivers' supply (vdd_lo) whose gate follows the loop's integrator through an NMOS that tracks the tail device. Where the tail would fall within about 0.5 V of its threshold, the header lowers the drivers' supply instead, so the pair sees a smaller input and stays linear. The loop's target is about 0.2 V at the gates at 300 K (1.8 nkT/q at the detector taps, which take near half of lo_p's swing), lower than the plan's 0.32 V, and the tail is capped at eighteen times a 58 uA supply-over-R reference. With the splitter drawn, the whole circuit drew 2.99 mA at tt before these changes and 2.64 mA after (mixer bench at tt, extracted cells), against the 2.8 mA limit.
## Calibration point and DAC range

The plan puts vbias between 0.2 and 0.8 V. The kit's nfet_01v8 of 2 um by 0.15 um has its threshold near 0.72 V at tt and 0.8 V at ss_cold, so the DAC now spans about 0.45 to 1.07 V (9.7 to 9.9 mV a step at tt). The replica holds 13 fingers to 1/R_t = 1/1.5 kohm, an idle conductance of 0.05 mS a finger, which scratch runs of the gate_shape bench at 0.04, 0.07 and 0.1 mS a finger showed to give the least spread near -10 dB of mixer conversion.

## IF amplifier: complementary stages, departure closed

The first cut used three resistor-loaded common-source stages, because a self-biased inverter of standard devices lost 17 times its current at ss_cold. The amplifier now follows the specification's description again: complementary stages in which NMOS and PMOS share one current, in one shunt-feedback loop through R_f that also sets the amplifier's own bias. The first cut's departure from the plan is closed.

| Stage | Devices | Bias |
|---|---|---|
| First | M1n nfet_01v8_lvt 160/0.15 um, M1p pfet_01v8 240/0.18 um, one current (0.55 mA at tt) | M1n's gate is sb, held at M1n's own Vgs by the loop through R_f. M1p's gate is split off through C_1p (1.8 pF) and biased from vbp through R_1p (100 kohm). |
| Second | M2n nfet_01v8_lvt 8/0.15 um into the diode M2p pfet_01v8_lvt 8/0.35 um | M2n's gate is d1, set by the loop |
| Output | M3p pfet_01v8_lvt 16/0.35 um (2x mirror of M2p) into the load, M3n nfet_01v8_lvt 2/0.15 um | M3n's gate is split off through C_3n and biased from vbn. M3n carries only a few uA and holds out down if the load is missing. |
| Reference | pfet_01v8 diode into 85 um of res_high_po (vbp, about 11 uA at tt), mirrored into an nfet_01v8_lvt diode (vbn) | |

The split gate is what keeps the first stage alive at ss_cold: the NMOS and PMOS gates no longer share one DC level, so Vthn + |Vthp| never has to fit under the supply. Because M1p's threshold no longer matters, M1p is a standard pfet_01v8 at 0.18 um, which reaches gm/ID 13.4 at tt where the low-threshold PMOS (L of at least 0.35 um) reaches 7.4 to 9.9. The choice came from the device sweep in the IF amplifier noise sweep note. The first stage gives about 18 mS of gm at tt for 0.55 mA.

Compensation does not rely on passives tracking transistor capacitance. The output node, with the 2 pF load and C_o (0.5 pF), is the dominant pole, and a small C_f (0.14 pF) across R_f adds a lead near 90 MHz that is not matched to the input capacitance. In scratch runs at the slow corners (a stand-alone deck with a 1.3 kohm resistor as source), half or twice that C_f still left about 60 degrees, and without it the margin fell to 40 degrees. The loop gain at 25 MHz is 11.5 to 18.3 dB at the five corners.

The amplifier draws 0.76 mA at tt (1.17 mA in the first cut), and the whole circuit with the LO running 2.22 mA (mixer bench at tt, conversion gain 8.59 dB), against 2.63 mA before. The price of the split gate is R_1p. A bias resistor on the first stage's gate adds its current noise at the input, and its time constant with C_1p sets the start-up, so it is a compromise (about 0.9 nV/rtHz at ss_hot, start-up at most 874 ns).

The figures below come from `signoff sim signoff/prasubharmonic.toml ifamp_noise ifamp_loop startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and the same three benches through crossings/crossings.toml at the four crossings (schematic, pumped source). Gain is the ifamp_noise bench's gain from the series source into the load at 25 MHz, and current is the amplifier's own supply.

| Corner | Source (ohm) | Current (mA) | Gain (dB) | Noise (nV/rtHz) | Loop gain at 25 MHz (dB) | Phase margin (deg) | Start-up (ns) |
|---|---|---|---|---|---|---|---|
| tt | 1251 | 0.76 | 18.51 | 2.34 | 15.4 | 73.6 | 646 |
| ss_cold | 1322 | 0.48 | 18.76 | 2.17 | 18.3 | 68.4 | 362 |
| ss_hot | 1390 | 0.61 | 18.50 | 2.85 | 15.7 | 70.6 | 346 |
| ff_cold | 1076 | 1.08 | 18.26 | 1.89 | 14.4 | 77.9 | 524 |
| ff_hot | 1149 | 1.23 | 17.83 | 2.57 | 11.5 | 79.7 | 614 |
| ss_hv_cold_phigh | 1312 | 0.76 | 18.88 | 1.96 | 19.6 | 72.6 | 717 |
| ff_lv_hot_plow | 1174 | 0.77 | 17.49 | 2.79 | 10.3 | 79.7 | 509 |
| ss_lv_hot_plow | 1163 | 0.74 | 18.29 | 2.67 | 16.7 | 64.4 | 385 |
| ff_hv_cold_phigh | 1330 | 0.87 | 18.35 | 2.00 | 13.9 | 83.3 | 874 |

The noise is closest to its limit at ss_hot (5 % margin) and the start-up at ff_hv_cold_phigh (13 %). The gain spreads 0.93 dB over the five corners (17.83 to 18.76 dB), against 0.7 dB for the first cut, because the loop gain at 25 MHz is lower at the fast corners.

## Source resistance and gain

The pumped switch resistance 1/g0 came out near 80 ohm, so R_lp is 1.2 kohm instead of about 600 ohm, and the IF source seen by the amplifier is 1.1 to 1.4 kohm. R_f followed to 12.7 kohm to keep R_f's noise under budget, which puts the amplifier's closed-loop gain near 18.6 dB instead of 14 dB. The IP's conversion gain is therefore several dB above the plan's +3.3 dB, and the stretch row `conv_gain_high` (at most 0 dB) is not met.

## Operating point and push-pull drivers (third review)

The third design review moved the gates onto the flat of the conversion (U1), and its check (W1 to W5) set how. The plan's revision takes the changes above as reviewed: the three-section ladder and linear re-amplification, the DAC range, the complementary IF amplifier and R_lp of 1.2 kohm stand, while the swing loop's header and its 0.2 V target are superseded. What was built on it:

| Part | Before | Now | Why |
|---|---|---|---|
| Switches | 24 fingers a switch | 12 fingers, C_lo 400 fF | 1/g0 at 0.45 V equals that of 24 fingers at 0.23 V (model records) |
| Calibration point | N_rep 13, R_t 1.5 kohm | N_rep 13, R_t 2 kohm (tgt 20 mV) | least worst-case spread over the corners, the window and one code either side (gain spread record) |
| Linear drivers | NMOS pair, 1.5 kohm loads, tail on the loop, driver header | split-gate push-pull per phase (NMOS 6/0.3 um self-biased, PMOS 24/0.15 um on a mirror of the loop's trim), output common mode held at vdd/2 by an OTA | a resistor-loaded pair tops out near 0.44 V at lo_p at 1.62 V (W1), and its current grows with the swing (W2) |
| Ladder | 2 k/50 f, 4 k/25 f, 4 k/20 f | 1 k/100 f, 2 k/50 f, 1 k into the drivers | more output at the slow corners with passives high |
| Swing loop target | 1.8 nkT/q at the taps, 0.2 V at the gates at 300 K | set by R_ofs, about 0.45 V at the gates | a window needs only coarse regulation (U1) |

The amplitude loop stays (W3): the drive at its full current gives 0.38 V at ss_hot while the loop trims the same drive to 0.53 V at ff_cold, a range the window alone cannot hold. Its margin, range at ss_hot and the idle hold of trim are open (signoff/pending). These changes keep the plan's architecture and were not reviewed separately from the plan's own revision.

## LO drive after the fourth review

The fourth design review (V1 to V6) asked for a parked loop, a ceiling that follows 1/R, input stages that hold up at slow and cold, and a common-mode load on the outputs. What went in keeps the plan's architecture:

| Part | Before | Now | Why |
|---|---|---|---|
| Input inverter and squarer | standard-threshold 2/6 um, 60 uA a stage at tt | low-threshold 1.2/0.15 um NMOS and 5.4/0.35 um PMOS, one unit in the inverter and two in the squarer | a stage gain of at least 2 at 1.2 GHz at ss_cold, where the old stages had 0.45 and did not flip the cross-coupled pair at -6 dBm (V4) |
| Ceiling on the trim current | mirror of (vdd - V_GS)/18 kohm | 3.5 times a constant-gm reference (beta multiplier with start-up), trim device 8/0.5 um | a ceiling that is not lowest at ss_hot (V5), set near the drivers' best swing there |
| Loop with the LO idle | integrator rails, drivers at the ceiling | a comparator on pk against a follower three quarters of V_ofs under rs parks trim on a quarter copy of the actuator fed 1.5 times the reference, and cuts the OTA's tail | every LO start settles small-signal, and the LO-idle current falls from the ceiling (V3) |
| C_int, target | 0.3 pF, R_ofs 2.2 kohm | 0.55 pF, R_ofs about 2.75 kohm in three pieces (tapped for the comparator), the target about 9 mV lower at the taps | margin at ff_cold, ss_cold inside regulation |

The comparator's threshold sits at three quarters of V_ofs rather than half, because at half the loop chattered between park and run at ss_hot, where it sits at the ceiling. The common-mode load was tried and not kept (Design failures, V1), so the drivers are unchanged.

## Drive at the slow corners

The changes above left ss_hot under the swing window and the loop at its ceiling at both slow corners. The drivers themselves were not the limit. The ladder passed only 0.15 of the square's fundamental at ss_hot against 0.25 at ff_cold, and the outputs sat 0.1 to 0.2 V over mid-rail there. The plan's blocks are unchanged, and these sizes moved:

| Part | Before | Now | Why |
|---|---|---|---|
| Ladder resistors | 0.35 um poly, 1.51, 2.0 and 1.51 kohm | 0.69 um poly, 1.24, 1.48 and 1.24 kohm | about 20 % more fundamental at la3, gate_h3 still at most 3.4 % |
| Drivers' coupling MIMs | 150 fF | 200 fF | less divider loss against the drivers' gates |
| Common-mode OTA | 20 kohm of degeneration, 15 uA tail | 5.7 kohm, 30 uA | loop gain about 2 instead of 1, outputs nearer mid-rail at ss_hot |
| Ceiling | 3.5 times the reference | 4 times | ss_hot regulates at 0 dBm with a third of its range left |
| Target | R_ofs about 2.75 kohm | 2.64 kohm, 6 % lower | slow corners inside regulation, and 2 LO at the rf pin about 1 dB lower |
| Integrator's tail | a sixteenth of the 60 kohm loop reference | a twentieth of the constant-gm reference | the loop's gain no longer twice as high at ff_cold as at ss_hot |
| C_int | 0.55 pF | 0.65 pF | 57 degrees at ff_cold |

The swing_loop bench now probes 0.25 to 8 MHz, because the loop crosses over near 0.3 MHz at ss_hot, and it waits 1.4 us for the loop to settle. The gates' second harmonic rose with the drive (Design failures, LO splitter), and gate_h2 stays open.
