# Model undershoot far from the transistors at tt

## What was seen

The first run of the load-step command bench at tt gave 37.34 mV of undershoot on the
transistors and 17.87 mV in the model, an error of 52 % against the 15 % of the row
model_agreement. The model then had the window crossings, the decision delay, the unit
conductance fitted from 0.86 to 0.90 V and the path delays of its block runs, and the
transistor deck pulsed PD at the start as the wake-up bench does.

## Cause

Two things that the model left out decide the state of the loop when the load steps.

A copy of the transistor deck that also saved the decisions and CODE showed the comparators
acting on VOUT of several nanoseconds before their sample. After the step at 400 ns, VOUT
was 881 mV at the sample of 410 ns, 8 mV under the lower edge, and BELOW was not asserted
until the sample of 420 ns. A block run of the window with VOUT falling at 0.5 mV/ns through
the lower edge, with the preamp outputs saved at each sample, showed the input that the
StrongARM saw trailing VOUT as through a first-order lag of 7.7 ns. The lag is the preamp's
own pole and the dip of the lower tap, which follows VOUT through the preamp's input
capacitance.

The loop before the step also followed the taps' wake-up. After the PD release the taps start
at VREF and settle over some 150 ns (a time constant of about 30 ns after the first 20 ns),
and the preamp bias comes up with them. In the transistor run BELOW stayed asserted until VOUT
reached 952 mV at 61 ns. The first excursions then set the code and the drift phase from which
the loop met the step. The load is a current sink, so at 0.5 mA no code holds VOUT still, and
the undershoot depends on where in its drift between the edges VOUT is at the step (2 units
drifting down from 897 mV on the transistors, 3 units at 891 mV in the model).

## Attempts

| Attempt | Change | Model | Transistors | Error |
|---|---|---|---|---|
| 1 | none (PD pulse, no lag, conductance fitted from 0.86 to 0.90 V) | 17.87 mV | 37.34 mV | 52 % |
| 2 | first-order input lag of 5 to 8 ns in the relay | 18.01 mV | 37.34 mV | 52 % |
| 3 | as 2, and the tap wake-up as an exponential of 30 ns from VREF on both edges | 5.82 to 21.98 mV | 37.34 mV | 41 % or more |
| 4 | transistor deck and model with PD low from the start, lag of 7.73 ns from the block run, conductance fitted from 0.86 to 0.90 V (516 uS) | 18.01 mV | 31.99 mV | 44 % |
| 5 | as 4, conductance fitted at 0.89 and 0.90 V (525.5 uS) | 32.36 mV | 31.99 mV | 1.2 % |

Attempts 1 to 5 ran the model by hand in Icarus on the block figures of the first command
run at tt, and attempts 4 and 5 took the lag from the window block run that the bench now
makes. Attempt 3 did not reproduce the first 60 ns of the transistor run, where the preamp
bias also wakes up, and its figure moved between 5.8 and 22 mV as small changes moved the
drift phase at the step.

In attempt 4 the model's events matched the transistors' to 270 ns, and its drift on 2 units
reached the lower edge one cycle earlier. The conductance fitted over 0.86 to 0.90 V is 2 %
low at 0.9 V, where the loop drifts, and that was enough to move the drift by one cycle.
With the fit at 0.89 and 0.90 V, every decision and code change of the model fell in the same
cycle as on the transistors up to the minimum after the step.

With the fix of attempt 5 the command bench gave 1.16 % at tt, 3.30 % at slow_hot and
6.22 % at fast_hot, and 30.34 % at slow_cold (41.51 mV on the transistors, 28.92 mV in the
model), each from `signoff sim signoff/picoregulator.toml load_step --corner CORNER -j 1`.
At slow_cold the loop still started from code 0 in TM. The decisions and codes of a copy of
the deck that saved them showed the transistors' first BELOW at the sample of 30 ns and the
model's at 40 ns. VOUT, falling at 0.5 mV/ns from the start, was sensed by the model 0.1 mV
above its lower edge at the 30 ns sample. That single marginal decision gave the model one
register step more in the first excursion. The transistors settled on 6 units and drifted up
slowly until the step, and the model overshot, fell back to 4 and 5 units and met the step at
another point of its drift.

| Attempt | Change | Model | Transistors | Error |
|---|---|---|---|---|
| 6 | start in TM near the settled code (the regulation bench's estimate of the unit current), in the deck and in the model | 39.25 mV | 40.82 mV | 3.87 % |

Attempt 6 is the run `signoff sim signoff/picoregulator.toml load_step --corner slow_cold -j 1`
of the bench as it is now.

## Fix

The relay senses VOUT through the lag that the bench's window block run measures
(`benches/window_dynamics.sp`), and the unit conductance is fitted at 0.89 and 0.90 V. The
load-step deck starts with PD low, so that the taps and the preamp bias start settled, and
in TM on the code that the regulation bench's estimate gives for the pre-step load, so that
the loop reaches the step by a slow drift and not after a large first excursion. The release
from PD is covered by the wake-up bench. The undershoot row on the transistors moved from
37.34 to 31.99 mV at tt with the start at PD low, and from 41.51 to 40.82 mV at slow_cold
with the start near the settled code.

The figures after the fix are in the document Loop model, section Agreement with the
transistors.
