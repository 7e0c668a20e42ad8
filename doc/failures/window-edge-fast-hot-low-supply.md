# Window edges high at fast, hot and low supply

## What was seen

The crossing runs of the document Crossing runs were repeated on the window as it stood
after the StrongARM rework, at commit 19f1a4e, on the schematic with nominal devices
(`crossings/run_crossings.sh` with `BENCHES=window`). Three crossings met window_edge with
0.71 to 1.70 mV, but at fast transistors and passives, 85 C and 1.1 V (ff_bcs_hot_low) every
edge sat high.

| Edge | Rising ramp | Falling ramp |
|---|---|---|
| Lower, against 0.890 V | +6.71 mV | +5.79 mV |
| Upper, against 0.910 V | +8.71 mV | +7.79 mV |

The worst, 8.71 mV, is over the 8 mV of the specification with no mismatch at all. The
same crossing gave 7.21 mV at commit 916e5cc, before the StrongARM's latch chain and
cross-coupled pairs were widened.

The drawn block behaved better. The same tree, with the window block's own configuration
given this crossing as a corner, gave 1.71 mV on the extracted window
(`signoff sim signoff/window.toml window --corner fast_hot_low`). The schematic leaves of the
window carry no wire loads, because every sign-off run uses the extracted block, and the
difference below shows that the drawn wiring damps the kick.

## Cause

Plain ngspice runs of a copy of the crossing's run deck, with the preamp outputs, the taps
and the ladder saved, showed the following.

- The ladder taps sat 1.1 to 1.2 mV under nominal (VREF's 100 Ohm source and the ladder's
  switch), which is in the budget.
- Each preamp pair had 50 to 100 mV from drain to source (sources at 0.64 to 0.66 V,
  outputs at 0.71 to 0.75 V), so it ran in triode with a gain of 2.1 (lower) and 1.35
  (upper), against 5 to 6.5 at the sign-off corners.
- Just before each CMPCLK edge the preamp outputs were balanced with VOUT within 0.2 mV of
  the tap, so the preamp itself carried no offset. Both StrongARMs flipped only once the
  output on VOUT's side stood about 10 mV below the other. VOUT drives the second input of
  the lower preamp and the first of the upper one, so a StrongARM offset would have moved
  the two edges in opposite directions. They both moved up.
- With 1 nF added on each tap in the copy, the lower comparator flipped with VOUT 0.7 mV
  over its tap and the upper with VOUT 0.4 mV over its tap.

So the offset comes from the tap moving while the StrongARM decides. In triode the pair's
gate-drain capacitance is a large part of its gate capacitance, and it couples the
StrongARM's kick on the preamp outputs into the gate on the tap's side, which 1 pF held
against the ladder. VOUT, on the other gate, is held by the 1 nF decap. The kick then acts
like a tap higher than the ladder's, at both edges alike.

## Attempts

Copies of the deck with one larger cap_cmim in each tap multiplexer gave these edges on the
rising ramp (schematic):

| Tap capacitance | Lower edge | Upper edge |
|---|---|---|
| 1 pF (25.8 um square) | +6.71 mV | +8.71 mV |
| 2.25 pF (38.7 um) | +2.7 mV | +3.7 mV |
| 4 pF (51.6 um) | +1.2 mV | +1.7 mV |

First, each tap got 4 pF. The kit's generator draws no cap_cmim wider than 30 um (a
51.6 um request came out 30 um wide and failed LVS), so three caps of 29.8 um made it, and
the block grew from 44632 to 49612 um². The crossing then gave 1.71 mV on the schematic,
and slow_hot with mismatch on the extracted block 4.22 mV at worst, against 5.22 mV before.
But the taps float up to VREF in power-down, and after PD falls both tap capacitances
discharge through the ladder together. With 4 pF each they settled with a time constant of
about 125 ns at slow_hot, and at 300 ns after the release, where the regulation bench's last
microsecond begins, the upper tap still stood 8 mV high. At 4 mA, 1.1 V and gain 1 the loop
rested just under the settling upper edge until the edge met it, about 580 ns after the
release, and that step with its boost made the ripple row 7.70 mV against 8 mV (6.32 mV
with 1 pF in sign-off run 15).

## Fix

Each tap now holds two caps of 25.8 um, 2 pF, which still fit over the ladder, so the block
keeps its 44632 um², and half the capacitance halves the settling time constant. With these
taps, `BENCHES=window crossings/run_crossings.sh ff_bcs_hot_low` gave 4.21 mV on the
schematic (edges +3.21 and +2.29 mV lower, +4.21 and +3.29 mV upper), `signoff sim
signoff/window.toml window --corner fast_hot_low` gave 0.71 mV on the extracted block, and
`signoff sim signoff/picoregulator.toml regulation --corner slow_hot --at iload=0.004 --at
gain=1 --at window_mv=20 --at vdd=1.1` gave 1.00 mV of ripple on the extracted block, with
the loop at rest on one code.

The crossing is kept as a row: the window block's own configuration runs its edge row at a
fifth corner, fast_hot_low (ff, bcs passives, 1.1 V, 85 C), on the extracted block.

Raising the preamp's headroom instead would lower its gain at every corner, because the load
drop sets the gain of a pair in weak inversion, and the StrongARM's offset would then weigh
more at slow_hot, where window_edge has the least margin.
