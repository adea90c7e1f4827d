# IF amplifier noise sweep

The first stage was chosen from this sweep. Each candidate device is biased alone at 450 uA (the first stage's current is 0.27 to 1.1 mA over the corners and 0.55 mA at tt), with its drain at half the supply, and `.noise` gives its channel (thermal) and flicker (1/f) drain-current noise at 25 MHz. Both are referred to the gate by dividing by gm, so the columns are in nV/rtHz and compare directly with the 3 nV/rtHz limit. The last column is the ratio of the two densities (amplitudes, not powers).

The table below is the output of

```
PYTHONPATH=python python3 -m prasubharmonic.noise_sweep tt ss_cold ss_hot ff_hot
```

(python/prasubharmonic/noise_sweep.py, with the same model lines as the device tables). It is pasted as printed.

| Corner | Device | W/L (um) | I_D (uA) | gm (mS) | gm/I_D (1/V) | thermal | 1/f | 1/f over thermal |
|---|---|---|---|---|---|---|---|---|
| tt | nfet_01v8 | 80/0.15 | 450 | 7.10 | 15.8 | 1.67 | 3.02 | 1.81 |
| tt | nfet_01v8 | 80/0.5 | 450 | 5.34 | 11.9 | 2.49 | 2.01 | 0.81 |
| tt | nfet_01v8_lvt | 80/0.15 | 450 | 8.21 | 18.2 | 1.88 | 0.07 | 0.03 |
| tt | nfet_01v8_lvt | 160/0.15 | 450 | 9.02 | 20.0 | 1.71 | 0.04 | 0.02 |
| tt | nfet_01v8_lvt | 80/0.3 | 450 | 6.71 | 14.9 | 2.03 | 0.09 | 0.04 |
| tt | nfet_01v8_lvt | 160/0.5 | 450 | 7.01 | 15.6 | 2.01 | 0.06 | 0.03 |
| tt | pfet_01v8_lvt | 120/0.35 | 450 | 3.35 | 7.4 | 1.93 | 0.56 | 0.29 |
| tt | pfet_01v8_lvt | 240/0.35 | 450 | 4.46 | 9.9 | 1.61 | 0.41 | 0.26 |
| tt | pfet_01v8 | 240/0.18 | 450 | 6.05 | 13.4 | 1.60 | 0.21 | 0.13 |
| tt | pfet_01v8 | 120/0.15 | 450 | 5.00 | 11.1 | 1.93 | 0.33 | 0.17 |
| ss_cold | nfet_01v8 | 80/0.15 | 450 | 7.78 | 17.3 | 1.37 | 3.12 | 2.27 |
| ss_cold | nfet_01v8 | 80/0.5 | 450 | 6.09 | 13.5 | 1.98 | 1.94 | 0.98 |
| ss_cold | nfet_01v8_lvt | 80/0.15 | 450 | 9.68 | 21.5 | 1.46 | 0.06 | 0.04 |
| ss_cold | nfet_01v8_lvt | 160/0.15 | 450 | 10.91 | 24.2 | 1.32 | 0.04 | 0.03 |
| ss_cold | nfet_01v8_lvt | 80/0.3 | 450 | 7.54 | 16.8 | 1.62 | 0.08 | 0.05 |
| ss_cold | nfet_01v8_lvt | 160/0.5 | 450 | 7.92 | 17.6 | 1.60 | 0.05 | 0.03 |
| ss_cold | pfet_01v8_lvt | 120/0.35 | 450 | 4.07 | 9.0 | 1.50 | 0.58 | 0.39 |
| ss_cold | pfet_01v8_lvt | 240/0.35 | 450 | 5.42 | 12.0 | 1.23 | 0.42 | 0.34 |
| ss_cold | pfet_01v8 | 240/0.18 | 450 | 7.21 | 16.0 | 1.28 | 0.20 | 0.15 |
| ss_cold | pfet_01v8 | 120/0.15 | 450 | 6.01 | 13.4 | 1.49 | 0.30 | 0.20 |
| ss_hot | nfet_01v8 | 80/0.15 | 450 | 6.27 | 13.9 | 2.10 | 2.99 | 1.42 |
| ss_hot | nfet_01v8 | 80/0.5 | 450 | 4.73 | 10.5 | 2.97 | 2.03 | 0.69 |
| ss_hot | nfet_01v8_lvt | 80/0.15 | 450 | 7.05 | 15.7 | 2.26 | 0.08 | 0.04 |
| ss_hot | nfet_01v8_lvt | 160/0.15 | 450 | 7.72 | 17.2 | 2.06 | 0.05 | 0.02 |
| ss_hot | nfet_01v8_lvt | 80/0.3 | 450 | 5.92 | 13.2 | 2.45 | 0.10 | 0.04 |
| ss_hot | nfet_01v8_lvt | 160/0.5 | 450 | 6.23 | 13.9 | 2.41 | 0.07 | 0.03 |
| ss_hot | pfet_01v8_lvt | 120/0.35 | 450 | 3.11 | 6.9 | 2.28 | 0.56 | 0.24 |
| ss_hot | pfet_01v8_lvt | 240/0.35 | 450 | 4.12 | 9.2 | 1.92 | 0.40 | 0.21 |
| ss_hot | pfet_01v8 | 240/0.18 | 450 | 5.23 | 11.6 | 1.89 | 0.23 | 0.12 |
| ss_hot | pfet_01v8 | 120/0.15 | 450 | 4.45 | 9.9 | 2.19 | 0.34 | 0.15 |
| ff_hot | nfet_01v8 | 80/0.15 | 450 | 6.33 | 14.1 | 1.90 | 3.10 | 1.63 |
| ff_hot | nfet_01v8 | 80/0.5 | 450 | 4.92 | 10.9 | 2.91 | 2.02 | 0.70 |
| ff_hot | nfet_01v8_lvt | 80/0.15 | 450 | 7.15 | 15.9 | 2.30 | 0.07 | 0.03 |
| ff_hot | nfet_01v8_lvt | 160/0.15 | 450 | 7.73 | 17.2 | 2.11 | 0.05 | 0.02 |
| ff_hot | nfet_01v8_lvt | 80/0.3 | 450 | 6.14 | 13.7 | 2.37 | 0.09 | 0.04 |
| ff_hot | nfet_01v8_lvt | 160/0.5 | 450 | 6.40 | 14.2 | 2.35 | 0.06 | 0.03 |
| ff_hot | pfet_01v8_lvt | 120/0.35 | 450 | 2.95 | 6.5 | 2.30 | 0.52 | 0.23 |
| ff_hot | pfet_01v8_lvt | 240/0.35 | 450 | 3.95 | 8.8 | 1.94 | 0.40 | 0.20 |
| ff_hot | pfet_01v8 | 240/0.18 | 450 | 5.30 | 11.8 | 1.89 | 0.23 | 0.12 |
| ff_hot | pfet_01v8 | 120/0.15 | 450 | 4.17 | 9.3 | 2.47 | 0.36 | 0.14 |

## What it shows

The standard nfet_01v8 has about the same channel noise as the low-threshold device, but its flicker at 25 MHz is 1.4 to 2.3 times its channel noise at L = 0.15 um and still 0.7 to 1 times at 0.5 um. The low-threshold nfet_01v8_lvt has almost no flicker at 25 MHz (under 5 % of its channel noise at every length), and at 0.15 um it gives the most gm for the current. Its channel noise does not fall with length, so M1n is nfet_01v8_lvt at 0.15 um. In the cell it is 160 um wide, which raises its gm/ID at the stage's current and took the noise at ss_hot from 2.91 to 2.85 nV/rtHz against 80 um.

On the PMOS side, pfet_01v8_lvt needs L of at least 0.35 um and reaches only gm/ID 6.5 to 12 there, while pfet_01v8 at 0.18 um reaches 11.6 to 16 with about half the flicker share. The low threshold is not needed on the PMOS once its gate is split off and biased on its own, so M1p is pfet_01v8 240/0.18 um. Both devices carry one current, so the stage gets gm of both (about 18 mS at tt for 0.55 mA).

In the amplifier (ifamp_noise at ss_hot, the worst corner, 2.85 nV/rtHz) the amplifier's own noise power splits as R_f 41 %, M1n 31 %, M1p 12 %, R_1p 11 % and the rest under 3 % each. Flicker is under 1 % of it at every corner (the bench's flicker_pct).
