# Window block layout

![Window block layout](window_layout.png)

The window block is drawn by `layout/window.tcl`, a Magic script that places the kit's own
device generators (`sg13g2::sg13_lv_nmos`, `sg13_lv_pmos`, `rppd` and `cap_cmim`) and wires
them. `make layout` runs it and writes `build/layout/window.gds`, which is not committed.
Magic leaves the EXTBlock layer off rppd bodies, so `layout/extblock.py` adds it to the GDS
over each PolyRes body, as wide as the kit's own rppd cell draws it.

## Floorplan

The ladder lies in one row of 204 rppd units along the bottom of the block, with the
PMOS switch that PD opens at the left end, in its own NWell. Above it, one band holds the leaf
cells from left to right: the lower tap multiplexer with its hold capacitor, the lower
preamp, the lower StrongARM, the bias, and the upper StrongARM, preamp and multiplexer.
The block measures 44823 um² (signoff's area figure, `signoff run signoff/window.toml
--only lvs` on the block with the approach tap). Above the band, metal5 buses carry every
net between the cells, and the eleven ports of the block are labelled on metal5 at the left
end of their buses.

| Cell | Contents |
|---|---|
| ladder | 200 units of 2 um by 3.6 um, two dummies at each end, PD switch of 16 fingers of 5 um |
| tap_mux | Window and approach decode, four transmission gates, 25.8 um cap_cmim on VTAP |
| bias | 485 um reference resistor in 20 segments, diode, PD switch and driver |
| preamp | Input pair (8 um by 2 um halves), tail, two 194 um loads in 8 segments each |
| strongarm | Input pair, cross-coupled pairs, precharge, two inverters, NOR latch, output inverter |

## Matching

The 32 ladder units between VREF and the 0.840 V tap hold every tap, and they sit at the
centre of the row with 84 units on each side. A linear gradient along the row then moves
the centroid of the tapped section and of the whole string together, so the tap ratios do
not change. The string returns from the right end to the left group on one metal3 track. The switch
joins VREF to the first unit of the centre group on the TOP track, and the last unit of
the left group ends on VSS.
Two dummy units at each end are tied to VSS and dropped by LVS as shorted devices.

Each input pair, in the preamps and in the StrongARMs, is drawn as four equal fingers in
the order A B B A, with a dummy finger at each end whose terminals are all on VSS. The
fingers of one device lie symmetric about the centre of the row.

## Wiring

Inside a cell, devices stand in rows with their gate contacts at one height. Source and
drain contacts rise on metal2 to horizontal metal3 tracks above the row, gates drop on
metal2 to tracks below it, and a net that needs tracks in two channels is joined by a
metal4 spine. In the tap multiplexer, the bias and the preamp the spines stand at the right
of the cell. In the StrongARM each spine stands within the span of its own net's stubs, and
spines keep 1.8 um apart, so that no track runs past its last terminal and the spines of a
pair couple little. A cell's ports are the left ends of their tracks, each in its own
column, so that their rises to the metal5 buses cannot meet. The script stops with an error
where two metal2 stubs of different nets would come closer than the metal2 spacing allows.

The StrongARM decides on a few fF, so every differential pair of nets is wired alike
(failure note Window edges moved outward by the drawn StrongARM wiring). The tracks of a
pair share one span, and each channel lists the nets in an order that reads the same when
it is reversed and each net is swapped for its partner (QB S ON X1 TAIL X2 OP R QI in the
middle channel), with empty slots between the pairs. The port columns of the inputs and of
the preamp outputs have supply columns or empty ones beside them, and each preamp output
bus runs between two quiet buses that span the band (NBIAS, VSS and VDD). Where the device
rows cannot be mirrored, the X1 and ON tracks run further to the left, 11 um and 21 um in
all, which the script does with its `trim` procedure. The extracted sums then differ by at
most 0.04 fF within the StrongARM pairs (ON 18.92 fF, OP 18.89 fF, X1 13.03 fF, X2 13.00 fF)
and 0.6 fF between the preamp outputs (`signoff extract signoff/window.toml`).

The buses of CMPCLK, BELOW and ABOVE end at the comparators, and their ports sit at the
left end of those spans above the band, because the clock bus is charged on every cycle
and the decision buses load the output inverters. The other eight ports lie at the left
edge of the block. The extracted CMPCLK net carries 41.6 fF, and BELOW and ABOVE about
10 fF each.

Every NMOS row has a substrate tie strip just below its gate contacts, and every PMOS row an
NWell tie strip above it, both on VSS and VDD.

Both tap multiplexers are the same cell, with the same approach input and transmission
gate. The lower one's APPR port rises to the VSS bus, and both TAPAPPR ports to the T840
bus, so the two edges see the same devices and nearly the same wiring (VLO 79.8 fF, VHI
81.5 fF, `signoff extract signoff/window.toml` on the block with the approach tap).

## Checks

| Check | Tool | Run by |
|---|---|---|
| DRC, kit deck | KLayout, through `signoff run signoff/window.toml` | CI |
| LVS against `build/lvs/window.spice` | Magic and netgen, through signoff | CI |
| Extraction, capacitance only | Magic, through signoff | CI |
| LU.b and the wide-line spacing rules | `layout/rules.py`, `make rules` | CI |

`layout/rules.py` measures two of the kit's rules on its own. For LU.b it finds the
largest distance from any point of an N+ area outside an NWell to the nearest contacted P+
area outside an NWell, to 0.01 um, and fails above 20 um. For the spacing beside wide lines
it reports each edge pair below 0.22 um on Metal1 beside a part wider than 0.3 um, below
0.24 um on Metal2 to Metal5 beside a part wider than 0.39 um, below 0.6 um where width and
run pass 10 um, and below 5 um on TopMetal2 beside a part wider than 5 um, each over a
parallel run longer than its threshold. Its tests in `tests/test_rules.py` draw small
layouts with known answers.

The window bench on the extracted netlist runs with ngspice's KLU solver, because the
default solver spent most of its time factoring the matrix of the extracted capacitors
(failure note Extracted window runs ten times slower than its schematic).
