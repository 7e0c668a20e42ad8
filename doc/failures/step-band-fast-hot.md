# Limit cycle after a 1 to 4 mA step at fast_hot

## What was seen

With the window drawn and extracted and the take-back of two-step excursions, the load-step
bench at fast_hot (`signoff sim signoff/picoregulator.toml load_step --corner fast_hot -j 2`)
gave a settled error of 49.11 mV in the project's own row step_band, against 35 mV, while
the undershoot row was met there (33.17 mV against 120 mV). In sign-off run 7, with the
schematic window and the controller that took back the whole last step, the same row gave
14.0 mV at fast_hot.

## Cause

A copy of the bench's deck that also saved the decisions and the lowest 40 CODE lines showed
a limit cycle of about 50 ns around code 13 at 4 mA. While ABOVE stands, the boost removes 8
units and the register 4 units per cycle, so the code falls to between 0 and 4, and the 4 mA
load pulls VOUT down by 3 to 4 mV per ns. VOUT then crosses the whole 20 mV window between
two samples of the comparators, and ABOVE is followed at once by BELOW, which lifts VOUT
through the window again within one sample. Each excursion stands for three or four cycles,
so the take-back of the last step leaves 5 to 9 units of windup, and VOUT ran from 849 to
945 mV in the last 1 us. At fast_hot one unit carries about four times the current that it
carries at slow_hot, so the boost and the gain-4 step are largest against the window there.

## Attempts

| Attempt | Controller | Figure at fast_hot |
|---|---|---|
| 1 | Take back all of a one- or two-step excursion but one unit, the last step less one unit after three steps and more | 49.11 mV |
| 2 | As 1, and after three steps and more take back the last two steps less one unit | 50.60 mV |

Attempt 2 ran the same deck in plain ngspice with the controller rebuilt. A third attempt,
with 4 boost units in place of 8, was started in the same way, but its controller build did
not load in the co-simulation and the macro stayed off, so it gave no figure. The controller
of attempt 1 is the one in the design.

## Status

Not fixed. The row stands in `signoff/pending` with its figure. The loop needs less slew per
cycle at fast_hot than the window allows (20 mV in 10 ns): a boost or step that scales with
the unit current, or a boost that ends as soon as the decision clears instead of following
the latch.
