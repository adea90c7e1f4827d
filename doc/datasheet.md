# prasubharmonic datasheet

prasubharmonic is a 2.4 GHz sub-harmonically pumped resistive downconversion mixer on SKY130, for the receive path of low-IF ISM-band radios (2.400 to 2.4835 GHz). Its LO runs at half the RF frequency, 1.2 GHz, so LO leakage and LO self-mixing land at 1.2 GHz and DC rather than on the wanted channel. The IP takes a single-ended RF input and a single-ended LO, and delivers the IF (25 MHz for a 2.425 GHz tone) into 2 pF in parallel with 5 kohm. It contains its own LO splitter, IF amplifier and a gate-bias calibrator that runs once after reset.

## How it works

```
 rf --[50R]--+--||C_blk--+ d -- M1, M2 (12 x 2/0.15 um each, ABBA with dummies), R_d to vss
                         |
                         +--[R_lp 1.2k]--+--[R]--+---------------- if_port
                                         = C_lp  = C
 lo --[50R]--||-- lo_splitter: self-biased inverter, squarer, inverter path + pass-gate path,
                  cross-coupled pair, drivers (on vdd_lo) --> 3-section RC ladders --> NMOS pair --> lo_p, lo_n
                  swing loop: peak followers on lo_p, lo_n against a reference follower, OTA integrator
                  --> trim: the pair's tail, and the drivers' header (vdd_lo) where the tail would starve
 lo_p --[R_sh 110R]--+--||C_lo-- gate M1 --[R_b]-- vbias       (mirror image for lo_n, M2)
                     = C_sh
 if_port --||C_c 48p-- if_amplifier: complementary stages (split-gate first stage), shunt feedback R_f --> if_out --> 2 pF || 5 kohm
 iref (10 uA) --> gate_bias: PMOS mirror, 6-bit PMOS DAC into R_dac --> vbias (0.45 to 1.07 V)
                  replica (13 fingers of M1) at vbias through R_b, fed I_REF --> rep;  R_t fed I_REF --> tgt
 rep, tgt --> strongarm (PMOS input) --> sar_search (SystemVerilog) --> d0..d5, strobe, done
```

The two switches M1 and M2 share the drain node d, which the RF reaches through C_blk. Their gates are driven in antiphase at 1.2 GHz around a common bias, so the pair's conductance peaks twice per LO period. The conductance then has a strong 2.4 GHz component g2 next to its mean g0, and an RF tone at 2.4 GHz + 25 MHz is converted to a 25 MHz current of |g2|/2 times the drain's RF amplitude. Seen from the IF, the pair is a source of resistance 1/g0 (about 115 ohm at tt). R_lp is ten times that at tt, so the IF amplifier works in voltage mode and its gain is close to a ratio of like resistors, R_f over R_lp + 1/g0.

The gain depends on where the gates sit against the switches' threshold and on how far they swing. Both move over process, supply and temperature, so each is held by a loop:
- The bias is set at start-up. After rst_n is released the search tries codes of the 6-bit DAC MSB first. At each step the StrongARM compares a replica of 13 switch fingers, fed 10 uA at vbias, against tgt = 10 uA x R_t (15 mV). The search ends on the highest code at which the replica is still weaker than 1/R_t, so every corner calibrates to the same conductance per finger, 0.05 mS. done rises 50 clock cycles after the release and the code is held.
- The swing is held while the LO runs. The splitter squares the LO and shapes each phase back into a near-sinusoid through a three-section RC ladder, and a linear NMOS pair drives lo_p and lo_n. A swing loop compares peak followers on lo_p and lo_n with a reference follower twice as wide and trims the pair's tail current. It settles where the swing at its taps is a fixed multiple of the subthreshold knee nkT/q, which scales with absolute temperature like the switches' own knee (0.2 V at the gates at 300 K).

## Pins

One supply, vdd, serves every block; vss is its return and the substrate.

| Signal | Direction | Domain | Description |
|---|---|---|---|
| rf | in | vdd (AC-coupled) | RF input, 50 ohm source, DC-blocked inside by C_blk |
| lo | in | vdd (AC-coupled) | LO input, 1.2 GHz, 0 dBm from 50 ohm, AC-coupled inside into a self-biased inverter |
| if_out | out | vdd | IF output into 2 pF in parallel with 5 kohm, biased near vdd/2 |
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
| LO level, available from 50 ohm | -9 | 0 | +6 | dBm |
| Clock | | 20 | | MHz |
| iref | | 10 | | uA |
| IF load | | 2 pF in parallel with 5 kohm | | |

The LO range is where the model records show the gain within 0.2 dB of its 0 dBm value (doc/model_records.md). The RF level is the specification's. The IF load's pole is at 15.9 MHz, below the IF.

## Key parameters

Minimum and maximum are over the five corners of the specification (tt 1.8 V 27 C; ss 1.62 V -40 C and 85 C with R and C high; ff 1.98 V -40 C and 85 C with R and C low), typical is tt. All figures are from the sign-off run of the released configuration, `signoff run signoff/prasubharmonic.toml`, unless a line names another run.

| Parameter | Minimum | Typical (tt) | Maximum | Unit | Worst corner | View | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain, IF output over RF pin, 25 MHz | 1.01 | 7.25 | 7.25 | dB | ss_hot | extracted | mixer |
| Conversion gain, model | 1.11 | 7.33 | 7.33 | dB | ss_hot | model | model |
| Model against transistors | 0.04 | 0.14 | 0.20 | dB | ff_hot | model and extracted | model |
| Gain step per code at the held code | 0.30 | 0.39 | 0.53 | dB | ss_cold | model | model |
| Held code | 14 | 24 | 39 | | | extracted, with logic | mixer |
| Gate amplitude | 0.123 | 0.227 | 0.273 | V | ss_hot | extracted | model |
| Pumped mean conductance g0 | 3.84 | 8.69 | 10.2 | mS | ss_hot | model | model |
| LO at the rf pin, eight mismatch samples | -83.4 | -81.3 (nominal) | -71.4 | dBm | tt sample 2 | extracted | mixer |
| LO at the rf pin, nominal | -84.4 | -81.3 | -69.1 | dBm | ss_cold | extracted | mixer |
| Supply current, LO running | 1.93 | 2.64 | 3.22 | mA | tt (the only corner with a limit) | extracted | mixer |
| Calibration time from reset | 50 | 50 | 50 | cycles | | extracted, with logic | calib |
| IF amplifier input noise at 25 MHz | 1.90 | 2.37 | 2.86 | nV/rtHz | ss_hot | schematic, .noise | ifamp_noise |
| IF amplifier phase margin | 68.4 | 73.3 | 79.0 | deg | ss_cold | schematic amplifier, extracted source | ifamp_loop |
| LO splitter input stage phase margin | 76.7 | 83.4 | 91.0 | deg | ss_hot | extracted | losplit_loop |
| IF amplifier start-up | 342 | 638 | 638 | ns | tt | schematic | startup |
| Gate third harmonic | 0.74 | 0.74 | 1.58 | % | ff_cold | extracted | gate_shape |
| Double-sideband noise figure (estimate) | 23.5 | 24.9 | 25.2 | dB | ff_hot | model with .noise | model |
| IIP3 (core, amplifier taken as linear) | -9.1 | -4.5 | -2.5 | dBm | ss_cold | model | model |
| 1 dB compression, RF available power | -15.0 | -12.5 | -12.5 | dBm | ss_hot, ff_cold | model | model_records (tt, ss_hot, ff_cold) |

The supply current is bounded at tt only. The other corners' figures (1.93 mA at ss_cold to 3.22 mA at ff_hot) are printed by the mixer bench and judged by no row. The compression point comes from `make model-records` at three corners only.

## Every row

Every row of the sign-off configuration, from `signoff run signoff/prasubharmonic.toml`, with its worst figure over the five corners. "Extracted" means the bench simulated the extracted mixer_core and lo_splitter and the schematics of the other blocks.

| Row | Limit | Worst | Corner | View | Status |
|---|---|---|---|---|---|
| function_tt | at least -3 dB | 7.25 dB | tt | extracted | met |
| conv_gain | at least -3 dB | 1.01 dB | ss_hot | extracted | met |
| cg_spread_db (goal) | at most 3 dB | 6.24 dB | ss_hot to tt | extracted | missed after three recorded attempts, pending |
| conv_gain_high (stretch) | at most 0 dB | 7.25 dB | tt | extracted | missed, printed only |
| lo_leak | at most -45 dBm | -71.4 dBm | tt sample 2 | extracted | met |
| supply_current | at most 2.8 mA | 2.64 mA | tt | extracted | met |
| cal_time | at most 64 cycles | 50 cycles | every corner | extracted, with logic | met |
| if_noise | at most 3 nV/rtHz | 2.86 nV/rtHz | ss_hot | schematic, .noise | met |
| if_phase_margin | at least 55 deg | 68.4 deg | ss_cold | schematic amplifier, extracted source | met |
| losplit_phase_margin | at least 55 deg | 76.7 deg | ss_hot | extracted | met |
| ifamp_startup | at most 1000 ns | 638 ns | tt | schematic | met |
| losplit_startup | at most 1000 ns | 0 ns | every corner | extracted | met |
| model_agree | at most 1 dB | 0.20 dB | ff_hot | model against extracted | met |
| nf_dsb (stretch) | at most 14 dB | 25.2 dB | ff_hot | model, estimated from .noise | missed, printed only |
| iip3 (stretch) | at least 0 dBm | -9.1 dBm | ss_cold | model | missed, printed only |
| logic_bench | 0 failures | 0 | no corner | RTL in Icarus | met |
| logic_cases | at least 64 | 64 | no corner | RTL in Icarus | met |
| logic_reset | 0 unknown outputs | 0 | no corner | RTL in Icarus | met |
| flow_violations | 0 | 0 | slow and fast Liberty | routed sky130hd | met |
| flow_setup_slow | at least 0 ns | 9.47 ns | ss_100C_1v60, 5 % derate | routed sky130hd | met |
| flow_hold_slow | at least 0 ns | 0.643 ns | ss_100C_1v60, 5 % derate | routed sky130hd | met |
| flow_setup_fast | at least 0 ns | 9.77 ns | ff_n40C_1v95, 5 % derate | routed sky130hd | met |
| flow_hold_fast | at least 0 ns | 0.163 ns | ff_n40C_1v95, 5 % derate | routed sky130hd | met |
| gate_h3 (project) | at most 4 % | 1.58 % | ff_cold | extracted | met |
| cmp_decisions (project) | 16 of 16 | 16 | every corner | schematic | met |
| gate_swing (project) | within 10 % | -48.5 % | ss_hot | extracted | missed, pending |
| gate_h2 (project) | at most 1.5 % | 9.35 % | ss_cold | extracted | missed, pending |
| swing_phase_margin (project) | at least 55 deg | 19.5 deg | tt; no crossover at ss_cold, ss_hot | extracted | missed, pending |
| swing_startup (project) | at most 1000 ns | no figure | ss_cold, ss_hot | extracted | missed, pending |
| core_lo_leak (mixer_core) | at most -45 dBm | met | eight samples | extracted core alone | met |
| splitter_startup (lo_splitter) | at most 1000 ns | no figure | ss_cold | extracted splitter alone | missed, pending |

The drawn cells' own configurations (signoff/mixer_core.toml and signoff/lo_splitter.toml) also pass DRC in Magic and KLayout, LVS in netgen and extraction. Four planted faults are caught: the comparator's inputs swapped (cal_time), the replica's fingers drawn 1 um wide (model_agree, 2.8 to 4.1 dB over the corners), the lo_p feed under C_blk (core_lo_leak) and the search deciding its LSB first (logic_bench).

## Views

| View | Files | Made by |
|---|---|---|
| Schematics | spice/mixer_core.spice, lo_splitter.spice, if_amplifier.spice, gate_bias.spice, strongarm.spice; the top level spice/prasubharmonic.spice | hand-written SPICE |
| Layout scripts | layout/mixer_core.py, layout/lo_splitter.py, layout/kitcells.py | `make layout` writes build/gds/mixer_core.gds and lo_splitter.gds (not committed) |
| Extracted netlists | build/extracted/mixer_core.spice, lo_splitter.spice (not committed); each run folder's cells.spice | `signoff extract signoff/mixer_core.toml mixer_core`; every sign-off run extracts them again |
| Model | python/prasubharmonic/model.py | fitted per corner by benches/model.py |
| RTL | rtl/sar_search.sv, rtl/sar_cosim.sv (the d_cosim wrapper) | `make vlib` builds build/vlib/sar_cosim.so |
| Flow | flow/config.mk, constraint.sdc, post_cts.tcl, padding.tcl, timing.tcl, run.py | `make flow` |
| Benches | benches/*.sp (ngspice decks), benches/*.py (command benches), benches/sar_search_tb.sv and sar_reset_tb.sv | signoff/prasubharmonic.toml lists them |
| Configurations | signoff/prasubharmonic.toml (kind models, every row), signoff/mixer_core.toml and lo_splitter.toml (kind analog, the drawn cells) | |

## Curves

### Gain by corner

![Conversion gain by corner, schematic and extracted](sheet_gain_by_corner.png)

The mixer bench from reset at each corner, with every block from its schematic and with the core and splitter extracted (`make sheet-plots`, doc/sheet_runs.md). The extracted bars are the figures of the conv_gain row.

### Gain against LO power, RF power and IF

![Gain against LO power](model_lo_power.png) ![Gain and third-order products against RF power](model_rf_power.png)

![Gain against IF](model_if_frequency.png) ![Gain over every code](model_codes.png)

From `make model-records` (doc/model_records.md). The LO curve has a transistor transient at each point, with the model beside it. The RF and IF curves and the gain over every code are the model's alone, fitted at the same corner in the same run.

The gain does not move with the LO level from -9 to +6 dBm (7.43 to 7.48 dB on the transistors at tt), because the splitter squares the LO and the swing loop sets the gate amplitude (0.225 to 0.227 V). Below about -10 dBm the input inverter no longer squares the LO. At -12 dBm the gates see 5 mV and the gain falls to -39 dB.

On the model, the gain is 1 dB down at -12.5 dBm of RF at tt, and IIP3 is -4.5 dBm at tt and -9.1 dBm at ss_cold. Both leave out the IF amplifier's own distortion. The IF response is within 1 dB of its peak from about 6 to 45 MHz, set below by C_c and the amplifier's AC coupling and above by the IF load's pole and the low-pass after the drain.

The gain over every code shows where the calibration sits. At each of the three corners run, the held code lies above the code of highest gain, on the falling side of the curve (24 against 15 at tt, 14 against 11 at ss_hot, 39 against 32 at ff_cold). At its best code ss_hot would still give only 1.57 dB against 9.05 dB at tt, because its gates swing 0.12 V against 0.23 V, so moving the calibration point alone cannot close the gain spread.

### IF output spectrum

![IF output spectrum at tt](sheet_if_spectrum_tt.png)

The IF output at tt over the mixer bench's window, schematic and extracted, from the product tone extractor. The IF's second harmonic at 50 MHz is 43 dB down on the extracted run. The bins at 12.5 and 37.5 MHz are the running 20 MHz calibration clock leaking into a window that is not a whole number of its periods, and the floor is window leakage, since ngspice devices make no noise in a transient.

### IF amplifier noise

![IF amplifier input-referred noise](sheet_ifamp_noise.png)

The amplifier's own input-referred noise from .noise at tt and ss_hot, with the running mixer's source resistance in place (schematic amplifier, extracted source). It is under 3 nV/rtHz above about 10 MHz at tt and 20 MHz at ss_hot, and rises at low frequency because the amplifier's gain falls there.

### Mismatch

![Gain against LO leakage under mismatch](sheet_mismatch_tt.png)

The nominal run and the eight fixed-seed mismatch samples of the lo_leak row at tt. Each sample calibrates on its own, so its code (23 to 26) and gain move with the replica, the DAC and the comparator as well as with the switches.

### Layouts

![mixer_core layout](mixer_core_layout.png) ![lo_splitter layout](lo_splitter_layout.png)

## Open rows and what was not run

Open rows, each in signoff/pending with its reason:
- The gain spread is 6.24 dB against 3 dB. With the splitter drawn, the wiring on its ladders and on lo_p leaves the swing loop at the top of its tail current at ss_hot and ss_cold, where the gates see 0.12 and 0.13 V. Three attempts are recorded in doc/failures.md, and the best, 2.01 dB, was with the splitter's schematic. The decomposition is in doc/gain_spread.md.
- gate_swing, gate_h2, swing_phase_margin and swing_startup (project rows on the swing loop) and splitter_startup on the splitter alone: the loop is railed at the slow corners, has 19.5 to 28.9 degrees of phase margin where it is not, and settles in over 1000 ns at ss_cold and ss_hot.
- The stretch rows conv_gain_high, nf_dsb and iip3 are printed and gate nothing. The noise figure is high because the voltage-mode IF puts the 1.2 kohm R_lp's own noise at the amplifier's input, while the source's noise arrives there only through the conversion.
- The changes from the plan (doc/plan_changes.md) have not been reviewed.

Not run:
- Mismatch at corners other than tt, for lo_leak and for the comparator (doc/strongarm_offset.md covers tt and ss_cold).
- The crossings of the design as drawn for gain_split, and the fifth crossing of the design review. doc/crossings.md has the rest.
- The model records at ss_cold and ff_hot, and a transistor check of the model's linearity (no two-tone transient was run).
- LVS of the routed search logic (the flow's own LVS target fails as installed), and timing of it by the sign-off tool, which judges this configuration as kind models. The slacks come from the flow script's own OpenROAD sessions (doc/flow.md).
- The IF spectrum and the noise sweep at corners other than tt (and ss_hot for noise).

## Departures from the specification's description

- The gate drive. The specification has the splitter AC-coupled into the gates. The IP squares the LO as described, then shapes each phase through a three-section RC ladder and re-amplifies it with a linear NMOS pair whose current a swing loop trims, with a header on the square drivers' supply. It is still AC-coupled into each gate through a cap_mim_m3_1 (C_lo). The squares alone would make the conversion follow the drivers' edges (doc/plan_changes.md, Gate drive).
- The IF amplifier's gain is about 18.5 dB rather than the plan's 14 dB, because R_lp had to be 1.2 kohm to stay well above the pumped 1/g0, which runs from 98 ohm at ff_hot to 260 ohm at ss_hot (model bench).
- The model's channel current is the triode expansion with mobility degradation written with a smooth subthreshold knee (the EKV form, v_eff = 2 n phi_t ln(1 + exp((v_gs - V_t)/(2 n phi_t)))), because the calibration holds the switches near threshold, where the plain triode form carries no current for half the LO period. Well above threshold it is the specification's expansion.
- The noise figure is estimated with the switches held at their mean conductance in a .noise run, because ngspice has no periodic noise analysis.
