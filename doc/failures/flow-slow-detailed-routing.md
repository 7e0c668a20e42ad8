# Slow detailed routing of the controller

## What was seen

The first flow run took 8 min on one thread, and the route step took 405 s of it. The
detailed router ran four passes of 30 to 122 s, starting from 669 conflicts (shorts and
Metal2 spacing between neighbouring pins) after its first pass. The controller then had
1294 cells from the synthesis, 300 buffers added for the fanout limit of 8, 40 % core
utilization and a placement density of 0.6, so the cells sat packed in the middle of the
core.

## Cause

Each pass of the detailed router takes time in proportion to the conflicts it mends, and
those come from pins packed close together. The speed script of ABC also added cells that
repair did not need.

## Fix

Synthesis for area, a placement site of padding on each side of every cell, 30 % core
utilization and a placement density of 0.4. The first pass then left 440 conflicts and the
route step took 154 s, with the whole flow at 207 s on one thread. A density of 0.45 at
40 % utilization gave the same result as 0.6, because the global placer raised both to the
uniform density of 0.61 that the padded cells fill, so only a larger core spreads them.
