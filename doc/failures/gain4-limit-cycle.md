# Lasting oscillation at gain 4

## What was seen

The regulation bench at tt, 1 mA, 20 mV window and gain 4 starts the loop on code 24 in TM
and releases TM at 50 ns. In a design run on the schematic (plain ngspice on the deck that
`signoff sim` wrote for that condition, VOUT started at 0.9 V) the loop never settled. VOUT swung between 868 mV
and 957 mV with a period of about 180 ns, and the code ran from 0 to 24 and back. The bench
printed 55.7 mV of error and 89.2 mV peak to peak against the 35 mV limit.

## Cause

The thermometer register integrates the decisions and the 1 nF integrates the current, so the
loop is a double integrator with a dead zone and nothing damps it. At 1 mA about 6 units hold
0.9 V. Gain 4 steps from 24 reach only multiples of 4, and while VOUT is below the window the
code keeps climbing by 4 each cycle. When VOUT enters the window, the excess current moves it
about 20 mV per cycle, so it crosses the whole window in one cycle, and the code then winds
down the same way. Only the saturation at code 0 bounds the swing.

## Fix

The controller now damps the loop in two ways.

| Part | Action |
|---|---|
| Boost | While BELOW alone is asserted, CODE carries 8 more units than the register, and 8 fewer while ABOVE alone is asserted. The boost follows the comparator latch, half a cycle ahead of the register. |
| Take-back | When VOUT re-enters the window, the register undoes its last step once. |

A sweep of a sampled-data sketch of the loop over tt, slow_hot and fast_hot, 0.2 to 4 mA and
gains 1 and 4 was used to choose between the two parts and their sizes. The sketch is not
part of the project. The real-number model, which is still pending, is meant to take over
that role. With both parts the loop stayed within 21 mV of
0.9 V in that sketch, also with three quarters of a cycle of extra comparator lag.

On the schematic, the same design run then gave 16.1 mV of error and 15.7 mV peak to peak,
with a mean of 892.0 mV. The loop now rests near the lower edge at 1 mA, where the boost
holds VOUT up between steps. The run took 4.7 min of CPU.
