# prasubharmonic

prasubharmonic is a 2.4 GHz sub-harmonically pumped resistive downconversion mixer for low-IF ISM receivers on SKY130. Two nfet_01v8 switches share a drain node at the RF input and are pumped in antiphase from a 1.2 GHz LO, so their conductance toggles at 2.4 GHz and a 2.425 GHz RF tone lands at 25 MHz. Because the LO sits at half the RF, its self-mixing stays out of the baseband. The IP contains its LO splitter, a shunt-feedback IF amplifier into 2 pF || 5 kohm, and a gate-bias calibrator that holds the switches at the same point of their conduction curve at start-up: a replica switch is servoed against a kit resistor by a 6-bit PMOS DAC, a StrongARM comparator and a SystemVerilog successive-approximation search.

Every analog block is transistors, the search is co-simulated through ngspice's d_cosim with Verilator, and the whole circuit calibrates from reset and downconverts at every corner. The mixer core is drawn (a gdstk script placing Magic's kit devices), passes DRC in Magic and KLayout and LVS in netgen, and every whole-circuit bench simulates its capacitance-only extraction. The LO splitter was changed for the larger gate swing (push-pull drivers, low-threshold input stages, a swing loop that parks while the LO is idle) and has been redrawn for it (layout/lo_splitter.py, 19,709 um2), but the sign-off still simulates its schematic with wire loads estimated from its last extraction. In a scratch run with its detector taps resized for the drawing, the drawn splitter gives 0.296 V of gate swing at ss_hot and -6 dBm, under the 0.35 V of gate_swing_min, because the drawn wiring of its square path and ladder costs more drive than estimated and the drivers sit at their peak there (signoff/pending, doc/failures.md). The IF amplifier, the calibrator and the comparator are simulated from their schematics.

## Block diagram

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
 rep, tgt --> strongarm (PMOS input) --> sar_search (SystemVerilog, d_cosim) --> d0..d5, strobe, done
```

## Results

Every figure below comes from one `signoff run signoff/prasubharmonic.toml`, the run CI makes, at the five corners of the specification (tt 1.8 V 27 C, ss_cold 1.62 V -40 C, ss_hot 1.62 V 85 C, ff_cold 1.98 V -40 C, ff_hot 1.98 V 85 C). mixer_core is drawn and every bench simulates its extraction ("extracted core"). lo_splitter runs as its schematic, with wire loads estimated from its last extraction, until its drawing is taken into the sign-off; the other blocks run from their schematics. The LO leakage rows also run eight fixed-seed mismatch samples at tt. The mixer, model and gate_shape benches print no figure unless their window has settled.

| Row | Limit | Worst | Where | Range over the corners | View | Status |
|---|---|---|---|---|---|---|
| Conversion gain at typical (function_tt) | at least -3 dB | 8.10 dB | tt | | extracted core | met |
| Conversion gain after calibration (conv_gain) | at least -3 dB | 7.22 dB | ff_cold | 7.22 to 8.57 dB | extracted core | met |
| Gain spread over the corners (cg_spread_db, goal) | at most 3 dB | 1.35 dB | | | extracted core | met |
| Highest gain (conv_gain_high, stretch) | at most 0 dB | 8.57 dB | ss_cold | | extracted core | printed only |
| LO at the RF pin under mismatch (lo_leak) | at most -45 dBm | -63.6 dBm | tt sample 7 | -70.7 to -63.6 dBm over the samples | extracted core | met |
| 2 LO at the RF pin, RF idle (lo2_leak, project row) | at most -55 dBm | -55.66 dBm | tt sample 7 | -62.1 to -57.0 dBm over the corners | extracted core | met |
| Supply current with the LO running (supply_current) | at most 2.8 mA | 2.42 mA | tt | | extracted core | met |
| Calibration time (cal_time) | at most 64 cycles | 50 cycles | every corner | | with logic | met |
| IF amplifier noise at 25 MHz (if_noise) | at most 3 nV/rtHz | 2.85 nV/rtHz | ss_hot | | schematic amplifier, .noise, extracted core as source | met |
| IF amplifier phase margin (if_phase_margin) | at least 55 deg | 68.4 deg | ss_cold | 68.4 to 79.2 | schematic amplifier, extracted core as source | met |
| LO splitter input phase margin (losplit_phase_margin) | at least 55 deg | 65.7 deg | ss_cold | 65.7 to 83.4 | schematic | met |
| IF amplifier start-up (ifamp_startup) | at most 1000 ns | 638 ns | tt | 353 to 638 | extracted core | met |
| LO splitter start-up (losplit_startup) | at most 1000 ns | 0 ns | every corner | | extracted core | met |
| Model against transistors (model_agree) | at most 1 dB | 0.081 dB | ss_hot | 0.040 to 0.081 dB | model against extracted core | met |
| Gate swing window (gate_swing_min, gate_swing_max, project rows) | 0.35 to 0.55 V at -6, 0 and +6 dBm | 0.364 V (min), 0.478 V (max) | ss_cold and ss_hot at -6 dBm; ff_hot | | extracted core | met |
| Gate third harmonic (gate_h3, project row) | at most 4 % | 3.40 % | ff_cold | | extracted core | met |
| Gate second harmonic (gate_h2, project row) | at most 1.5 % | 9.06 % | ff_cold | 3.85 to 9.06 | extracted core | pending |
| Swing loop start-up (swing_startup, project row) | at most 1000 ns | 552 ns | ss_cold | 303 to 552 ns | schematic splitter | met |
| Swing loop phase margin (swing_phase_margin, project row) | at least 55 deg | 57.4 deg | ff_cold | 57.4 to 98.8 deg | schematic splitter | met |
| Comparator decisions (cmp_decisions, project row) | 16 of 16 | 16 | every corner | | schematic | met |
| Double-sideband noise figure (nf_dsb, stretch) | at most 14 dB | 26.0 dB | ff_cold | | model | printed only |
| IIP3 (iip3, stretch) | at least 0 dBm | 1.05 dBm | ff_cold | 1.05 to 4.99 dBm | model, switches only (the IF amplifier's distortion left out) | met on the model |
| Search logic through the OpenROAD flow (flow rows) | no violation, slack at least 0 ns | 0 violations, setup 9.47 ns (slow), hold 0.163 ns (fast) | | | routed sky130hd, 5 % derate | met |
| Logic bench and reset test | 0 failures, 64 codes, 0 unknowns | 0, 64, 0 | no corner | | RTL in Icarus | met |

The operating point (gate swing 0.35 to 0.55 V, 12 fingers a switch, N_rep = 13, R_t = 2 kohm) was chosen with the model, whose records at the five corners are in doc/model_records.md; doc/gain_spread.md gives the choice and the figures behind it. The open rows are listed with their reasons in signoff/pending and the attempts in doc/failures.md.

![Conversion gain by corner](doc/gain_by_corner.png) ![IF output at tt](doc/if_output_tt.png)

These two plots are of the design before this change. doc/mixer_core_layout.png and doc/lo_splitter_layout.png show the drawn cells (`make layout-png`).

## Getting started

On a fresh machine, from a clone of this repository, two commands do all the set-up (they install the Debian and Python packages the project uses, build the device tables and the Verilator library from source, and run):

```
make mixer     # the main job: the whole circuit at typical, printing its figures
make check     # the tests: pytest, the layouts, then signoff run on every configuration in signoff/
```

`make sim BENCH=calib CORNER=ss_cold` runs one bench at one corner. `make crossings` runs each block's shortest bench at the five crossings of the supply, temperature and passives ranges (crossings/crossings.toml, not run by CI), and `make offset` the comparator's offset under 30 mismatch samples (records/strongarm_offset.toml). `make flow` takes the search logic through the stock OpenROAD flow on sky130hd and prints its violations and slack (build/flow, about 1.5 minutes). `make model-records` runs the model's curves at tt (doc/model_records.md). `make lo2-floor` runs 2 LO at the rf pin from an ideal drive with the RF idle at four swings (doc/failures.md, 2 LO at the rf pin). `make sheet-plots` runs the mixer and noise benches behind the datasheet's curves and regenerates the doc/sheet_*.png plots (doc/sheet_runs.md lists the runs). `make tables` rebuilds the gm/ID and inverter delay tables (`build/tables`, generated by `python/prasubharmonic/tables.py`, not committed).

The project needs the `signoff` command, which judges the benches against the specification's limits and prints a verdict on its last line. Only SIGNOFF PASS is signed off. While items stand in `signoff/pending`, the verdict is SIGNOFF OPEN. It also needs ngspice with d_cosim, Verilator, the sky130A PDK under `$PDK_ROOT`, and the kit's standard cells, all of which are on the project's machines.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file (mixer_core, lo_splitter, if_amplifier, gate_bias, strongarm) and the top level prasubharmonic.spice |
| rtl/ | sar_search.sv and the d_cosim wrapper sar_cosim.sv |
| benches/ | ngspice decks, one a bench, and the scripts of the command benches |
| python/prasubharmonic/ | tone extractor, device tables, corner set-up, the switch model (model.py) and its record plots, the datasheet plots, the flow's report reader |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| layout/ | one gdstk script a drawn cell (`make layout` writes build/gds), the shared device helpers in kitcells.py, and plot.py, which generates doc/mixer_core_layout.png and doc/lo_splitter_layout.png |
| flow/ | the OpenROAD flow's configuration and SDC for sar_search, the post-tree repair step, the per-corner timing session and run.py |
| tests/ | pytest, with cases/ and faults/ |
| crossings/, records/ | configurations outside CI: the crossings, the comparator offset record and the model records |
| doc/ | datasheet, design review table, design failures, changes from the plan, gain spread record, crossings, mismatch, offset and model records, IF amplifier noise sweep, flow, datasheet curve runs, plots |
