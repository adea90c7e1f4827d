# prasubharmonic datasheet

prasubharmonic is a 2.4 GHz sub-harmonically pumped resistive downconversion mixer on SKY130, for the receive path of low-IF ISM-band radios (2.400 to 2.4835 GHz). Its LO runs at half the RF frequency, 1.2 GHz, so LO leakage and LO self-mixing land at 1.2 GHz and DC rather than on the wanted channel. The IP takes a single-ended RF input and a single-ended LO, and delivers the IF (25 MHz for a 2.425 GHz tone) into 2 pF in parallel with 5 kohm. It contains its own LO splitter, IF amplifier and a gate-bias calibrator that runs once after reset.

## How it works

```
 rf --[50R]--+--||C_blk--+ d -- M1, M2 (12 x 2/0.15 um each, ABBA with dummies), R_d to vss
                         |
                         +--[R_lp 1.2k]--+--[R]--+---------------- if_port
                                         = C_lp  = C
 lo --[50R]--||-- lo_splitter: self-biased low-threshold inverter and squarer, inverter path + pass-gate path,
                  cross-coupled pair, drivers --> 3-section RC ladders --> split-gate push-pull drivers --> lo_p, lo_n
                  (output common mode held at vdd/2 by an OTA on the NMOS gates' self-bias)
                  swing loop: peak followers on lo_p, lo_n against a reference, OTA integrator
                  --> trim: the push-pull drivers' PMOS mirror, gate swing 0.35 to 0.55 V; parked while the LO is idle,
                  current ceiling from a constant-gm reference
 lo_p --[R_sh 110R]--+--||C_lo 400f-- gate M1 --[R_b]-- vbias       (mirror image for lo_n, M2)
                     = C_sh
 if_port --||C_c 48p-- if_amplifier: complementary stages (split-gate first stage), shunt feedback R_f --> if_out --> 2 pF || 5 kohm
 iref (10 uA) --> gate_bias: PMOS mirror, 6-bit PMOS DAC into R_dac --> vbias (0.45 to 1.07 V)
                  replica (13 fingers of M1) at vbias through R_b, fed I_REF --> rep;  R_t fed I_REF --> tgt
 rep, tgt --> strongarm (PMOS input) --> sar_search (SystemVerilog) --> d0..d5, strobe, done
```

The two switches M1 and M2 share the drain node d, which the RF reaches through C_blk. Their gates are driven in antiphase at 1.2 GHz around a common bias, so the pair's conductance peaks twice per LO period. The conductance then has a strong 2.4 GHz component g2 next to its mean g0, and an RF tone at 2.4 GHz + 25 MHz is converted to a 25 MHz current of |g2|/2 times the drain's RF amplitude. Seen from the IF, the pair is a source of resistance 1/g0 (about 120 ohm at tt). R_lp is ten times that, so the IF amplifier works in voltage mode and its gain is close to a ratio of like resistors, R_f over R_lp + 1/g0.

The gain depends on where the gates sit against the switches' threshold and on how far they swing. The bias is calibrated at start-up, and the swing is held by a loop while the LO runs:
- After rst_n is released the search tries codes of the 6-bit DAC MSB first. At each step the StrongARM compares a replica of 13 switch fingers, fed 10 uA at vbias, against tgt = 10 uA x R_t (20 mV). The search ends on the highest code at which the replica is still weaker than 1/R_t, so every corner calibrates to the same conductance per finger, 38 uS. done rises 50 clock cycles after the release. The code is then held until the next reset, so after calibration the gain moves with temperature and supply, and a new calibration (rst_n) restores it.
- The splitter squares the LO in a self-biased low-threshold inverter and squarer, splits it into antiphase squares, and shapes each phase back into a near-sinusoid through a three-section RC ladder. Split-gate push-pull drivers re-amplify the two phases onto lo_p and lo_n, and an OTA holds their common mode at vdd/2. The swing loop taps lo_p and lo_n capacitively into a full-wave peak follower, compares it with a reference follower and integrates the difference onto trim, which sets the drivers' PMOS current through a mirror. Its target puts the gate swing near 0.42 V at tt, inside the 0.35 to 0.55 V window where the switches are pumped on the flat of their conversion curve, so the gain hardly follows the swing. The drivers' current is capped at four times a constant-gm reference. While the LO is idle a comparator parks trim near its working value, so every LO start settles small-signal.

## Pins

One supply, vdd, serves every block; vss is its return and the substrate.

| Signal | Direction | Domain | Description |
|---|---|---|---|
| rf | in | vdd (AC-coupled) | RF input, 50 ohm source, DC-blocked inside by C_blk |
| lo | in | vdd (AC-coupled) | LO input, 1.2 GHz, 0 dBm from 50 ohm, AC-coupled inside into a self-biased inverter |
| if_out | out | vdd | IF output into 2 pF in parallel with 5 kohm. With the 5 kohm returned to vss its DC level sits below vdd/2 (0.57 to 0.68 V over the corners) |
| clk | in | vdd | Calibration clock, 20 MHz, CMOS levels |
| rst_n | in | vdd | Active-low reset; its release starts a calibration |
| iref | in | vdd | Reference current, 10 uA drawn out of the pin (into a PMOS diode to vdd) |
| done | out | vdd | High once the calibration code is held |
| vdd | supply | | 1.62 to 1.98 V |
| vss | ground | | |

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| RF frequency | | 2.425 | | GHz |
| RF level, available from 50 ohm | | -30 | | dBm |
| LO frequency | | 1.2 | | GHz |
| LO level, available from 50 ohm | | 0 | | dBm |
| Clock | | 20 | | MHz |
| iref | | 10 | | uA |
| IF load | | 2 pF in parallel with 5 kohm | | |

The RF and LO levels are the specification's, and the sign-off judges every corner at 0 dBm of LO. Its gate_shape bench also steps the LO to -6 and +6 dBm, where the splitter's schematic keeps the gates inside 0.35 to 0.55 V at every corner. Other levels are outside the operating conditions:
- -6 dBm fails at ss_hot on the drawn splitter. Its wiring on the square nodes a and b costs drive, and in scratch runs of the drawing with resized detector taps the gates fell under the window there (0.164 V, and 0.296 V with a third squarer copy), so the gain falls (Design failures, Layout).
- -9 dBm fails there too, since a weaker LO leaves the gates less swing still.
- +6 dBm is not an operating level. From 50 ohm it is 1.26 V peak open circuit, and the AC-coupled input has nothing to limit it, so the input inverter's gate swings beyond the 1.98 V supply maximum (2.19 V at ff_cold in a scratch copy of gate_shape on the splitter's schematic, against 1.59 V at 0 dBm).

The IF load's pole is at 15.9 MHz, below the IF.

## Key parameters

Minimum and maximum are over the five corners of the specification (tt 1.8 V 27 C; ss 1.62 V -40 C and 85 C with R and C high; ff 1.98 V -40 C and 85 C with R and C low), and typical is tt. Every figure comes from the sign-off run `signoff run signoff/prasubharmonic.toml` (the run of `make check`, whose figures the README gives). "Extracted core" means mixer_core was simulated from its extraction and lo_splitter from its schematic with estimated wire loads, and "schematic" that every block in the bench ran from its schematic. The mismatch rows run at tt only.

| Parameter | Minimum | Typical (tt) | Maximum | Unit | Worst corner | View | Bench |
|---|---|---|---|---|---|---|---|
| Conversion gain, IF output over RF pin, 25 MHz | 7.22 | 8.10 | 8.57 | dB | ff_cold | extracted core | mixer |
| Gain spread over the five corners | | | 1.35 | dB | | extracted core | mixer |
| Conversion gain, model | 7.15 | 8.08 | 8.62 | dB | ff_cold | model | model |
| Model against transistors | 0.040 | 0.040 | 0.081 | dB | ss_hot | model against extracted core | model |
| Gain step per code at the held code | 0.25 | 0.29 | 0.34 | dB | ss_cold | model | model |
| Held code | 12 | 23 | 38 | | | extracted core, with logic | mixer |
| Gate swing at -6, 0 and +6 dBm of LO | 0.364 | 0.419 | 0.478 | V | ss_cold and ss_hot at -6 dBm | extracted core | gate_shape |
| Pumped mean conductance g0 | 5.35 | 8.41 | 14.0 | mS | ss_hot | model | model |
| LO at the rf pin, eight mismatch samples | -70.7 | | -63.6 | dBm | sample 7 | extracted core | mixer |
| LO at the rf pin, no mismatch | -70.6 | -69.2 | -66.6 | dBm | ff_hot | extracted core | mixer |
| 2 LO at the rf pin, RF idle | -62.1 | -57.1 | -57.0 | dBm | ss_hot | extracted core | mixer |
| 2 LO at the rf pin, RF idle, eight mismatch samples | -57.3 | | -55.66 | dBm | sample 7 | extracted core | mixer |
| Supply current, LO running | 1.88 | 2.42 | 3.27 | mA | tt (the only corner with a limit) | extracted core | mixer |
| if_out DC level, 5 kohm to vss | 0.57 | 0.62 | 0.68 | V | | extracted core | mixer |
| Calibration time from reset | 50 | 50 | 50 | cycles | | extracted core, with logic | calib |
| IF amplifier input noise at 25 MHz | 1.91 | 2.36 | 2.85 | nV/rtHz | ss_hot | schematic amplifier, .noise, extracted core as source | ifamp_noise |
| IF amplifier phase margin | 68.4 | 73.4 | 79.2 | deg | ss_cold | schematic amplifier, extracted core as source | ifamp_loop |
| LO splitter input stage phase margin | 65.7 | 74.8 | 83.4 | deg | ss_cold | schematic | losplit_loop |
| Swing loop phase margin | 57.4 | 76.1 | 98.8 | deg | ff_cold | schematic splitter, extracted core | swing_loop |
| IF amplifier start-up | 353 | 638 | 638 | ns | tt | extracted core | startup |
| Swing loop start-up, LO running | 303 | 514 | 552 | ns | ss_cold | schematic splitter | splitter_startup |
| Gate third harmonic | 0.64 | 1.24 | 3.40 | % | ff_cold | extracted core | gate_shape |
| Gate second harmonic | 3.85 | 5.47 | 9.06 | % | ff_cold | extracted core | gate_shape |
| Double-sideband noise figure (estimate from .noise) | 22.9 | 24.0 | 26.0 | dB | ff_cold | model | model |
| IIP3 (switches, amplifier taken as linear) | 1.05 | 4.01 | 4.99 | dBm | ff_cold | model | model |

The supply current is bounded at tt only, and the fast corners draw more (2.96 mA at ff_cold, 3.27 mA at ff_hot). The if_out level is the mean of if_out over the mixer bench's IF window, read from each corner's waveform.

## Every row

Every row of the three sign-off configurations from the same run of `make check`, with its worst figure over the corners. "Extracted core" means mixer_core was simulated from its extraction and lo_splitter from its schematic with estimated wire loads.

| Row | Limit | Worst | Corner | View | Status |
|---|---|---|---|---|---|
| function_tt | at least -3 dB | 8.10 dB | tt | extracted core | met |
| conv_gain | at least -3 dB | 7.22 dB | ff_cold | extracted core | met |
| cg_spread_db (goal) | at most 3 dB | 1.35 dB | ff_cold to ss_cold | extracted core | met |
| conv_gain_high (stretch) | at most 0 dB | 8.57 dB | ss_cold | extracted core | missed, printed only |
| lo_leak | at most -45 dBm | -63.6 dBm | tt sample 7 | extracted core | met |
| lo2_leak (project) | at most -55 dBm | -55.66 dBm | tt sample 7 | extracted core | met |
| supply_current | at most 2.8 mA | 2.42 mA | tt | extracted core | met |
| cal_time | at most 64 cycles | 50 cycles | every corner | extracted core, with logic | met |
| if_noise | at most 3 nV/rtHz | 2.85 nV/rtHz | ss_hot | schematic amplifier, .noise, extracted core as source | met |
| if_phase_margin | at least 55 deg | 68.4 deg | ss_cold | schematic amplifier, extracted core as source | met |
| losplit_phase_margin | at least 55 deg | 65.7 deg | ss_cold | schematic | met |
| ifamp_startup | at most 1000 ns | 638 ns | tt | extracted core | met |
| losplit_startup | at most 1000 ns | 0 ns | every corner | extracted core | met |
| model_agree | at most 1 dB | 0.081 dB | ss_hot | model against extracted core | met |
| nf_dsb (stretch) | at most 14 dB | 26.0 dB | ff_cold | model, estimated from .noise | missed, printed only |
| iip3 (stretch) | at least 0 dBm | 1.05 dBm | ff_cold | model | met on the model |
| logic_bench | 0 failures | 0 | no corner | RTL in Icarus | met |
| logic_cases | at least 64 | 64 | no corner | RTL in Icarus | met |
| logic_reset | 0 unknown outputs | 0 | no corner | RTL in Icarus | met |
| flow_violations | 0 | 0 | slow and fast Liberty | routed sky130hd | met |
| flow_setup_slow | at least 0 ns | 9.47 ns | ss_100C_1v60, 5 % derate | routed sky130hd | met |
| flow_hold_slow | at least 0 ns | 0.643 ns | ss_100C_1v60, 5 % derate | routed sky130hd | met |
| flow_setup_fast | at least 0 ns | 9.77 ns | ff_n40C_1v95, 5 % derate | routed sky130hd | met |
| flow_hold_fast | at least 0 ns | 0.163 ns | ff_n40C_1v95, 5 % derate | routed sky130hd | met |
| gate_h3 (project) | at most 4 % | 3.40 % | ff_cold | extracted core | met |
| gate_h2 (project) | at most 1.5 % | 9.06 % | ff_cold | extracted core | missed, pending |
| gate_swing_min (project) | at least 0.35 V | 0.364 V | ss_cold and ss_hot at -6 dBm | extracted core | met |
| gate_swing_max (project) | at most 0.55 V | 0.478 V | ff_hot | extracted core | met |
| swing_phase_margin (project) | at least 55 deg | 57.4 deg | ff_cold | schematic splitter | met |
| swing_startup (project) | at most 1000 ns | 552 ns | ss_cold | schematic splitter | met |
| cmp_decisions (project) | 16 of 16 | 16 | every corner | schematic | met |
| core_lo_leak (mixer_core) | at most -45 dBm | met | eight samples | extracted core alone | met |
| splitter_startup (lo_splitter) | at most 1000 ns | met on the schematic | tt, ss_cold, ff_cold | schematic splitter | pending, until the drawing is taken in |

mixer_core's own configuration (signoff/mixer_core.toml) also passes DRC in Magic and KLayout, LVS in netgen and extraction. Four planted faults are caught: the comparator's inputs swapped (cal_time), the replica's fingers drawn 1 um wide (model_agree), the lo_p feed under C_blk (core_lo_leak) and the search deciding its LSB first (logic_bench).

## Views

| View | Files | Made by |
|---|---|---|
| Schematics | spice/mixer_core.spice, lo_splitter.spice, if_amplifier.spice, gate_bias.spice, strongarm.spice; the top level spice/prasubharmonic.spice | hand-written SPICE |
| Layout scripts | layout/mixer_core.py, layout/lo_splitter.py, layout/kitcells.py | `make layout` writes build/gds/mixer_core.gds and lo_splitter.gds (not committed) |
| Extracted netlist | build/extracted/mixer_core.spice (not committed); each run folder's cells.spice | `signoff extract signoff/mixer_core.toml mixer_core`; every sign-off run extracts mixer_core again. lo_splitter's drawing is not extracted in the sign-off |
| Model | python/prasubharmonic/model.py | fitted per corner by benches/model.py |
| RTL | rtl/sar_search.sv, rtl/sar_cosim.sv (the d_cosim wrapper) | `make vlib` builds build/vlib/sar_cosim.so |
| Flow | flow/config.mk, constraint.sdc, post_cts.tcl, padding.tcl, timing.tcl, run.py | `make flow` |
| Benches | benches/*.sp (ngspice decks), benches/*.py (command benches), benches/sar_search_tb.sv and sar_reset_tb.sv | signoff/prasubharmonic.toml lists them |
| Configurations | signoff/prasubharmonic.toml (kind models, every row), signoff/mixer_core.toml (kind analog, the drawn core), signoff/lo_splitter.toml (kind analog, splitter_startup on the splitter alone) | |

## Curves

### Layouts

![mixer_core layout](mixer_core_layout.png) ![lo_splitter layout](lo_splitter_layout.png)

Both cells as drawn (`make layout-png`). lo_splitter's drawing is of its present schematic but is not yet simulated in the sign-off.

### Curves of the earlier design

The curves below were made on the design before the larger gate swing (24 fingers a switch, an NMOS pair driving the gates at about 0.23 V, both cells extracted) and have not been remade for the present design. Their runs are listed in Datasheet curves from transistor runs and in Model records.

![Conversion gain by corner, schematic and extracted](sheet_gain_by_corner.png)

The mixer bench from reset at each corner (`make sheet-plots`). The earlier design spread 6.24 dB extracted, against 1.35 dB for the present one.

![Gain against LO power](model_lo_power.png) ![Gain and third-order products against RF power](model_rf_power.png)

![Gain against IF](model_if_frequency.png) ![Gain over every code](model_codes.png)

From `make model-records`. The LO curve has a transistor transient at each point, with the model beside it. The RF and IF curves and the gain over every code are the model's alone. On that design at tt the gain stayed within 0.05 dB from -9 to +6 dBm of LO. The IF response was within 1 dB of its peak from about 6 to 45 MHz, set below by C_c and the amplifier's AC coupling and above by the IF load's pole and the low-pass after the drain.

![IF output spectrum at tt](sheet_if_spectrum_tt.png)

The IF output at tt over the mixer bench's window, from the product tone extractor. The bins at 12.5 and 37.5 MHz are the running 20 MHz calibration clock leaking into a window that is not a whole number of its periods, and the floor is window leakage, since ngspice devices make no noise in a transient.

![IF amplifier input-referred noise](sheet_ifamp_noise.png)

The amplifier's own input-referred noise from .noise at tt and ss_hot, with the running mixer's source resistance in place. The noise rises at low frequency because the amplifier's gain falls there.

![Gain against LO leakage under mismatch](sheet_mismatch_tt.png)

The nominal run and the eight fixed-seed mismatch samples of the lo_leak row at tt. Each sample calibrates on its own, so its code and gain move with the replica, the DAC and the comparator as well as with the switches.

## Open rows and what was not run

Open rows, each in signoff/pending with its reason:
- gate_h2 is 3.85 to 9.06 % against 1.5 %. The class-AB push-pull drivers rectify the LO and put their own 2.4 GHz current on lo_p and lo_n. The attempts are in Design failures (LO splitter).
- splitter_startup on lo_splitter alone stays open until the drawing is taken into the sign-off. The drawing needs more drive at ss_hot first (Operating conditions above).
- The stretch rows conv_gain_high and nf_dsb are printed and gate nothing. The noise figure is high because the voltage-mode IF puts the 1.2 kohm R_lp's own noise at the amplifier's input, while the source's noise arrives there only through the conversion.
- The changes from the plan made after the fourth design review (Changes from the plan, LO drive after the fourth review and Drive at the slow corners) have not been reviewed.

Not run on the present design:
- The whole circuit with the drawn splitter in the sign-off. Its scratch runs are in Design failures (Layout).
- LO levels other than -6, 0 and +6 dBm, and any level on the drawn splitter apart from the scratch runs above.
- Mismatch at corners other than tt, and the crossings (Crossings and Mismatch samples hold the earlier design's). The comparator's offset under mismatch was run at tt and ss_cold only (StrongARM offset under mismatch).
- The model records and the datasheet curves.
- LVS of the routed search logic (the flow's own LVS target fails as installed), and timing of it by the sign-off tool, which judges this configuration as kind models. The slacks come from the flow script's own OpenROAD sessions (Search logic through the OpenROAD flow).

## Departures from the specification's description

- The gate drive. The specification has the splitter AC-coupled into the gates. The IP squares the LO as described, then shapes each phase through a three-section RC ladder and re-amplifies it with split-gate push-pull drivers whose current a swing loop trims. It is still AC-coupled into each gate through a cap_mim_m3_1 (C_lo). The squares alone would make the conversion follow the drivers' edges (Changes from the plan, Gate drive).
- The IF amplifier's gain is about 18.5 dB rather than the plan's 14 dB, because R_lp had to be 1.2 kohm to stay well above the pumped 1/g0 (about 120 ohm at tt).
- The model's channel current is the triode expansion with mobility degradation written with a smooth subthreshold knee (the EKV form, v_eff = 2 n phi_t ln(1 + exp((v_gs - V_t)/(2 n phi_t)))), because the calibration holds the switches near threshold, where the plain triode form carries no current for half the LO period. The knee's width is fitted per corner. Well above threshold it is the specification's expansion.
- The noise figure is estimated with the switches held at their mean conductance in a .noise run, because ngspice has no periodic noise analysis.
