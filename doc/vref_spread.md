# Spread of the reference over mismatch and process

VREF is the sum of three stack drops and D1's emitter voltage, all set by the bias that M3 draws. Mismatch moves each of these a little and independently, while a process corner shifts the natives' and the stack's threshold voltages together. The spread row of the specification asks for 3σ of at most 5% of the mean at 27 °C, which is a sigma/mean of at most 0.0166666. Sign-off draws 40 mismatch samples at tt for it. We also draw 40 samples at each of the other four corners, and we add the corner shift to the mismatch as our own check of process and mismatch together.

## Mismatch at each corner

`benches/mc.spice` solves one guarded operating point at 27 °C and 3.3 V with the corner's mismatch section of the kit and prints `vref`. The spec runner ran it for 40 samples at each corner, with sample N drawn from seed N as sign-off draws it:

    tclsh tools/specrun.tcl --rows spread --sample-corners tt,ss,ff,sf,fs --jobs 3

The console of that run of 2026-12-24 is kept in `sizing/vref_spread.out`. Every sample passed its guards, and the D1 balance held within 0.0070% in all 200 runs.

| corner | mean VREF (V) | sigma (mV) | sigma/mean | 3σ/mean |
|---|---|---|---|---|
| tt | 0.731645 | 2.279 | 0.00312 | 0.93% |
| ss | 0.711884 | 2.303 | 0.00324 | 0.97% |
| ff | 0.753649 | 2.249 | 0.00298 | 0.90% |
| sf | 0.774949 | 2.238 | 0.00289 | 0.87% |
| fs | 0.699615 | 2.283 | 0.00326 | 0.98% |

The mismatch part of the spread row is met at every corner with a margin of five. The test `tests/test_specrun.tcl` runs three samples at tt with the runner and with `signoff sim`, and the two give the same VREF for each sample and the same sigma/mean (0.00262792 against 0.002627916).

## Process and mismatch together

We take each corner's shift of the mean from tt as 3σ of process, so σ of process is a third of the shift. It is combined with the corner's mismatch sigma as the root of the sum of squares, and 3σ of the total is given as a share of the mean at tt.

| corner | shift from tt (mV) | σ process (mV) | σ mismatch (mV) | 3σ total (mV) | 3σ total / mean |
|---|---|---|---|---|---|
| ss | -19.8 | 6.59 | 2.30 | 20.9 | 2.86% |
| ff | +22.0 | 7.33 | 2.25 | 23.0 | 3.15% |
| sf | +43.3 | 14.43 | 2.24 | 43.8 | 5.99% |
| fs | -32.0 | 10.68 | 2.28 | 32.8 | 4.48% |

Process dominates. At sf the total reaches 5.99% of the mean, over the 5% of the spread row, and at fs it stays under at 4.48%. The largest shift is at sf, the corner with the largest bias (0.726 nA against 0.113 nA at tt, in the reference's datasheet, section Figures on the schematic). No attempt to reduce the process shift was made here. The locked row's figure is the mismatch part at tt, because sign-off draws mismatch only and the kit's library draws no process variation of the 5 V devices. This study's unmet figure stands for the row's process part in `signoff/pending` (`plan:study:mismatch`).
