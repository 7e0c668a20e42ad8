# Hold capacitor left open by the taller tap multiplexer

## What was seen

The first layout of the tap multiplexer with the approach input failed LVS against its
schematic (`signoff run signoff/window.toml --only lvs`). Netgen found VLO and VHI split in
two, each with the multiplexer's transmission gates on one piece and the top plate of the
cap_cmim alone on the other. After that was mended, DRC found one NW.e error at the ladder's
new switch: its NWell enclosed the NWell tie strip by 0.23 um, against 0.24 um.

## Cause

The approach input adds three nets to the select logic, so every channel of the cell grew,
and the VTAP track of the upper channel moved to 24.2 um, above the top of the hold
capacitor at 22.4 um. The script joins the top plate on TopMetal1 at the height of the
VTAP track, so the wire ended beside the capacitor. The NW.e error was a slip in the new
switch's NWell, drawn 0.01 um short at its left end.

## Fix

VTAP is now the second track of the upper channel (18.8 um), and the capacitor is centred at
10 um, so both the VTAP and the VSS tracks lie about 4 um inside its plates. The switch's
NWell now encloses its tie strip by 0.33 um. DRC, LVS, extraction and the rule script then
passed (`signoff run signoff/window.toml --only drc,lvs,pex`, `make rules`).
