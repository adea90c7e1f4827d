# StrongARM offset under mismatch

The search compares rep with tgt once per step, after seven cycles of settling, so the comparator's offset sets how far the held code can sit from the true crossing. The plan's budget is an offset under a third of the step that one code makes at rep.

## How it was measured

`make offset` runs the strongarm_offset bench (benches/strongarm_offset.sp) through records/strongarm_offset.toml, 30 fixed-seed mismatch samples at tt and 30 at ss_cold, schematic. Each sample does two things.

- The step of rep per code comes from a bench-side gate_bias (the product cell, with I_REF = 10 uA), swept over all 64 codes at DC. The step is rep at the last code where rep is above tgt, less rep at the next code.
- The offset comes from the strongarm cell alone, with rep held at 15 mV and tgt set by a 12-step bisection between 12 and 18 mV. Both inputs see the real source impedance of rep and tgt: R_t (a 1.5 kohm res_high_po, the replica's conductance at the crossing) and the drains of 13 off replica or dummy fingers (benches/cmp_source.inc, shared with the strongarm bench). Each trial is a run of its own with a single strobe after the inputs have settled, as the search fires it. A decision taken from fifty nanoseconds earlier leaves kickback on the 1.5 kohm inputs, and in a first version that fired every 50 ns the answer flipped back once after crossing (tt, sample 1), so every trial now starts from its own operating point.

The offset is referred to rep (positive when rep must exceed tgt for an "rep high" decision). The sign of the latch's split as the strobe ends is taken as its decision, because near the trip point at ss_cold the latch has not fully regenerated within the 24 ns strobe. One such run, with 0.75 mV at the input, had only 0.2 V of split at the end of the strobe, so at ss_cold inputs under about 1 mV may leave the SR latch with its previous state. The strongarm bench's half-LSB cases (1.5 mV) decide right at every corner.

## Results

| Corner | Samples | Offset mean (mV) | Offset sigma (mV) | Offset range (mV) | Step of rep per code (mV) | Worst offset in steps | Samples over a third of a step |
|---|---|---|---|---|---|---|---|
| tt | 30 | 0.06 | 0.49 | -0.90 to 1.14 | 2.58 to 3.80 (mean 3.05) | 0.43 | 1 |
| ss_cold | 30 | 0.04 | 0.39 | -0.73 to 0.91 | 3.27 to 6.32 (mean 4.67) | 0.17 | 0 |

Three sigma of the offset is 0.48 of the mean step at tt and 0.25 at ss_cold. At tt one sample of 30 (sample 16, 1.14 mV against a 2.67 mV step) is over a third of a step, so the offset can move the held code by one code there. The budget of a third of a step is therefore met at ss_cold and missed at tt for 1 of 30 samples. The bench's figure offset_lsb is a stretch row in records/strongarm_offset.toml and gates nothing.

The crossing code of the bench-side gate_bias under mismatch lay between 23 and 26 at tt and between 24 and 28 at ss_cold.
