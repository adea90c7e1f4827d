# Datasheet curves from transistor runs

The datasheet's curves that come from circuit runs are made by `make sheet-plots`. It runs the mixer and ifamp_noise benches with `signoff sim` into build/sheet/ (three ngspice jobs at a time) and then `python3 -m prasubharmonic.sheet_plots doc`, which reads those run folders and writes the PNGs below. The PNGs are generated files, committed with their generator, which each names in its PNG metadata. None of these runs is part of CI.

"Extracted" means that mixer_core and lo_splitter were simulated from Magic's capacitance-only extraction of their layouts and every other block from its schematic, as in the sign-off run. "Schematic" means every block from its schematic (`--schematic`). The script checks each run's cells.spice for the view it expects and refuses a run that does not match.

## Runs

Every run was made on 2026-12-23 (UTC) with `signoff sim signoff/prasubharmonic.toml`, followed by the bench, the options listed and `-j 3`.

| PNG | Bench and options | Output folder | View | Corners | Wall time |
|---|---|---|---|---|---|
| sheet_gain_by_corner.png, sheet_if_spectrum_tt.png | `mixer --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` | build/sheet/mixer_extracted | extracted | the five | 3 min 59 s |
| sheet_gain_by_corner.png, sheet_if_spectrum_tt.png | `mixer --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --schematic` | build/sheet/mixer_schematic | schematic | the five | 4 min 58 s |
| sheet_mismatch_tt.png | `mixer --corner tt` (the nominal run and the lo_leak row's eight fixed-seed samples) | build/sheet/mixer_samples | extracted | tt | 7 min 27 s |
| sheet_ifamp_noise.png | `ifamp_noise --corner tt,ss_hot` | build/sheet/ifamp_noise | amplifier schematic, pumped source extracted | tt, ss_hot | 1 min 34 s |

The script itself takes about 3 s. The mixer runs print the stretch row conv_gain_high as missed, and, because `--corner` runs each row at every corner listed, supply_current as missed at the fast corners, which its typical-only limit does not cover. `signoff sim` then exits non-zero. The make target ignores that status, and the script refuses any run that left no figure.

## Conversion gain by corner

sheet_gain_by_corner.png shows conv_gain (cg_db of the mixer bench, after calibration) from each run's spec/values.csv, one bar pair per corner.

| Corner | Schematic (dB) | Extracted (dB) | Extracted less schematic (dB) |
|---|---|---|---|
| tt | 4.58 | 7.25 | +2.68 |
| ss_cold | 0.73 | 4.77 | +4.04 |
| ss_hot | 5.19 | 1.01 | -4.18 |
| ff_cold | 5.44 | 6.81 | +1.37 |
| ff_hot | 4.40 | 5.82 | +1.42 |
| Spread | 4.71 | 6.24 | |

Every value meets the specification's -3 dB. The spread misses its 3 dB goal in both views, and the two views do not rank the corners alike (ss_cold is the lowest on the schematic, ss_hot once extracted). The extracted tt and ss_hot figures and the extracted spread equal those of the sign-off run in the README (7.25 dB, 1.01 dB and 6.24 dB). The schematic of a drawn cell carries no wire-load estimate, so the schematic bars are not the first-cut schematic figures either.

## IF output spectrum at tt

sheet_if_spectrum_tt.png shows if_out at tt over the mixer bench's 80 ns window, read from mixer_wave.txt and mixer_window.txt with the product tone extractor (python/prasubharmonic/tones.py) at every multiple of 12.5 MHz up to 2.5 GHz. The IF and the three largest other bins are marked.

| View | IF, 25 MHz (dBV) | Largest other bins (dBV) |
|---|---|---|
| schematic | -31.7 | 50 MHz -78.8, 12.5 MHz -84.8, 2425 MHz -85.0 |
| extracted | -29.9 | 50 MHz -73.0, 37.5 MHz -78.9, 12.5 MHz -79.9 |

The 50 MHz bin is the IF's second harmonic (43 dBc extracted) and 2425 MHz is the RF feeding through. The 12.5 and 37.5 MHz bins are not mixer products. The 20 MHz calibration clock keeps running through the window, which is not a whole number of its periods, so its feedthrough leaks into the bins beside it. A least-squares fit of 20, 25, 40, 50 and 75 MHz over the extracted window, made once by hand and not by the script, put that 20 MHz part near -70 dBV. ngspice devices make no noise in a transient run, so the floor of this plot is window leakage, not noise.

## IF amplifier noise

sheet_ifamp_noise.png shows the amplifier's own input-referred noise from 1 MHz to 1 GHz at tt and ss_hot. benches/ifamp_noise.sp now ends with a sweep (10 points a decade) that uses the same subtraction as its 25 MHz figure: the total at if_out, less the pumped source's Thevenin noise times the gain, less the load, over the gain. It writes ifamp_noise_sweep.txt in the run folder. Its printed figures did not change: en_nv was 2.37274 nV/rtHz at tt before and after the edit (`signoff sim signoff/prasubharmonic.toml ifamp_noise --corner tt`), and every other printed line was equal too. The sweep adds about 30 s to the bench at each corner.

| Corner | en_nv at 25 MHz, printed (nV/rtHz) | Sweep near 25 MHz | At 1 MHz | Least, and where | At or under 3 nV/rtHz from |
|---|---|---|---|---|---|
| tt | 2.373 | 2.373 | 14.9 | 1.88 at 400 MHz | 10 MHz |
| ss_hot | 2.864 | 2.864 | 14.5 | 2.31 at 316 MHz | 20 MHz |

The limit holds at 25 MHz, where the specification sets it. Below about 10 MHz (tt) and 20 MHz (ss_hot) the noise rises over 3 nV/rtHz, because the input coupling takes the gain from 18.4 dB at 25 MHz down to 10.6 dB at 1 MHz (tt). The printed en_nv is marked on each curve at 25 MHz.

## Mismatch samples

sheet_mismatch_tt.png plots the conversion gain against the LO at the rf pin for the nominal run and the eight fixed-seed mismatch samples at tt, read from each run's deck log (code) and post log (cg_db, lo_rf_dbm).

| Sample | Code | Conversion gain (dB) | LO at the rf pin (dBm) |
|---|---|---|---|
| nominal | 24 | 7.25 | -81.3 |
| 1 | 24 | 7.17 | -75.4 |
| 2 | 24 | 7.39 | -71.4 |
| 3 | 26 | 6.26 | -74.5 |
| 4 | 24 | 7.64 | -75.5 |
| 5 | 24 | 7.60 | -75.0 |
| 6 | 24 | 6.85 | -79.5 |
| 7 | 23 | 5.85 | -79.5 |
| 8 | 23 | 7.22 | -83.4 |

The worst leakage, -71.4 dBm in sample 2, is 26 dB inside the -45 dBm limit. The samples equal those of the sign-off run in the mismatch record.

## What was not run

- Mismatch at any corner but tt, and mismatch on the schematic.
- The spectrum at any corner but tt.
- The noise sweep at ss_cold, ff_cold and ff_hot, and with the pumped source from the schematic (the noise bench's source uses the extracted core and splitter, as sign-off does).
- Any crossing.
- The two layout PNGs (mixer_core_layout.png, lo_splitter_layout.png) were not remade. They come from `make layout-png`.
