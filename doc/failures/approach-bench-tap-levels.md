# Approach bench read the taps before they had settled

## What was seen

The first approach bench took each tap's settled level as its mean over the 50 ns before
the approach ramp, 250 ns after the PD release, and found the last crossing of that level
less 1 mV. At tt on the extracted block it gave 245 to 249 ns for every node, which is the
end of that span. A second version, with the ramp at 500 ns, gave 270 to 310 ns for the
taps and 496 ns for VLO and VHI, and signoff voided the run because a crossing of the level
plus 1 mV found nothing.

## Cause

The taps settle from 0 V with a slow mode of about 40 ns, so at 250 ns they were still 2 mV
low and the level itself was wrong. The comparators kick the taps and the hold capacitors by
about 1 mV at every clock edge (VHI moved 2.4 mV peak to peak), so a crossing of the
waveform at 1 mV finds the ripple, not the settling. A tap that does not overshoot has no
crossing above its level, and a measure that fails and feeds other lines voids the run.

## Fix

The bench now reads every level 50 ps before each rise of the comparator clock, where the
comparators sample it, takes the settled level as the mean of the five samples before the
ramp at 520 ns, and reports the first sample from which the level stays within 1 mV. It uses
no crossing measure that may find nothing. The design note Window comparator (section
Power-down release) gives the figures.
