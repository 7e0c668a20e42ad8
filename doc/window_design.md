# Window comparator

## Design

The window block compares VOUT with the two edges of the regulation window. A ladder of 200
identical rppd units (2 um by 3.6 um, about 500 Ohm each) runs from VREF to an NMOS switch at
VSS, so each unit drops 5 mV and the taps sit at 0.880, 0.890, 0.895, 0.905, 0.910 and
0.920 V of a 1.0 V reference. Two tap_mux cells pick the lower and upper edge from WIN1 and
WIN0 through transmission gates, whose PMOS carries the tap at 0.9 V where the NMOS is weak.
A 1 pF cap_cmim holds each selected tap against coupling.

Each edge has a preamp and a StrongARM. The preamp is an NMOS pair of 12 um by 1.5 um per
device with 100 kOhm rppd loads and a 5 uA tail, so it has a gain of about 6 and carries the
offset budget. Its static inputs keep the StrongARM's kickback off the tap. The StrongARM
evaluates while CMPCLK is high and a NAND SR latch holds its decision through precharge, so
BELOW and ABOVE change just after CLK falls and hold through the next rising edge.

The bias block sets about 2 uA through five 50 kOhm rppd segments from VREF into a diode
NMOS, mirrored 2.5 times into each preamp tail. In power-down the ladder and bias paths are
opened and the tails are pulled off.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| VREF | input | Ladder and bias reference |
| VOUT | input | Regulated output, the other input of both preamps |
| CMPCLK | input | High: evaluate |
| PD | input | High: ladder, bias and tails off |
| WIN1, WIN0 | input | Window select |
| BELOW | output | High while VOUT is below the lower edge |
| ABOVE | output | High while VOUT is above the upper edge |

## Measured at the typical corner

The window bench ramps VOUT through both edges at 0.5 mV per cycle from a 1 Ohm source with
1 nF, and takes VOUT at the comparator edge that flipped each decision. The figures below
come from the schematic with its estimated wire loads, by
`signoff sim signoff/picoregulator.toml window --corner tt --samples 0`.

| Figure | Value |
|---|---|
| Lower edge against 0.890 V | +1.71 mV |
| Upper edge against 0.910 V | +1.71 mV |
| Decision after the CMPCLK edge | 0.61 ns |
| VREF current | 12.6 uA |
| VDD current | 19.5 uA |

The ladder itself is accurate. An operating point of the block gives its taps 1.05 mV low,
which is the drop of 12.6 uA in the 100 Ohm VREF source. Both edges move up by the same
2.8 mV on top of that, so the shift comes from the rising ramp and not from an offset,
which would move the two edges in opposite directions. The preamp outputs swing by about
0.2 V with the StrongARM's clock, and what remains of that kick at the next sample favours
the previous decision. This hysteresis is inside the 8 mV limit at tt. A step of VOUT from
0.875 V to 0.925 V was decided at the first sample after the step. Before the leaves had
their wire loads, the edges were 2.21 mV high. A run with a 20 ps step limit gave the same
edges as the bench's 0.2 ns.

Mismatch and the other corners have not been run yet. CI runs 16 samples at every corner.
