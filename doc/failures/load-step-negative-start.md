# Load-step bench started from a negative VOUT

## What was seen

The first CI run with the row step_band ended `SIGNOFF FAIL`: its run at slow_cold (1 to
4 mA step, gain 4, 20 mV window) stopped at 2.1 ns with "Timestep too small". Its log
showed VOUT at -9.7 V at the operating point. Every load-step run of that CI run, and so of
sign-off runs 1 to 4, had started from a negative VOUT, from -6.4 V (fast_hot, 0.5 mA) to
-9.7 V (slow_cold, 1 mA). The other runs recovered and settled before the step at 1.2 us,
so their undershoot figures were measured, but their start was not a state that the macro
can meet.

## Cause

The bench loaded VOUT with an ideal current source. At the operating point PD holds the
array off, so nothing sources that current, and only the 1 MOhm shunt and the reverse
junctions of the array set VOUT.

## Fix

The sink's current now folds back below about 0.1 V, as a real sink's does: a behavioural
source draws the load profile times tanh(VOUT / 20 mV), and nothing below 0 V. At VOUT above
0.5 V the factor is 1 to double precision, so the step and the measured window are
unchanged. The operating point now has VOUT at about 1 nV.
