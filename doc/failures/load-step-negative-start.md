# Load-step bench started from a negative VOUT

## What was seen

The first CI run with the row step_band ended `SIGNOFF FAIL`: its run at slow_cold (1 to
4 mA step, gain 4, 20 mV window) stopped at 2.1 ns with "Timestep too small". Its log
showed VOUT at -9.7 V at the operating point. Every load-step run of that CI run had started from a negative VOUT, from -6.4 V
(fast_hot, 0.5 mA) to -9.7 V (slow_cold, 1 mA). Sign-off runs 1 to 4 used the same sink, so
their load-step runs started there too; their logs were not read. The other runs recovered and settled before the step at 1.2 us,
so their undershoot figures were measured, but their start was not a state that the macro
can meet.

## Cause

The bench loaded VOUT with an ideal current source. At the operating point PD holds the
array off, so nothing sources that current, and only the 1 MOhm shunt and the reverse
junctions of the array set VOUT.

## Fix

The sink's current now folds back below about 0.1 V, as a real sink's does: a behavioural
source draws the load profile times (1 + tanh((VOUT - 0.1 V) / 20 mV)) / 2. Above 0.5 V the
factor is 1 to double precision, so the step and the measured window are unchanged. In sign-off run 7
the operating point had VOUT between -13 and +27 mV.

A first form of the fix, the profile times tanh(VOUT / 20 mV) above 0 V and nothing below,
has a kink in its slope at 0 V, where the operating point sits. In sign-off run 6 its run at
tt, 1 to 4 mA, stopped at 0.115 ns with "Timestep too small". A plain ngspice run of that
deck, cut to 30 ns, stopped the same way, and with the smooth form it ran through.

With the smooth form, the 0.5 to 2 mA run at tt gave the same undershoot as in run 6
(27.4 mV), but it took 1263 s of wall time in sign-off run 7 against 185 s in run 6, and
about 24 min in a design run (`signoff sim`, two runs at a time). The other load-step runs
of run 7 took 235 to 369 s. Why the tt run is slower was not looked into; it lengthened
CI to 65.9 min.
