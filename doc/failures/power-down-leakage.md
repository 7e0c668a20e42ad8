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

Review finding F4. The controller is now off VDD in power-down (document Controller, section
Power-down).

| Part | Design |
|---|---|
| Header | sg13_lv PMOS, 40 um / 0.13 um in 20 fingers, VDD to the controller rail VDDC, gate on PD |
| Array drivers | The inverter of each power slice became a NAND of CODE and PDB. With PDB low its NMOS stack is open and both PMOS hold the unit gate at VDD, so every unit is off from PD itself and no driver sees a floating CODE line as a crowbar |
| Clear | CLEAR = NAND(PDB, VDDC) on VDD drives the controller's PD port, so the asynchronous clear holds from PD until the controller's rail is back |
| Decision pins | AND of the controller's pin outputs and PDB on VDD, so BELOW and ABOVE stay low while the controller is off |

Every added device is a kit transistor or a kit cell on VDD. They are one inverter, one NAND2
and two AND2 cells, the header and 64 extra transistor pairs in the slices.

## Results

The power_down bench at fast_hot now prints 1.43 uA (ipd_ua = 1.4295) against the 5 uA limit
(`signoff sim signoff/picoregulator.toml power_down --corner fast_hot`, schematic with the
synthesized controller of 1096 cells on transistors, 436 s of wall time). Its operating point,
with PD high, draws 0.71 uA from the supply and 0.02 uA from VREF. The rest of the figure comes
with the running clock in the transient. The split by part was not measured again for the
new circuit.

The release of the clear on transistors was checked in a design run. The deck that `signoff
sim` wrote for power_down at fast_hot was run in plain ngspice with PD released at 30 ns and
CODE, VDDC and CLEAR saved for 120 ns (12.3 min of wall time). At the operating point, with
PD high, VDDC sat at 9 mV. After the release VDDC reached 0.76 V at 30.5 ns, when CLEAR
fell, and 90 % of VDD at 32.3 ns. The register came out cleared, and every CODE line stayed
low from 31.2 ns until the wake load at 55 ns set the 24 units of the preset (32 with the
boost).

Note that CODE glitches while the rail comes up. From 30.7 to 31.1 ns, with VDDC between
0.78 and 0.86 V, up to 16 CODE lines rose to at most 0.80 V. PDB is already high then, so
those units can conduct for about 0.4 ns. VOUT was not saved in the run, but after a long
power-down it starts near 0 V (0.35 mV at the operating point), so the glitch only adds a
little charge ahead of the wake load. An array enable taken from the inverse of CLEAR in
place of PDB would remove it. A shorter power-down, with VDDC still up, is cleared from PD
through CLEAR on a powered rail, so the deep case above is the one at risk.

## Status

Met on the schematic at fast_hot, the only corner that the specification sets for this row.
The wake-up bench, with the d_cosim controller, was not run on the new top, and the clear was
checked on transistors at fast_hot alone.
