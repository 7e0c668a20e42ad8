# Late StrongARM decision at slow_cold

## What was seen

In sign-off run 8 one window_edge run at slow_cold (mismatch sample 4) gave no figure. On the
rising ramp the upper decision came 5.07 ns after the CMPCLK edge, past the half cycle that
the window bench allows, so the bench printed an error. The same run repeated with
`signoff sim signoff/picoregulator.toml window --corner slow_cold --samples 5 -j 3` (extracted
window) failed in the same way, and its four crossings came 3.46, 5.07, 3.99 and 3.58 ns
after their clock edges.

## Cause

A copy of that run's deck that also saved the StrongARM's inner nodes showed where the time
went. X1 and X2 fell within 1 ns of the clock edge, and then ON and OP both hung at about
0.52 V for 3 ns before they parted. At ss, -20 C and 1.1 V that level leaves the
cross-coupled NMOS and PMOS close to their thresholds, so the latch regenerated with a time
constant of about 0.37 ns, and the 0.35 mV left at the preamp output on that clock edge was
smaller than the imbalance that the previous decision had left behind. The inverters, the
NOR latch and the output inverter then took another 0.5 ns into the 58 fF of the ABOVE bus.

The extracted netlist showed why the time constant was long. ON and OP carried 27.5 fF of
wiring each, X1 and X2 20.7 fF, against about 10 fF of device capacitance on ON. Every
StrongARM net that needs tracks in two channels ran to metal4 spines at the right end of the
cell, so the tracks of ON and OP ran some 25 um past their last terminal in each of three
channels.

A deck of the extracted window with the preamp outputs forced to a fixed difference that
changes sign on every cycle gave the decision time at slow_cold against the difference
(bench driver `sg13g2_nor2_2`, the macro's own CMPCLK gate):

| Change to the extracted netlist | 5 mV | 20 mV | Regeneration time constant |
|---|---|---|---|
| None | 2.85 ns | 2.34 ns | 0.37 ns |
| M5 and M6 at 2 um | 2.68 ns | 2.29 ns | 0.28 ns |
| and M3 and M4 at 6 um | 2.52 ns | 2.21 ns | 0.22 ns |
| Every StrongARM wiring capacitance halved | 1.86 ns | 1.55 ns | 0.22 ns |

With a 0.5 mV step per cycle and a preamp gain of about 5, the smallest difference that 16
samples and four crossings meet is some 10 uV, which adds about 6 time constants to the
5 mV figure.

## Fix

- M3 and M4 are 6 um wide and M5 and M6 2 um, which cuts the regeneration time constant at
  slow_cold to about 0.22 ns.
- Each StrongARM spine stands within the span of its own net's stubs, 1.8 um from the next,
  and the trims were shortened to 11 um on X1 and 21 um on ON. Extracted, ON and OP carry
  18.92 and 18.89 fF and X1 and X2 13.03 and 13.00 fF.
- The CMPCLK, BELOW and ABOVE buses end at the comparators, which cuts CMPCLK from 72.6 to
  41.6 fF and each decision bus to about 10 fF.
- The window bench drives CMPCLK from `sg13g2_nor2_2`, as the macro does, where it had a
  `sg13g2_nor2_1`.

With all four, `signoff sim signoff/picoregulator.toml window --corner slow_cold -j 3` on the
extracted window measured every one of the 16 samples: decisions within 2.24 to 2.79 ns,
worst edge error 4.72 mV (sample 4), VDD current of the block 32.1 to 33.2 uA against 35.6
uA before.
The same command at slow_hot, tt and fast_hot measured every sample too, with the worst
decision at 2.77, 1.73 and 1.27 ns and the worst edge error at 5.22, 4.71 and 4.21 mV. The
document Window comparator, section Drawn and extracted, has the table.
