# Wake runs stop at slow_cold, and model_agreement at fast_hot

## What was seen

In sign-off run 22, the first with the wake-up by the approach tap and the ladder's PD switch
at its VREF end, the three wake runs at slow_cold (0.2 mA, 1 mA, and 4 mA at 1.1 V) stopped
with "Timestep too small" at 51.5 ns, 1.4 ns after the PD release, at reltol 1e-3. The runs
at the other three corners ended and met their rows. A design run at fast_hot, 1.1 V and
50 uA (`make wake-light-loads`, not a row) stopped the same way at 671 ns.

In the same run model_agreement gave 24.92 % at fast_hot against 15 %: the transistors'
undershoot fell from 44.63 mV (run 20) to 38.13 mV while the model stayed at 47.64 mV.

## Cause

Not found. The release is where the new PMOS switch of the ladder (80 um, gate on PD)
turns on and the taps start from 0 V, so the solver meets the sharpest change of the run
there. The undershoot depends on the point of the drift at which the step comes
(design review S4, and the Loop model's section on the drift phase), and the changed window
and controller moved that point on the transistors.

## Attempts

| Attempt | Result |
|---|---|
| The CI's slow_cold deck with reltol 1e-4, with xtrtol left out, and with a 0.5 ns step limit, each in plain ngspice | Not run to the end: the copies missed the start-up file that loads the kit's OSDI models, and no time was left for a second try |

Both rows stand in `signoff/pending` with their reasons.
