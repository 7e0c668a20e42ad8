# Wake-up at the ends of the load range

## What was seen

The wake-up loaded a preset of 24 units two cycles after the PD release and held it while
BELOW stood, for at most 96 cycles, with the boost of 8 units on top. Design runs of the
wake bench on the extracted window, at loads that no row ran, showed two failures at the
ends of the load range:

- At 4 mA and 1.1 V the 32 units carried less than the load below the lower edge (80 to
  100 uA a unit), so VOUT stalled near 0.82 V until the hold ran out at 960 ns, and the last
  exit from the band was at 1027 ns at tt and 1074 ns at slow_hot.
- At fast_hot and 1.3 V the preset charged the 1 nF at about 5 mV/ns, so VOUT crossed the
  window within a cycle and peaked at 1090 mV at 0.2 mA (back in the band at 856 ns) and at
  1065 mV at 10 uA, where it still sat at 1053 mV at 1.2 us. The array cannot sink, so
  only the load drains the excess.

## Cause

BELOW alone cannot tell a light load from a heavy one: below the window both see the same
decision, so a code that is one function of time serves neither. A light load needs a few
units when VOUT enters the window (five at most at fast_hot for a 935 mV peak, given the
18.5 ns from the upper edge to the first unit off), and a heavy load some 48 units only to
hold 890 mV at slow_hot. The ladder's PD switch at its ground end also left the taps at VREF
after the release, so the first ABOVE came late.

## Fix

The upper comparator, idle below the window, watches an approach tap at 0.840 V while the
new APPR signal is high (document on the window block, section Approach tap), and the PD
switch sits at the VREF end, so the taps rise from 0 V. The controller loads 8 units,
climbs below the approach tap, takes units back at the first two upward crossings of it
(16, then 8), in CODE at once and in the register at the next edge, and creeps up above it
without the boost (document on the controller, section Wake sequence).

## Attempts

Each attempt was run first in a Python model of the wake-up (unit currents from a DC sweep
of one slice at each corner, preamp lag 6.5 ns, taps rising from 0 V), over 10 uA to 4 mA,
1.1 and 1.3 V and the four corners, and the one kept was then run in the loop model
(`make wake-model`) and on transistors.

| Attempt | Worst peak | Worst return to the band | Why not kept |
|---|---|---|---|
| Ramp of 1 to 3 units a cycle, halve the code at the approach crossing | 989 to 1048 mV | past 1250 ns | A light load crosses at 5 to 7 mV/ns with 20 or more units, and half of them still overshoot |
| Preset 4 or 8, one unit every 1 or 2 cycles, one cut of 8 to 24 units at the first crossing | 925 to 1086 mV | 1140 ns to past 1250 ns | A cut that suits a light load leaves a heavy load far too low, and one that suits a heavy load overshoots a light one |
| The same with a faster ramp after 35 cycles, 3 cycles of decisions ignored after APPR falls | 942 to 948 mV | 674 to 1200 ns | The ignored cycles let VOUT cross the window at 1.3 mV/ns unchecked |
| Cuts of 16, 8, 4 and 2 at each upward crossing, no decisions ignored at the entry | 932 mV (Python model), 944 mV (loop model, fast_hot, 1.3 V, 2 mA) | 723 ns, 766 ns | Kept at first. The early ABOVE after APPR falls steps the code down at the entry, the safe side |
| The same with cuts of 16 and 8 only, the register taking each cut one edge after CODE shows it (kept) | 946 mV (loop model, fast_hot, 1.3 V, 3 mA) | 753 ns | Kept, because it keeps the controller small enough to meet timing (failure note Controller timing after the wake-up). The cuts of 4 and 2 changed no figure of the model |
| The kept sequence with one unit every 3 or 4 cycles above the tap, or 1 to 3 units taken back at the entry | 937 to 945 mV | 1053 to 1195 ns | Slower, and the heavy loads then ring at the entry |

On transistors (wake bench, extracted window, design runs with `signoff sim`, one corner
each), the first kept sequence, with four cuts taken by the register at the crossing's own
edge, gave at fast_hot and 1.3 V: 222.7 ns and 910.9 mV at 10 uA,
230.3 ns and 912.4 mV at 0.2 mA, 495.7 ns and 925.8 mV at 2 mA, 689.5 ns and 932.4 mV at
3 mA, 565.4 ns and 925.3 mV at 4 mA, and at slow_hot, 1.1 V and 4 mA 585.5 ns and 893.4 mV.
The sequence as built runs in the wake rows of the sign-off run (document Sign-off runs).
