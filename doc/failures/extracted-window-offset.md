# Window edges moved outward by the drawn StrongARM wiring

## What was seen

The first drawn window, with the first preamp and StrongARM, met the block's own row on its
extracted netlist while the window bench ramped VOUT up only. Once the bench judged all four
crossings, `signoff sim signoff/picoregulator.toml window --corner tt --samples 0` on the
extracted window gave these edges (nominal devices, 20 mV window).

| Netlist | Lower edge, up and down | Upper edge, up and down | Hysteresis |
|---|---|---|---|
| Schematic (`--schematic`) | +2.21 and -3.71 mV | +2.21 and -3.71 mV | 5.92 mV |
| Extracted | -4.27 and -6.23 mV | +4.73 and +2.77 mV | 1.95 mV |

Both edges moved outward by about 4.5 mV, so each comparator favoured a low output. The
loop showed the same thing: at tt, 1 mA and gain 4 on the extracted window, BELOW was first
asserted at 879 to 880 mV and ABOVE at 920 to 922 mV.

## Cause

A DC operating point of the extracted netlist put the taps within 0.07 mV of their nominal
values, so the ladder was not the cause. The capacitance of the extracted nets, summed per
net, gave 21.71 fF on X1 against 19.08 fF on X2 in both StrongARMs. X1 is the drain of the
input device on INP, and the extra 2.6 fF slows its fall, which favours INN in both
comparators. A copy of the extracted netlist with 2.626 fF added from each X2 to VSS gave
+0.23 and -2.23 mV at the lower edge and +0.23 and -1.72 mV at the upper edge, which
confirmed it. The imbalance came from the track order: X2 lay next to the tail track,
which moves with the clock, and X1 next to VSS, and the two tracks had different spans.

The same sums showed 4.98 fF from CMPCLK to the INN port of the StrongARM against 0.12 fF
to INP, because the INN and CLK port columns of the cell lay side by side and rose together
to the buses. Moving the CLK track away from INP and INN inside the cell alone did not help
(-4.77 and -6.73 mV at the lower edge).

## Fix

The StrongARM and preamp wiring is now mirrored for every differential pair of nets (INP
and INN, X1 and X2, ON and OP, S and R, QB and QI, the preamp outputs):

- The tracks of a pair have the same span, and the channels and the metal4 spines list the
  nets in an order that reads the same when it is reversed and each net is swapped for its
  partner, with empty slots between them.
- The port columns of INP, INN and of the preamp outputs are flanked by supply columns or
  empty ones, and the preamp output buses run between two quiet buses that span the band.
- Where the device rows themselves cannot be mirrored, the X1 and ON tracks are lengthened
  on the left (13 um for X1, 29 um for ON over three channels), which brings each pair to
  within 0.3 fF: X1 20.35 fF against X2 20.09 fF, ON 26.81 fF against OP 26.68 fF, PLOP
  44.98 fF against PLON 45.64 fF, PHIP 43.54 fF against PHIN 43.50 fF.

Every figure here comes from `signoff extract signoff/window.toml` or from
`signoff sim signoff/picoregulator.toml window --corner tt --samples 0` on the extracted
window, with the reworked preamp and StrongARM described in the window design note. The
result at tt is +0.27 and -1.23 mV at the lower edge and -0.27 and -1.73 mV at the upper
edge, with 1.46 mV of hysteresis.
