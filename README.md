# prasubharmonic

prasubharmonic is a 2.4 GHz sub-harmonically pumped resistive downconversion mixer for low-IF ISM receivers on SKY130. Two nfet_01v8 switches share a drain node at the RF input and are pumped in antiphase from a 1.2 GHz LO, so their conductance toggles at 2.4 GHz and a 2.425 GHz RF tone lands at 25 MHz. Because the LO sits at half the RF, its self-mixing stays out of the baseband. The IP contains its LO splitter, a shunt-feedback IF amplifier into 2 pF || 5 kohm, and a gate-bias calibrator that holds the switches at the same point of their conduction curve at start-up: a replica switch is servoed against a kit resistor by a 6-bit PMOS DAC, a StrongARM comparator and a SystemVerilog successive-approximation search.

Every analog block is transistors, the search is co-simulated through ngspice's d_cosim with Verilator, and the whole circuit calibrates from reset and downconverts at every corner. The mixer core and the LO splitter are drawn (gdstk scripts placing Magic's kit devices), pass DRC in Magic and KLayout and LVS in netgen, and every whole-circuit bench simulates their capacitance-only extraction. The IF amplifier, the calibrator and the comparator are simulated from their schematics.

## Block diagram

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
 rep, tgt --> strongarm (PMOS input) --> sar_search (SystemVerilog, d_cosim) --> d0..d5, strobe, done
```

## Results

Every figure below comes from `signoff run signoff/prasubharmonic.toml`, the run CI makes, at the five corners of the specification (tt 1.8 V 27 C, ss_cold 1.62 V -40 C, ss_hot 1.62 V 85 C, ff_cold 1.98 V -40 C, ff_hot 1.98 V 85 C), with mixer_core and lo_splitter extracted from their layouts and the other blocks from their schematics. The LO leakage row also runs eight fixed-seed mismatch samples at tt. "Extracted" below means the bench ran on the extracted mixer_core and lo_splitter.

| Row | Limit | Worst | Where | Range over the corners | View | Status |
|---|---|---|---|---|---|---|
| Conversion gain at typical (function_tt) | at least -3 dB | 7.25 dB | tt | | extracted | met |
| Conversion gain after calibration (conv_gain) | at least -3 dB | 1.01 dB | ss_hot | 1.01 to 7.25 dB | extracted | met |
| Gain spread over the corners (cg_spread_db, goal) | at most 3 dB | 6.24 dB | | | extracted | missed after three recorded attempts, pending |
| Highest gain (conv_gain_high) | at most 0 dB | 7.25 dB | tt | | extracted | stretch row that reads the highest gain for the spread goal; its 0 dB bar gates nothing |
| LO at the RF pin under mismatch (lo_leak) | at most -45 dBm | -71.4 dBm | tt sample 2 | -83.4 to -71.4 dBm | extracted | met |
| Supply current with the LO running (supply_current) | at most 2.8 mA | 2.64 mA | tt | | extracted | met |
| Calibration time (cal_time) | at most 64 cycles | 50 cycles | every corner | | extracted, with logic | met |
| IF amplifier noise at 25 MHz (if_noise) | at most 3 nV/rtHz | 2.86 nV/rtHz | ss_hot | 1.90 to 2.86 | schematic, .noise | met |
| IF amplifier phase margin (if_phase_margin) | at least 55 deg | 68.4 deg | ss_cold | 68.4 to 79.0 | schematic amplifier, extracted source | met |
| LO splitter phase margin (losplit_phase_margin) | at least 55 deg | 76.7 deg | ss_hot | 76.7 to 91.0 | extracted | met |
| IF amplifier start-up (ifamp_startup) | at most 1000 ns | 638 ns | tt | 342 to 638 | schematic amplifier | met |
| LO splitter start-up (losplit_startup) | at most 1000 ns | 0 ns | every corner | | extracted | met |
| Gate third harmonic (gate_h3, project row) | at most 4 % | 1.58 % | ff_cold | 0.74 to 1.58 | extracted | met |
| Comparator decisions (cmp_decisions, project row) | 16 of 16 | 16 | every corner | | schematic | met |
| Gate swing against its target (gate_swing, project row) | within 10 % | -48.5 % | ss_hot | -48.5 to +14.4 | extracted | missed, pending |
| Gate second harmonic (gate_h2, project row) | at most 1.5 % | 9.35 % | ss_cold | 3.31 to 9.35 | extracted | missed, pending |
| Swing loop phase margin (swing_phase_margin, project row) | at least 55 deg | 19.5 deg | tt | 19.5 to 28.9; no crossover at ss_cold, ss_hot | extracted | missed, pending |
| Swing loop start-up (swing_startup, project row) | at most 1000 ns | no figure | ss_cold, ss_hot | 207 to 513 ns at the others | extracted | missed, pending |
| Model against transistors (model_agree) | at most 1 dB | 0.20 dB | ff_hot | 0.04 to 0.20 dB | model against extracted | met |
| Double-sideband noise figure (nf_dsb, stretch) | at most 14 dB | 25.2 dB | ff_hot | 23.5 to 25.2 dB | model, estimated from .noise | missed, printed only |
| IIP3 (iip3, stretch) | at least 0 dBm | -9.1 dBm | ss_cold | -9.1 to -2.5 dBm | model | missed, printed only |
| Search logic through the OpenROAD flow (flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast) | no violation, slack at least 0 ns | 0 violations, setup 9.47 ns (slow), hold 0.163 ns (fast) | slow and fast Liberty | setup 9.47 to 9.77 ns, hold 0.163 to 0.643 ns | routed sky130hd, 5 % derate | met |
| Logic bench (logic_bench, logic_cases) | 0 failures, at least 64 codes | 0 failures, 64 codes | no corner | 13 resets mid-search, 384 contrary-comparator cases | RTL in Icarus | met |
| Reset test (logic_reset) | 0 unknown outputs | 0 | no corner | | RTL in Icarus | met |

The model bench fits the switch model at each corner from one finger's DC sweeps and compares its conversion gain with a transistor run of the splitter, extracted core and amplifier made in the same bench; the model and its records are in doc/model_records.md. The flow is described in doc/flow.md. The datasheet, with the pin table, key parameters over the corners and the main curves, is doc/datasheet.md.

The drawn cells' own configurations, `signoff/mixer_core.toml` and `signoff/lo_splitter.toml`, pass DRC, LVS and extraction. The core's LO leakage alone under eight mismatch samples (core_lo_leak) is met, and the planted layout fault (the lo_p feed routed under C_blk) is caught by it. The splitter's start-up alone (splitter_startup) gives no figure at ss_cold and is pending.

The gain spread is the open problem. The swing loop holds the gate swing at the corners it can reach, but with the splitter drawn the wiring on its ladders and on lo_p leaves the loop at the top of its range at ss_hot and ss_cold, where the gates see 0.12 and 0.13 V. With the splitter's schematic and the extracted core the same loop gave 2.01 dB. The decomposition, the three attempts and what they left are in doc/gain_spread.md and doc/failures.md, the crossings in doc/crossings.md, the comparator's offset in doc/strongarm_offset.md and the mismatch samples in doc/mismatch.md.

![Conversion gain by corner](doc/gain_by_corner.png) ![IF output at tt](doc/if_output_tt.png)

The two plots are generated by `PYTHONPATH=python python3 -m prasubharmonic.plots build/signoff/prasubharmonic doc` from the same sign-off run (extracted cells). The layouts are in doc/mixer_core_layout.png and doc/lo_splitter_layout.png, generated by `make layout-png`.

## Getting started

On a fresh machine, from a clone of this repository, two commands do all the set-up (they install the Debian and Python packages the project uses, build the device tables and the Verilator library from source, and run):

```
make mixer     # the main job: the whole circuit at typical, printing its figures
make check     # the tests: pytest, the layouts, then signoff run on every configuration in signoff/
```

`make sim BENCH=calib CORNER=ss_cold` runs one bench at one corner. `make crossings` runs each block's shortest bench at the four crossings of the supply, temperature and passives ranges (crossings/crossings.toml, not run by CI), and `make offset` the comparator's offset under 30 mismatch samples (records/strongarm_offset.toml). `make flow` takes the search logic through the stock OpenROAD flow on sky130hd and prints its violations and slack (build/flow, about 1.5 minutes). `make model-records` runs the model's curves at tt (doc/model_records.md). `make sheet-plots` runs the mixer and noise benches behind the datasheet's curves and regenerates the doc/sheet_*.png plots (doc/sheet_runs.md lists the runs). `make tables` rebuilds the gm/ID and inverter delay tables (`build/tables`, generated by `python/prasubharmonic/tables.py`, not committed).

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
