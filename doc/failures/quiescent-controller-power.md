# Quiescent current over the limit at 1 mA

## What was seen

The quiescent bench at tt and 1 mA (`signoff sim signoff/picoregulator.toml quiescent
--corner tt`, schematic) printed 184.7 uA against the 120 uA limit. The loop part, with the
d_cosim controller, took 38.1 uA. The synthesized controller on transistors took 146.5 uA
over its replay of two whole drift periods (110 ns). The loop had 18 drift periods in its
settled microsecond.

## Cause

At 1 mA the loop rests near the lower edge. Every 55 ns VOUT drifts below it, the boost and
one step of 4 units lift it back into the window, and the take-back undoes the step on
re-entry. Each kick therefore opens the register clock gate twice, and every one of the 64
register flops and the next-code logic behind them switches with it. The plan budgeted
30 uA for the clocked register at 13 to 27 % of cycles, while the damped loop clocks the
register in about 36 % of cycles.

## Status

Not fixed. The row stands in `signoff/pending` with its figure. The plan's own fallback is
to clock the register in groups of eight, each enabled only where the thermometer boundary
can move, which leaves about one eighth of the flops switching on a kick. A take-back that
skips the register when the boost alone has brought VOUT back would halve the count of
clocked cycles as well. Either change touches the loop dynamics and needs the regulation
rows again.
