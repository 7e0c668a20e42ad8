# Window edge over the limit at fast_hot with mismatch

## What was seen

In sign-off run 1, the window bench gave these worst edge errors over its 16
mismatch samples (schematic, 20 mV window).

| Corner | Worst edge error | Sample |
|---|---|---|
| tt | 5.71 mV | 7, lower edge |
| slow_cold | 4.29 mV | 11, upper edge |
| slow_hot | 7.71 mV | 7, lower edge |
| fast_hot | 8.21 mV | 2, upper edge |

The limit is 8 mV, so fast_hot misses by 0.21 mV and slow_hot has 0.29 mV left.

## Cause

At tt the 16 samples spread each edge by about 2.5 mV sigma, where the plan budgeted 1.3 mV
for the preamp pair alone. On top of the spread, both edges sit 1.7 mV high without
mismatch, because the StrongARM's kick on the preamp outputs has not died away at the next
sample and favours the previous decision. The ladder itself is within 0.1 mV of its ratio.

## Status

Not fixed. The row stands in `signoff/pending` with its figure. The spread must be split
between the preamp pair, its rppd loads and the StrongARM with a short mismatch run of each
part, and the kick must be kept off the preamp outputs (a lower load resistance with more
tail current, or a cascode between the preamp and the StrongARM). The window block is drawn
only after that.
