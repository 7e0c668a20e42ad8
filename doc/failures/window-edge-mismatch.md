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

The limit is 8 mV, so fast_hot missed by 0.21 mV, and run 7 gave the same 8.21 mV. After
the bench began to judge the falling ramp as well, the same circuit gave 9.71 mV at fast_hot
(sample 12, lower edge on the falling ramp) and 7.4 to 7.9 mV of hysteresis
(`signoff sim signoff/picoregulator.toml window --corner fast_hot --samples 16 -j 3`,
schematic).

## Cause

Two things added up. The StrongARM's own offset, referred through a preamp gain of about 5,
was twice the preamp pair's (2.7 mV against 1.3 mV edge sigma at fast_hot in runs with
mismatch on one part only), and the NMOS cross-coupled pair of 1 um by 0.13 um was the
largest term in it. On top of that, the NAND latch on ON and OP loaded the two nodes by a
different amount in each of its states, so the node that held the previous decision was the
slower one in the next evaluation. This gave 7.4 mV of hysteresis without mismatch. It had
been put down to the StrongARM's kick on the preamp outputs, but the preamp outputs at the
sampling instant follow VOUT on both ramps to within about 1 mV (0.2 mV at the input).

## Fix

ON and OP now drive one equal inverter each, and the inverters set a NOR latch, so the
latch's state no longer reaches ON and OP. The StrongARM pair went from 1.5 um to 3 um by
0.5 um, the NMOS cross-coupled pair from 1 um to 3 um by 0.13 um, and the preamp pair from
12 um by 1.5 um to 16 um by 2 um. The preamp tail and loads are unchanged, because more drop
in the loads would starve the pair at slow_hot and 1.1 V. The design note Window comparator
(section Mismatch) gives the split and the figures at every corner.

With the fix, the worst edge errors over 16 samples were 3.71 mV at tt, 3.71 mV at
slow_cold, 5.71 mV at slow_hot and 4.71 mV at fast_hot, with 0.92 to 1.42 mV of hysteresis
(`signoff sim signoff/picoregulator.toml window --corner CORNER --samples 16 -j 3`,
schematic). The VDD current of the block at tt rose from 19.5 uA to 25.3 uA, all of it
clocked charge in the StrongARMs.

## Status

Met on the schematic at every corner. The drawn window still has the earlier StrongARM and
preamp pair, so it must be redrawn before an extracted run means anything. The row still
stands in the list of rows not met until a whole sign-off run confirms it.
