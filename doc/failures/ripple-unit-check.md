# Ripple figure taken for a unit slip

## What was seen

In sign-off runs 1 and 2 the ripple row stood as not measured: the
sign-off tool read ripple_mv of 0.0035 to 0.0082 against a limit of 8 mV and took it for
a figure printed without its prefix. The table of the first run showed the row as not
measured, which was read as met when the results were written up, so the README called it
met.

## Cause

The figure is right. At 4 mA and 1.1 V the loop settles on one code inside the window
and holds it, so over the last 1 us VOUT moves only by the comparators' kick on 1 nF.
The regulation bench did not say that its ripple figure is printed in mV as it stands.

## Fix

The regulation bench in `signoff/picoregulator.toml` lists ripple_mv in `as_printed`,
with the reason beside it. A `signoff sim` run of the single ripple point at tt
(schematic) then gave 0.0051 mV, the same as before, and the row met. The README's status
of a row has to be read from the status column of the sign-off table, not from its figures.
