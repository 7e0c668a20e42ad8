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

Attempt 1 gave each tap 4 pF. The kit's generator draws no cap_cmim wider than 30 um (a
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

Attempt 2 gave each tap 2 pF in two caps of 25.8 um, which fit over the ladder, so the block
kept its 44632 um². The crossing gave 4.21 mV on the schematic (edges +3.21 and +2.29 mV
lower, +4.21 and +3.29 mV upper) and 0.71 mV on the extracted block (`signoff sim
signoff/window.toml window --corner fast_hot_low`). Sign-off run 16 then ran every row on
it. The loop figures moved with the new tap dynamics, and not for the better: ripple 7.60 mV
at tt against 8 mV, window_edge 6.22 mV at slow_hot (sample 16), and model_agreement
28.54 % at fast_hot against 15 %, where run 15 gave 6.32 mV, 5.22 mV and 6.48 %. Each of
these figures depends on where the loop rests or drifts between the edges when it is
measured, and larger taps move that.

The drawn block was then checked with its 1 pF taps at the same crossing, on a checkout of
commit 19f1a4e with the window block's fifth corner added: `signoff sim signoff/window.toml window
--corner fast_hot_low` gave 1.71 mV (edges +1.71 and +0.29 mV lower, +1.21 and +0.29 mV
upper). The schematic's window leaves carry no wire loads, because every sign-off run uses
the extracted block, so the drawn block differs from it in the wiring capacitance of every
net, and that difference is what keeps its edges in place here. Which nets do it was not
looked into.

## Outcome

The taps stay at 1 pF. The drawn block, which every sign-off run of the window and the loop
uses, meets window_edge at this crossing with 1.71 mV, and the crossing is kept as a row:
the window block's own configuration runs its edge row at a fifth corner, fast_hot_low (ff,
bcs passives, 1.1 V, 85 C), on the extracted block. The schematic's miss there stays listed
in the document Crossing runs. Larger taps would need a faster path to settle them after
PD, and a full sign-off run to show that the loop figures hold.

Raising the preamp's headroom instead would lower its gain at every corner, because the load
drop sets the gain of a pair in weak inversion, and the StrongARM's offset would then weigh
more at slow_hot, where window_edge has the least margin.
