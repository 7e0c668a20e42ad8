# Take-back that defeats the dead zone

## What was seen

Review finding F1. At tt, 1 mA, 20 mV window and gain 4 (regulation bench on the schematic,
d_cosim controller) the register stepped up by 4 units when BELOW was asserted, and the
take-back returned it to the code it had left as soon as VOUT re-entered the window. The
register never moved to the next code, so VOUT rested on the code below the window and was
kicked back from the lower edge every 55 ns. In sign-off run 3 the quiescent bench printed
184.8 uA, of which the controller took 146.8 uA (failure note Quiescent current over the
limit at 1 mA). The regulation bench gave a mean VOUT of 891.6 mV, near the lower edge.

## Cause

The take-back undid the whole last step. With the boost it damped the double integrator of
the register and the 1 nF (failure note Lasting oscillation at gain 4), but it also left the
register where it was after every excursion, so a code below the window could never be
left. Every drift below the lower edge ended in the same kick, and each kick clocked all 64
register flops twice.

## Fix

The take-back now removes all of the last step but one unit, which is GAIN units after a
step of GAIN+1. Every excursion leaves a net step of one unit, so the loop walks one unit per
excursion to a code whose level lies inside the window and rests there. Where no code's level
lies inside the window, it alternates between the two codes around the load while VOUT
drifts between the edges at the RC rate. At 1 mA and 1.2 V a unit moves the settled VOUT by
about 36 mV (VOUT (1 - VOUT/VDD) / n with n of about 6 units), more than the 20 mV window, so
the loop drifts. One drift period took 660 ns in the quiescent run below.

Two details needed care:

| Detail | Handling |
|---|---|
| A step that saturates at code 0 or 64 is shorter than GAIN+1 units, and taking GAIN units back from it would overshoot the code it left (a down step from code 1 ends at 0, and a take-back of 3 would end at code 3) | Only a whole step is taken back. The flops that remember the last step are set only when the code was at least GAIN+1 units from the end |
| At gain 1 the step is one unit and nothing is left to take back | The take-back is off at gain 1, and the boost alone damps the loop |

The register is also clocked in eight groups of eight units, each behind its own kit clock
gate and opened only where the thermometer boundary can move (document Controller, section
Clocking in groups).

## Results

Every figure comes from the schematic at tt. The quiescent bench runs the loop with the
d_cosim controller and replays its decisions into the synthesized controller on transistors.
The regulation bench runs the d_cosim controller.

| Figure | Before | Now | Limit |
|---|---|---|---|
| quiescent iq_ua, 1 mA | 184.8 uA | 84.91 uA | 120 uA |
| controller part of it | 146.8 uA | 48.34 uA | |
| mean VOUT in the quiescent bench | | 894.6 mV | |
| register clock rate in the quiescent bench | | 6.06 per us | |
| regulation vout_error_mv, 1 mA, 20 mV, gain 4 | 16.0 mV | 12.99 mV | 35 mV |
| mean VOUT in the regulation bench | 891.6 mV | 895.57 mV | |
| register clock rate in the regulation bench | | 8 per us | |

The figures before are those of sign-off run 3, except the mean VOUT, whose run was not
recorded. The quiescent figures now come from `signoff sim signoff/picoregulator.toml
quiescent --corner tt -j 2`. The loop averaged one whole drift period, from 1135 to 1795 ns, and the replay ran
18 of its 66 cycles. The regulation figures come from `signoff sim
signoff/picoregulator.toml regulation --corner tt -j 1 --at iload=0.001 --at window_mv=20
--at gain=4`. The same command also ran that condition at 1.1 V, where the loop rests on one
code inside the window with 1.44 mV of error, a mean VOUT of 901.25 mV and no register clock
in the last 1 us. The VOUT swing at 1.2 V grew to 25.3 mV peak to peak, because VOUT now
drifts across the whole window. The document Controller, section Results, gives the
regulation figures at 0.2 and 4 mA as well.

The first quiescent run of this controller gave no figure. The script reused the name of the
VREF current for the list of idle replay cycles, so the final sum failed on a list. The
current now keeps its own name, and a test runs the whole script on a known loop record
with ngspice replaced, so such a slip fails the unit tests.

## Two-step excursions on the extracted window

With the window drawn and extracted, the same regulation run (`signoff sim
signoff/picoregulator.toml regulation --corner tt --at iload=0.001 --at window_mv=20 --at
gain=4 --at vdd=1.2`, first drawn window) gave 22.16 mV of error, 42.96 mV peak to peak and
a register clock of 50 per us. A copy of its deck that also saved the decisions and the
lowest 24 CODE lines showed why. The boost lifted VOUT back through the lower edge within
one cycle, but the comparator saw it only at the next sample, so BELOW stood for two cycles
and the register took two steps (code 4 to 8 to 12 at gain 4). The take-back of GAIN units
left it at 9, five units up, and VOUT ran on through the upper edge, where the same
happened downwards. The loop cycled between codes 4 and 9 every 110 ns. That first
extraction also put both edges about 4.5 mV outside their places (failure note Window edges
moved outward by the drawn StrongARM wiring), which lengthened every excursion.

The take-back now removes all of the excursion but one unit: 2·GAIN+1 units after two whole
steps, GAIN units after one step or after three and more, which a load change makes. The
group enables look eight units ahead instead of four, because a take-back now moves up to
seven. The same run gave 14.01 mV of error, 27.02 mV peak to peak and 4 register cycles per
us on the first drawn window, and 11.27 mV, 22.23 mV peak to peak, a mean VOUT of 895.25 mV
and 10 register cycles per us on the balanced drawn window with the reworked comparator.

## First step of one unit

The controller now steps one unit in the first cycle of a decision and GAIN+1 units in later
cycles. The boost alone ends most excursions at 1 mA, and such an excursion already leaves
its net step of one unit, so nothing is taken back and the register is clocked once. After
two steps the second comes back whole, which again leaves one unit, and after three steps and
more the last step comes back less one unit, as before. No move is longer than GAIN+1 units,
so the group enables look four units ahead again. The regulation run at tt, 1 mA, 20 mV and
gain 4 (`signoff sim signoff/picoregulator.toml regulation --corner tt --at iload=0.001 -j 1`)
gave 11.19 mV of error, 21.75 mV peak to peak, a mean VOUT of 896.37 mV and 4 register cycles
per us, with the drawn window extracted as it was before the StrongARM rework of the failure
note Late StrongARM decision at slow_cold. The quiescent and load-step figures of this
controller are in the failure notes Quiescent current over the limit at 1 mA and Limit cycle
after a 1 to 4 mA step at fast_hot.

## Status

The quiescent row is met on the schematic at tt, the only corner that the specification
sets for it. The regulation rows were run at tt for 0.2, 1 and 4 mA with the 20 mV window and gain 4
alone. Every row at every corner runs with the take-back of two-step excursions in the
sign-off run that the README names.
