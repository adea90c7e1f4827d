# Conversion gain over the corners

The first cut's gain spread 5.39 dB over the five corners against the specification's 3 dB. Most of it came from the gate swing, which the three-section RC ladder in lo_splitter set from absolute R and C (the design review's T1). This note splits the gain into its parts, at each corner, for the first cut, for the swing loop's second attempt on the schematic, and for the design as drawn. Every figure names its run as bench, configuration and corner.

## Operating point

The third design review found the switches pumped on the knee of their conversion curve (U1), so we chose a new point with the model before touching the transistors. The figures in this section come from `make model-records`, which ran `signoff sim records/model_records.toml model_records --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on the design as it stood before this change (24 fingers a switch, N_rep = 13, R_t = 1.5 kohm, drawn core and splitter). Each corner uses its own switch fit, its own DAC and target from the same run, and the network of the drawn core and the IF amplifier. The gates are driven with a pure antiphase sine, and the whole-path gain runs from the rf pin to if_out. The tables are in the model records, section Operating point.

| Choice | Value | What the model gives |
|---|---|---|
| Gate swing window | 0.35 to 0.55 V, aiming at 0.45 V | Whole-path gain spreads 0.88 dB over the five corners at 0.45 V and 1.29 dB anywhere in the window with 12 fingers. The open-circuit conversion stays within -9.20 to -9.54 dB there. Under 0.3 V it falls steeply (2.47 dB of spread at 0.2 V). |
| Fingers a switch | 12 | 1/g0 at 0.45 V is 72 to 140 ohm over the corners, the same as 24 fingers at today's 0.23 V. Fourteen fingers would take 0.1 dB off the window's spread at 17 % more gate charge and C_gd. |
| N_rep | 13, unchanged | Within 0.04 dB of the best replica count at R_t = 2 kohm, and the replica and its dummies keep their layout. |
| R_t | 2.0 kohm (tgt = 20 mV), was 1.5 kohm | The calibration point table ranks every N_rep and R_t by the worst-case spread over the corners, the window and one code either side. At 13 and 2.0 kohm it is 1.53 dB (1.81 dB at 1.5 kohm), the codes are 23, 25, 12, 38 and 24 at tt, ss_cold, ss_hot, ff_cold and ff_hot, and the nearest rail is 12 codes away. R_t stays at or under 2 kohm so that tgt stays within the 10 to 20 mV where the replica's idle conductance holds over temperature (R2). |

Lowering the bias raises the gain by about 0.026 dB per mV at every corner (the bias-offset table), and the gain peaks far below the held code (code 0 to 13 at 0.45 V), where the corners spread by more than 2.5 dB (W4). We therefore keep the calibration on the falling side and pick R_t for the least worst-case spread, which is what the table ranks. One code is about 0.27 dB there.

A common-mode second harmonic moves the gain by +0.27 to -0.30 dB at 1.5 % and by +0.86 to -1.05 dB at 5 %, with the largest change in phase or in antiphase with the fundamental's peak. A third harmonic of 1.6 % moves it by about 0.28 dB, and 4 % by -0.73 to +0.67 dB. The harmonics therefore stay near their limits' low end, and the gate_h2 and gate_h3 rows keep 1.5 % and 4 %.

## Drivers for the larger swing

A headroom table at 1.62 V, each driver into the 12-finger core with an ideal input (scratch runs through `signoff sim` at ss_cold and ss_hot, schematic). Linear means h3 at lo_p at most 2 %.

| Driver | lo_p at ss_cold | lo_p at ss_hot | h2 at lo_p | Current, both phases |
|---|---|---|---|---|
| Resistor-loaded pair, 10/0.15 um, R_L 1.5 kohm, ideal 0.9 mA tail | 0.45 V | about 0.42 V | 1 to 2.2 % | at least 0.95 mA for 0.5 V, growing with the swing (about 2 A / (0.7 R_L)) |
| Split-gate push-pull, NMOS 6/0.3 um, PMOS 32/0.3 um, 200 uA a phase | about 0.70 V | about 0.65 V | 4 to 6 % at 0.5 V | 0.37 to 0.42 mA, near fixed |

The pair cannot reach the upper half of the window at the slow corners, so the splitter now has push-pull drivers, trimmed by the swing loop.

## Drive at the slow corners (sign-off run)

`signoff run signoff/prasubharmonic.toml` in the work tree with the 12-finger core extracted and the splitter's schematic with its estimated wire loads, after the ladder, coupling MIMs, common-mode OTA, ceiling, target and integrator bias changed (Changes from the plan, Drive at the slow corners). The benches are the same as below, and swing_loop now probes 0.25 to 8 MHz.

| Corner | Whole circuit, mixer (dB) | Supply (mA) | 2 LO at the rf pin, RF idle (dBm) | Gate swing at -6 / 0 / +6 dBm (V) | Trim current (uA), range left (%) | Worst change between halves: IF (dB), supply (%), vbp (mV) |
|---|---|---|---|---|---|---|
| tt | 8.10 | 2.42 | -57.12 | 0.419 / 0.419 / 0.420 | 14.4, 88 | -0.034, -0.01, +0.11 |
| ss_cold | 8.57 | 1.88 | -57.04 | 0.364 / 0.377 / 0.370 | 29.1, 58 | +0.029, -0.03, +0.22 |
| ss_hot | 7.58 | 2.44 | -57.02 | 0.364 / 0.394 / 0.393 | 65.2, 33 | +0.011, +0.03, -0.10 |
| ff_cold | 7.22 | 2.96 | -62.13 | 0.466 / 0.466 / 0.466 | 1.9, 98 | +0.015, +0.01, -0.23 |
| ff_hot | 7.36 | 3.27 | -59.08 | 0.478 / 0.478 / 0.478 | 5.6, 97 | +0.019, -0.01, +0.20 |

The spread is 1.35 dB against 3 dB (2.02 dB before this change), with ss_hot up by 1.0 dB and the fast corners down by about 0.5 dB. Every corner now regulates, ss_hot with a third of the actuator's range left at 0 dBm, and the gates stay inside 0.35 to 0.55 V at the three LO levels. The eight samples at tt give 8.04 to 8.40 dB, 2.37 to 2.49 mA, the LO at the rf pin -63.6 dBm at worst and 2 LO -55.66 dBm at worst (sample 7), and every window settled (worst IF change -0.033 dB, vbp +0.13 mV). The supply at tt fell by 0.18 mA, because tt now regulates at 14 uA of trim current against 36 uA.

## After the fourth review (sign-off run)

`signoff run signoff/prasubharmonic.toml` with the 12-finger core extracted and the splitter's schematic, now with low-threshold input stages, the parked swing loop under a constant-gm ceiling, and wire loads from the last extraction. The mixer reads its window 850 ns after the LO starts, checks the IF, the supply current and the loop's actuator (vbp) between the halves, then stops the RF and reads 2 LO with the RF idle.

| Corner | Whole circuit, mixer (dB) | Supply (mA) | 2 LO at the rf pin, RF idle (dBm) | Gate swing at -6 / 0 dBm (V) | Worst change between halves: IF (dB), supply (%), vbp (mV) |
|---|---|---|---|---|---|
| tt | 8.34 | 2.60 | -55.96 | 0.432 / 0.432 | -0.041, -0.04, +0.31 |
| ss_cold | 8.56 | 2.19 | -57.30 | 0.347 / 0.372 | +0.006, +0.17, -0.67 |
| ss_hot | 6.54 | 2.71 | -61.46 | 0.284 / 0.306 | -0.001, +0.30, -1.77 |
| ff_cold | 7.75 | 2.94 | -59.96 | 0.482 / 0.482 | +0.012, -0.00, +0.02 |
| ff_hot | 7.79 | 3.36 | -56.25 | 0.490 / 0.490 | +0.012, -0.02, +0.24 |

The spread is 2.02 dB against 3 dB (1.71 dB before this change). It grew at ss_hot, where the drivers reach at most 0.324 V even with an ideal trim current and the extracted wire loads cost about 0.02 V more. The eight samples at tt give 8.29 to 8.62 dB, 2.56 to 2.88 mA, the LO at the rf pin -60.8 dBm at worst and 2 LO -54.87 dBm at worst (sample 7), and every window settled (worst IF change -0.043 dB, vbp +0.74 mV).

No common-mode load went in (Design failures, V1), so none of the supply goes to one. The 2.60 mA at tt carries the extraction's wire loads (about 0.09 mA over the old estimate) and the low-threshold input stages (about 0.06 mA), and leaves 0.2 mA of the 2.8 mA. A common-mode load of the kind tried would cost 0.3 to 0.85 mA at tt, more than is left.

## As changed (sign-off run)

`signoff run signoff/prasubharmonic.toml` with the 12-finger core extracted and the splitter's schematic (estimated wire loads). The mixer bench reads its window 600 ns after the LO starts and refuses it unless the IF and the supply current agree between its halves within 0.05 dB and 1 %; gate_shape steps the LO through -6, 0 and +6 dBm and checks each window.

| Corner | Whole circuit, mixer (dB) | Supply (mA) | 2 LO at the rf pin (dBm) |
|---|---|---|---|
| tt | 8.43 | 2.46 | -54.8 |
| ss_cold | 8.54 | 2.32 | -56.2 |
| ss_hot | 6.83 | 2.49 | -59.6 |
| ff_cold | 7.72 | 2.75 | -58.8 |
| ff_hot | 7.84 | 3.10 | -55.2 |

The spread is 1.71 dB against 3 dB, from 6.24 dB in the last sign-off of the drawn design (5.80 dB when that design's mixer bench was made to read a settled window). The gate swing at 0 dBm is 0.448 V at tt, 0.394 V at ss_cold, 0.502 V at ff_cold and 0.511 V at ff_hot, inside 0.35 to 0.55 V, but only 0.318 V at ss_hot, where the swing loop is at the top of its range. The splitter does not square the LO at -6 dBm at ss_cold, and the gates carry 4.2 to 8.9 % of second harmonic against 1.5 % (gate_shape). ss_hot is also the corner of least gain. Not run for this state: the recorded 1.5 us settle at the five corners, gain_split, the crossings and the mismatch samples at ss_hot and ff_cold.

## The swing loop (before this change)

The loop sits inside lo_splitter and closes around the gate load as drawn (R_sh, C_sh, C_lo and the switch gates of mixer_core on lo_p and lo_n).

| Part | Devices | What it does |
|---|---|---|
| Taps | xcdp1/xcdp2, xcdn1/xcdn2 (20 fF over 20 fF) | near half of lo_p and lo_n onto the follower gates dp and dn, DC from vcm through 50 kohm |
| Detector | xmdp, xmdn (4/0.5 um), 1 uA sink, 100 fF hold on pk | full-wave peak follower in weak inversion |
| Reference | xmdr (2 x the detector's width), same 1 uA, on rs | follower at vcm with no swing, 23 mV above pk when there is no swing |
| Integrator | PMOS-input OTA (xmp1, xmp2), C_int 0.1 pF on trim | pk against rs, about 1 uA of slew current |
| Actuator | xmtail (32/0.5 um) on trim, capped by xmlim (18 x a 58 uA supply-over-R reference) | tail current of the linear pair |
| Header | xmhc (2/0.5 um) and 20 kohm on trim, 55 kohm load, xmhdr (pfet 48/0.15 um), 1 pF on vdd_lo | lowers the square drivers' supply where the tail would starve, so the pair stays linear |

With both followers in weak inversion the loop settles where I0(a) equals the reference follower's width ratio, I0 being the modified Bessel function and a the tap amplitude over nkT/q. The second attempt used a ratio of 3 (a about 2.4) and the drawn design uses 2 (a about 1.8) with larger taps. The swing at the taps is then a fixed multiple of the subthreshold knee nkT/q, and the gate swing keeps its ratio to the switches' own knee, which is what the conversion of a sine-pumped pair near threshold follows. The target therefore scales with absolute temperature. It was 0.35 V at the gates at 300 K in the second attempt and is 0.2 V in the drawn design (0.155 V at -40 C, 0.24 V at 85 C), the figure the old gate_swing row compared with (swing_err_pct from the gate_shape bench). The row is now the window of gate_swing_min and gate_swing_max, in volts.

No port was added. The reference is made inside the cell from the follower ratio, so the cell keeps its ports lo lo_p lo_n vdd vss.

## Decomposition

Columns per corner. Swing, h2 and h3 are at the gates, worst of the two for the harmonics (gate_shape, signoff/prasubharmonic.toml). The open-circuit conversion is from the rf pin to if_port with the IF amplifier removed (gain_split, crossings/crossings.toml, same corner). The amplifier's gain from that source is the gate_shape bench's rf-to-if_out figure less the open-circuit conversion. The whole-circuit gain is the mixer bench (`signoff sim signoff/prasubharmonic.toml mixer --corner X --samples 0`), from reset with the calibrated code.

### First cut

| Corner | Swing (V) | h2 (%) | h3 (%) | rf to open if_port (dB) | rf to drain IF (dB) | Amplifier from that source (dB) | rf to if_out, gate_shape (dB) | Whole circuit, mixer (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.327 | 5.6 | 1.12 | -9.93 | -9.58 | 18.57 | 8.64 | 8.64 |
| ss_cold | 0.241 | 6.7 | 0.96 | -10.50 | -9.97 | 18.49 | 7.99 | not run |
| ss_hot | 0.188 | 4.3 | 0.15 | -13.65 | -13.08 | 18.16 | 4.51 | 4.72 |
| ff_cold | 0.441 | 3.2 | 3.31 | -8.72 | -8.52 | 18.75 | 10.03 | 10.10 |
| ff_hot | 0.381 | 4.1 | 2.21 | -9.66 | -9.44 | 18.33 | 8.67 | not run |

Whole-circuit figures of the first cut at tt, ss_hot and ff_cold are from the sign-off run recorded in the README. The first cut's mixer bench was not rerun at ss_cold and ff_hot here.

### Swing loop, second attempt (schematic)

| Corner | Swing (V) | Swing against target (%) | h2 (%) | h3 (%) | rf to open if_port (dB) | rf to drain IF (dB) | Amplifier from that source (dB) | rf to if_out, gate_shape (dB) | Whole circuit, mixer (dB) | Splitter current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.351 | +0.2 | 6.5 | 0.94 | -10.05 | -9.71 | 18.58 | 8.54 | 8.11 | 1.64 |
| ss_cold | 0.263 | -3.2 | 8.2 | 0.76 | -10.34 | -9.81 | 18.52 | 8.18 | 8.20 | 1.29 |
| ss_hot | 0.215 | -48.5 | 5.2 | 0.83 | -12.81 | -12.23 | 18.18 | 5.38 | 5.47 | 1.25 |
| ff_cold | 0.248 | -8.7 | 7.8 | 10.85 | -11.89 | -11.69 | 18.54 | 6.65 | 6.97 | 1.44 |
| ff_hot | 0.394 | -5.5 | 5.5 | 3.61 | -10.62 | -10.40 | 18.43 | 7.81 | 7.32 | 1.95 |

### As drawn

The final design (attempt 3 of the gain spread attempts, with the driver header, the loop reference at twice the detector width and 20 fF over 20 fF taps) with mixer_core and lo_splitter extracted. Swing, h2, h3, the rf to if_port figure (with the amplifier attached, not open) and rf to if_out are from the gate_shape bench and the whole-circuit gain from the mixer bench, both in the sign-off run `signoff run signoff/prasubharmonic.toml`. The open-circuit conversion and the two paths were not rerun for this state (gain_split was left out for time).

| Corner | Swing (V) | Swing against target (%) | h2 (%) | h3 (%) | rf to loaded if_port (dB) | rf to if_out, gate_shape (dB) | Whole circuit, mixer (dB) | Splitter current (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.227 | +13.3 | 5.0 | 0.74 | -30.07 | 7.48 | 7.25 | 1.82 |
| ss_cold | 0.127 | -18.1 | 9.3 | 1.06 | -35.95 | 4.82 | 4.77 | 1.36 |
| ss_hot | 0.123 | -48.5 | 4.4 | 0.74 | -37.70 | 1.04 | 1.01 | 1.35 |
| ff_cold | 0.158 | +1.4 | 3.3 | 1.58 | -28.53 | 6.92 | 6.81 | 1.96 |
| ff_hot | 0.273 | +14.4 | 4.4 | 1.41 | -26.21 | 6.92 | 5.82 | 2.18 |

The spread is 6.24 dB. At tt, ff_cold and ff_hot the loop holds the swing near its target, and those three corners lie within 1.4 dB of each other. At ss_cold and ss_hot the loop is at the top of its tail current, and the swing is well under what attempt 3 gave at ss_hot before the splitter was drawn (0.20 V, gate_shape with the extracted core only). The splitter's drawing adds 13 fF on each ladder's last node, 13 fF on the pair's gate node and 22 fF on lo_p (design failures, Layout), and at the slow corners, with passives high, the ladder's output and the pair's gain are already at their least. With the splitter's schematic the same loop spread 2.01 dB (mixer bench, extracted core, attempt 3).

## The two paths of T1

The swing reaches the gain in two ways. The first is the shape of the pumped conductance: the IF current is set by the ratio of the conductance's 2.4 GHz harmonic to its mean G0, which follows the swing's ratio to the bias offset and to the subthreshold knee, and also the gate waveform's shape (clipping and the in-phase second harmonic). The second is 1/G0 against the drain node's IF shunts (C_blk into the RF source, about 600 ohm at 25 MHz, R_d and the IF path through R_lp): a small swing raises 1/G0, and the shunts then take more of the IF voltage.

The gain_split bench separates them. It measures the pumped drain impedance |Z_d| (1/G0 in parallel with the shunts) with a 25 MHz test current and the RF idle, and the shunts alone by the same measurement with the LO idle at code 0, where the switches are off. The shunt loss is |Z_d| G0 in dB. The rest of the open-circuit conversion is the shape.

| Corner | First cut 1/G0 (ohm) | First cut shunt loss (dB) | Loop 1/G0 (ohm) | Loop shunt loss (dB) |
|---|---|---|---|---|
| tt | 82 | -0.39 | 74 | -0.35 |
| ss_cold | 96 | -0.52 | 87 | -0.46 |
| ss_hot | 188 | -1.39 | 164 | -1.18 |
| ff_cold | 43 | -0.16 | 70 | -0.29 |
| ff_hot | 74 | -0.33 | 65 | -0.29 |

## Crossings

gate_shape at the four crossings of crossings/crossings.toml (`signoff sim crossings/crossings.toml gate_shape --corner NAME`).

| Crossing | First cut swing (V) | First cut h2 / h3 (%) | First cut rf to if_out (dB) | Loop swing (V) | Loop h2 / h3 (%) | Loop rf to if_out (dB) |
|---|---|---|---|---|---|---|
| ss_hv_cold_phigh | 0.321 | 3.0 / 2.89 | 8.98 | 0.365 | 5.0 / 0.77 | 8.24 |
| ff_lv_hot_plow | 0.274 | 7.2 / 3.33 | 7.12 | 0.310 | 8.5 / 2.57 | 7.37 |
| ss_lv_hot_plow | 0.269 | 9.1 / 3.52 | 5.54 | 0.307 | 10.4 / 2.24 | 5.52 |
| ff_hv_cold_phigh | 0.273 | 1.7 / 4.14 | 9.29 | 0.352 | 4.0 / 1.15 | 8.88 |

The design review also names a crossing at slow, 1.62 V, -40 C with passives low (4.70 % of third harmonic in the first cut). It is not among the four corners of crossings/crossings.toml and was not run here.

## What the figures show

In the first cut the open-circuit conversion and the whole-circuit gain follow the swing, and ss_hot (0.19 V) sits 5.4 dB under ff_cold (0.44 V). The amplifier's gain from the core's source moves far less over the corners than the conversion does.

With the loop the swing is held near its temperature-scaled target at tt, ss_cold, ff_cold and ff_hot, and the whole-circuit gain spreads 2.72 dB (5.47 dB at ss_hot to 8.20 dB at ss_cold). ss_hot is the limit. There the tail current is at the top of its range and the swing is 0.22 V against 0.42 V, because the ladder gives only 0.11 V at the pair's gates with passives high and the pair has little headroom at 1.62 V. Raising the least gain at ss_hot therefore needs more drive from the ladder or the pair at that corner, not a different loop target.

The shape path matters as much as the swing. At tt the loop gives the same swing as attempt 1 (0.35 V) but about 1 dB more gain, with less third harmonic at the gates. Where the loop holds a small swing against a large ladder output (ff_cold) it does so by starving a clipping pair, which squares the gate drive. That lowers the conversion, which helps the spread, and raises the third harmonic to 10.9 %, which fails gate_h3. A trim that keeps the pair linear (an attenuator ahead of it) was tried and left the third harmonic high at ff_cold for another reason, the ladder's own output there (Design failures).

The shunt path is small at tt (0.4 dB in the first cut) and grows as 1/G0 rises at the slow, hot corner (1.4 dB in the first cut at ss_hot, where 1/G0 is 188 ohm). The loop's larger swing at ss_hot lowers 1/G0 there and takes back part of that loss.

At the crossings the loop holds the swing within a third of its target, and neither crossing at 1.98 V and -40 C latches now. There the swing reads about 30 % over the target, which the bench's 200 ns of settling may not cover and which was not looked into further.

Start-up of the loop with the LO running (splitter_startup, project configuration): 285 ns at tt, 747 ns at ss_cold, 67 ns at ff_cold and 95 ns at ff_hot. At ss_hot the loop sits at the top of its range and trim still creeps after 1.2 us, so the bench prints no figure there.

Not done in that work: the calibration point was not re-picked (it was with the model, see Operating point). Two scratch points on attempt 1 (R_t of 1.0 and 2.2 kohm instead of 1.5 kohm, gate_shape at ss_hot and ff_cold) moved both ends of the spread alike (-0.8 and +0.7 dB), so N_rep = 13 and R_t = 1.5 kohm stay. calib was run at the five corners on attempt 1 (50 cycles, code equal to the swept crossing at each) and at tt on attempt 2 (code 24, crossing 24). The nominal LO at the rf pin was -85 to -97 dBm at the five corners (mixer bench); lo_leak under the eight mismatch samples is run by every sign-off and was met on the drawn design (-71.4 dBm at worst).
