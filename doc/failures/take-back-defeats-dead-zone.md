# Take-back that defeats the dead zone

## What was seen

Review finding F1. At tt, 1 mA, 20 mV window and gain 4 (regulation bench on the schematic,
d_cosim controller) the register stepped up by 4 units when BELOW was asserted, and the
take-back returned it to the code it had left as soon as VOUT re-entered the window. The
register never moved to the next code, so VOUT rested on the code below the window and was
kicked back from the lower edge every 55 ns. The controller took 146.8 uA of the 184.8 uA
quiescent figure, the mean VOUT sat at 891.6 mV, near the lower edge, and the ripple was
12 to 16 mV peak to peak.

## Cause

The take-back undid the whole last step. With the boost it damped the double integrator of
the register and the 1 nF (failure note Lasting oscillation at gain 4), but it also left the
register where it was after every excursion, so a code below the window could never be
left: every drift below the lower edge ended in the same kick.

## Fix

The take-back now removes all of the last step but one unit: GAIN units after a step of
GAIN+1. Every excursion leaves a net step of one unit, so the loop walks one unit per
excursion to a code whose level lies inside the window and rests there, or, where no code's
level lies inside the window, alternates between the two codes around the load while VOUT
drifts between the edges at the RC rate. At 1 mA a unit moves the settled VOUT by about
36 mV (VOUT (1 - VOUT/VDD) / n with n of about 6 units), more than the 20 mV window, so the
loop drifts: about 170 ns up from the lower edge on the code above the load and about
500 ns down on the code below.

Two details came out while writing the change:

| Detail | Handling |
|---|---|
| A step that saturates at code 0 or 64 is shorter than GAIN+1 units, and taking back GAIN units from it would overshoot the code it left (a down step from code 1 saturates at 0, and a take-back of 3 would end at code 3) | Only a whole step is taken back. The flops that remember the last step are set only when the code was at least GAIN+1 units from the end |
| At gain 1 the step is one unit and nothing is left to take back | The take-back is off at gain 1; the boost alone damps it |

The register is also clocked in eight groups of eight units, each behind its own kit clock
gate, opened only where the thermometer boundary can move (doc/controller_design.md).
The figures are in the controller's design note and in the hand-back of the change.
