# Power-down current over the limit at fast_hot

## What was seen

The power_down bench at fast_hot (ff, 1.3 V, 85 C) printed 7.67 uA against the 5 uA limit,
with PD high and the clock running (`signoff sim signoff/picoregulator.toml power_down
--corner fast_hot`, schematic with the synthesized controller on transistors). An operating
point of the same bench, with the controller and the array on supplies of their own, split
the current as follows.

| Part | Current |
|---|---|
| Controller, 1013 kit cells | 6.36 uA |
| Power array, 64 units off | 0.42 uA |
| Window, clock gates and the rest of VDD | 0.15 uA |
| VREF | 0.02 uA |

At the typical corner (tt, 1.2 V, 27 C) the same bench printed 0.644 uA (`signoff sim
signoff/picoregulator.toml power_down --corner tt`, schematic). The specification sets this
limit at the fast corner and 85 C only, where the leakage of the kit cells is about twelve
times larger.

## Cause

The plan gave the controller 2.5 uA of leakage for about 700 cells. The synthesized
controller has 1013 cells, among them 76 flip-flops and the 64-bit boost and take-back logic
that damps the loop, and every cell leaks in power-down because the controller stays on
VDD.

## Status

Not fixed. The row stands in `signoff/pending` with its figure. Two ways out are open: a
smaller register logic, or a header switch that takes the controller off VDD in power-down
with the CODE lines clamped low at the array, which also needs the register clear to hold
until the controller's supply is back.
