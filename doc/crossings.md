# Crossings

The specification's ranges allow the supply, the temperature and the passives to sit against the transistor corner. `make crossings` runs each block's shortest bench once at four such crossings (crossings/crossings.toml, which includes the sign-off configuration and adds these corners, so CI does not run them). Every figure below comes from one run of it on the drawn design, with mixer_core and lo_splitter extracted (`signoff sim crossings/crossings.toml ... --corner ss_hv_cold_phigh,ff_lv_hot_plow,ss_lv_hot_plow,ff_hv_cold_phigh --samples 0`, results in build/crossings).

| Crossing | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hv_cold_phigh | slow | 1.98 V | -40 C | high |
| ff_lv_hot_plow | fast | 1.62 V | 85 C | low |
| ss_lv_hot_plow | slow | 1.62 V | 85 C | low |
| ff_hv_cold_phigh | fast | 1.98 V | -40 C | high |

## Rows of the specification

| Figure (row) | Limit | ss_hv_cold_phigh | ff_lv_hot_plow | ss_lv_hot_plow | ff_hv_cold_phigh |
|---|---|---|---|---|---|
| Conversion gain, mixer (conv_gain) | at least -3 dB | 4.42 | 5.08 | 4.21 | 6.98 |
| Calibrated code, mixer | | 25 | 26 | 36 | 17 |
| LO at the rf pin, nominal (dBm) | | -70.4 | -79.5 | -81.2 | -89.3 |
| Supply current, mixer (mA) | bounded at tt only | 2.73 | 2.45 | 2.31 | 2.83 |
| cal_cycles, calib (cal_time) | at most 64 | 50 | 50 | 50 | 50 |
| Held code and swept crossing, calib | within one | 25 / 26 | 26 / 26 | 36 / 36 | 17 / 17 |
| en_nv, ifamp_noise (if_noise) | at most 3 nV/rtHz | 1.98 | 2.82 | 2.71 | 2.01 |
| pm_deg, ifamp_loop (if_phase_margin) | at least 55 deg | 72.7 | 78.9 | 64.1 | 83.1 |
| pm_deg, losplit_loop (losplit_phase_margin) | at least 55 deg | 78.6 | 86.3 | 72.4 | 93.0 |
| ifamp_settle_ns, startup (ifamp_startup) | at most 1000 ns | 681 | 509 | 385 | 862 |
| losplit_settle_ns, startup (losplit_startup) | at most 1000 ns | 0 | 0 | 0 | 0 |

Every row of the specification that these benches carry holds at the four crossings. The gain over the five corners and four crossings together runs from 1.01 dB (ss_hot) to 7.25 dB (tt). The design review's T4 case, where the mixer bench gave no value at two crossings, is closed: the bench gave a figure at all four.

## Project rows

| Figure (row) | Limit | ss_hv_cold_phigh | ff_lv_hot_plow | ss_lv_hot_plow | ff_hv_cold_phigh |
|---|---|---|---|---|---|
| h3_pct, gate_shape (gate_h3) | at most 4 % | 0.92 | 1.15 | 1.05 | 0.74 |
| h2_pct, gate_shape (gate_h2) | at most 1.5 % | 3.88 | 7.05 | 8.89 | 2.79 |
| Gate swing (V), gate_shape | | 0.238 | 0.201 | 0.197 | 0.236 |
| swing_err_pct, gate_shape (gate_swing) | within 10 % | +53.1 | -15.9 | -17.4 | +51.6 |
| pm_deg, swing_loop (swing_phase_margin) | at least 55 deg | 9.7 | no value | no value | no value |
| settle_ns, splitter_startup (swing_startup) | at most 1000 ns | no value (trim 1584 ns) | 564 | 655 | no value |
| correct, strongarm (cmp_decisions) | 16 | 16 | 16 | 16 | 16 |

gate_h3 holds at every crossing, where the first cut gave 4.19 % at ff_hv_cold_phigh. The rows that fail at the five corners fail here too, and they are listed in signoff/pending. At the two cold crossings with passives high the swing in gate_shape is half again over its target. gate_shape starts from an operating point with the LO running and measures after 200 ns, and at these two crossings the loop's integrator takes longer than that to come down (splitter_startup: trim settles in 1584 ns at ss_hv_cold_phigh), so this is the loop's slow start-up of the swing_startup row rather than a second fault. The swing loop's probe bench gave no crossover at three crossings for the same reason.

## Not run

The decomposition bench gain_split was part of the same run and was stopped unfinished to free the machine for CI, so the crossing columns of the two paths of T1 in the gain spread record are the second attempt's (schematic). The other benches had all finished, and their figures above were read from their run folders. Mismatch was not run at any crossing. The design review's fifth case (slow, 1.62 V, -40 C, passives low) is not one of the four crossings here and was not run.
