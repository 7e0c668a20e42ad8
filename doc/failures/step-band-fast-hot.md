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

The decisions also come late. In the same kind of deck copy at fast_hot, the decision that
each comparator latched after a CLK falling edge matched VOUT of about 4 ns before that edge
against edges near 886 and 909 mV, in all 229 cycles from 100 ns on, while VOUT slewed at 1
to 3 mV/ns. The register, half a cycle after the falling edge, therefore acts on VOUT of
almost a whole cycle before its own edge. After each crossing it takes one step of 4 units
more than VOUT needs, and at fast_hot such a step alone moves VOUT by about 1.1 mV/ns.

## Attempts

| Attempt | Controller | Figure at fast_hot | Run |
|---|---|---|---|
| 1 | Take back all of a one- or two-step excursion but one unit, the last step less one unit after three steps and more | 49.11 mV | `signoff sim signoff/picoregulator.toml load_step --corner fast_hot -j 2` |
| 2 | As 1, and after three steps and more take back the last two steps less one unit | 50.60 mV | plain ngspice on the deck of that command, controller rebuilt |
| 3 | The first cycle of a decision steps one unit, later cycles GAIN+1. On re-entry the second step of a two-step excursion comes back whole, and after three steps and more the last step less one unit. Boost 8 units | 4.55 mV | `signoff sim signoff/picoregulator.toml load_step --corner fast_hot -j 1` |

Attempt 2 ran the same deck in plain ngspice with the controller rebuilt. An earlier try
with 4 boost units in place of 8 was started in the same way, but its controller build did
not load in the co-simulation and the macro stayed off, so it gave no figure and has no row.

Attempt 3 was chosen with a sampled-data sketch of the loop, which is not part of the
project. The sketch reproduced the 49 mV limit cycle and the 30 mV error at 1 mA only once
its comparators saw VOUT through a lag of about 7 ns, and it was then run over lags of 5 to
9 ns and pure delays of 3 to 5 ns. A smaller boost made the limit cycle worse there,
because the register then winds up further before VOUT turns. A first step of one unit
removes 3 units of that windup from every excursion. The same first step with 4 boost units
and a whole take-back of the last step after two steps and more gave 100.6 mV
(`signoff sim signoff/picoregulator.toml load_step --corner fast_hot -j 1`), also as the
sketch predicted. With attempt 3, plain ngspice on a copy of the step_band deck that also
saved the decisions and CODE showed the loop on code 15 from 630 ns on, after four excursions, and at 895.5 mV
in the last 1 us.

The undershoot row at fast_hot gave 45.05 mV in the same run, against 33.17 mV with
attempt 1, because the first step of a decision is now one unit. At slow_hot
(`signoff sim signoff/picoregulator.toml load_step --corner slow_hot -j 1`) step_band gave
2.66 mV and the undershoot row 31.79 mV. At tt and slow_cold (the same command with `-j 2`)
they gave 7.70 and 37.98 mV, and 5.75 and 41.81 mV.

## Status

Met at every corner with attempt 3 in the runs above, worst 7.70 mV at tt, on the drawn
window as it was before the StrongARM rework of the failure note Late StrongARM decision at
slow_cold. The row is off `signoff/pending`. Sign-off run 10, with the reworked StrongARM, gave 4.56 mV
at fast_hot and 7.70 mV at tt, the worst corner.
