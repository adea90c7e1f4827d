# Mismatch samples

The lo_leak row runs the whole circuit (mixer bench, from reset) under eight fixed-seed mismatch samples at tt, with mixer_core and lo_splitter extracted. Each sample calibrates on its own, so the held code and the gain move with the replica, the DAC and the comparator as well as with the switches. The figures below are from the sign-off run `signoff run signoff/prasubharmonic.toml` (build/signoff/prasubharmonic/spec/mixer/tt_sample_N), each sample's run log and post.

| Sample | Code | Conversion gain (dB) | LO at the rf pin (dBm) | Supply (mA) |
|---|---|---|---|---|
| nominal | 24 | 7.25 | -81.3 | 2.64 |
| 1 | 24 | 7.17 | -75.4 | 2.61 |
| 2 | 24 | 7.39 | -71.4 | 2.68 |
| 3 | 26 | 6.26 | -74.5 | 2.58 |
| 4 | 24 | 7.64 | -75.5 | 2.65 |
| 5 | 24 | 7.60 | -75.0 | 2.67 |
| 6 | 24 | 6.85 | -79.5 | 2.61 |
| 7 | 23 | 5.85 | -79.5 | 2.47 |
| 8 | 23 | 7.22 | -83.4 | 2.69 |

The worst LO leakage is -71.4 dBm, 26 dB inside the -45 dBm limit. The code stays within 23 to 26 and the gain within 5.85 to 7.64 dB. The supply figure in mismatch is not judged (the row bounds it at the nominal tt run only), and no sample exceeds 2.8 mA.

An earlier version of the swing loop (reference follower 1.5 times the detector width) failed in sample 7 of the same run: the loop rested with the tail off and the mixer gave -47.7 dB. That case and its fix are in the design failures. The mismatch samples cover tt only; mismatch at the other corners was not run.
