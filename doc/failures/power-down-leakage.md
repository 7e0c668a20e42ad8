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

## Fix

Review finding F4. The controller is now off VDD in power-down (doc/controller_design.md,
section Power-down):

| Part | Design |
|---|---|
| Header | sg13_lv PMOS, 40 um / 0.13 um in 20 fingers, VDD to the controller rail VDDC, gate on PD |
| Array drivers | The inverter of each power slice became a NAND of CODE and PDB (not PD): with PDB low its NMOS stack is open and both PMOS hold the unit gate at VDD, so every unit is off from PD itself and no driver sees a floating CODE line as a crowbar |
| Clear | CLEAR = NAND(PDB, VDDC) on VDD drives the controller's PD port, so the asynchronous clear holds from PD until the controller's rail is back |
| Decision pins | AND of the controller's pin outputs and PDB on VDD, so BELOW and ABOVE stay low while the controller is off |

Every added device is a kit transistor or a kit cell on VDD: one inverter, one NAND2 and two
AND2 cells, the header and 64 extra transistor pairs in the slices.

The same bench then printed 1.43 uA against the 5 uA limit (`signoff sim
signoff/picoregulator.toml power_down --corner fast_hot`, schematic with the synthesized
controller of 1096 cells on transistors). With the array (0.42 uA), the window (0.15 uA)
and VREF (0.02 uA) as before, the header passes about 0.84 uA at VGS = 0 together with the
new cells on VDD.

## Status

Fixed on the schematic at fast_hot. The wake-up bench, with the d_cosim controller, covers
the clear through CLEAR; the release of the clear on the transistors as the rail comes
back was checked by a design run of the controller on transistors (see the hand-back).
