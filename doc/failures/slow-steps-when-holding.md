# Small time steps while the loop holds a code

## What was seen

These figures come from design runs of the regulation and wake-up benches on the schematic,
with plain ngspice on the decks that `signoff sim` wrote, and from sign-off
run 1 (runs are listed in the document Sign-off runs). A loop run that settles on a held code, with VOUT inside the window, takes three to six
times the CPU of one that keeps drifting. At slow_cold, 1 mA, 20 mV window and gain 4,
600 ns took 10.5 min of CPU, with steps of about 50 ps from start to end, also while
nothing moved. The same run at tt from VOUT 0.9 V, where the loop drifted, took 4.6 min for
2 us. In sign-off run 1 the wake-up runs at tt and slow_cold took
38 and 41 min of wall time.

## What was read

All node voltages and branch currents of the slow run were written out from 440 to 480 ns
(767 time points) and the direction reversals of each were counted. Reversing at nearly
every step were the thermal nodes (dt) of ladder units R52 to R54, with swings of 1e-9 to
3e-8, an internal branch current of the bias block's lowest rppd segment (0.56 uA), the
gate nodes of the array drivers (0.7 uV) and the currents of the d_cosim output bridges
(6 nA). Those ladder units are the ones for which ngspice warns that V(i1,c) exceeds vmax.

## Cause found so far, and fix

ngspice cuts the truncation-error factor trtol from 7 to 1 when a circuit holds XSPICE `A`
devices ("Reducing trtol to 1 for xspice 'A' devices" in every loop run's log). The loop
benches hold the d_cosim controller and its bridges, so every analog node of the macro was
held to a truncation error seven times tighter than in the other benches. The option
`xtrtol=7` keeps the default of 7.

Plain ngspice runs of the deck that the sign-off tool wrote for the regulation run at tt,
1 mA, 20 mV window, gain 4 in sign-off run 1, cut to 1.2 us, on the
schematic, four runs at a time on the 8 cores:

| Options | Time points | Wall time | VOUT against the first row |
|---|---|---|---|
| method=gear reltol=1e-4 (as before) | 24253 | 14.4 min | - |
| the same with xtrtol=7 | 14821 | 7.4 min | at most 0.032 mV apart, same codes |
| the same with reltol=1e-3 | not finished after 22 min, stopped | | |
| xtrtol=7 and a largest step of 1 ns in place of 0.2 ns | 11331 | 6.3 min | 19.5 mV apart, 40 mV p-p against 16 mV: rejected |

`xtrtol=7` now stands in the options of `signoff/picoregulator.toml`. It changes nothing in
the window, power-down and replay decks, which hold no `A` device. The whole CI run, in
sign-off run 3, then took 51.6 min against 75 and 74 min before. Against sign-off
run 1 (same circuits and benches), 35 of the 36 loop, wake-up and quiescent figures
moved by at most 0.15 mV, 0.15 ns or 0.1 uA; vout_band at slow_cold, 0.2 mA moved from
11.19 to 12.33 mV; that is a light-load run, whose overshoot after the start decays only at
0.2 mA over 1 nF, and why it moved more was not looked into.
The window_edge figures, from decks without `A` devices, came out the same.

## Still open

With `xtrtol=7` the run still takes about 80 time points at the two clock edges of each
cycle, on top of the 50 that the 0.2 ns largest step sets. In sign-off run 1,
most 2 us regulation runs took 241 to 298 s of wall time, slow_hot at 4 mA took
708 and 749 s, and the runs at 1 mA at tt and slow_cold took 1470 to 1914 s; in sign-off run 3
(with `xtrtol=7`) the same runs took 152 to 254 s, 440 and 449 s, and 736 to
1150 s. The faster runs spend far fewer points at the edges; their points were not
counted. In a 40 ns stretch of the same run with `xtrtol=7` (1.00 to
1.04 us, every node written out), steps under 20 ps came only within 1.5 ns after the two
clock edges. Ranking the voltage nodes by their second difference against the tolerance at
those steps put the clock gates at the macro input first (CORECLK, the NOR of CMPCLK and
their internal nodes), then the StrongARM tail and latch nodes and the bias block's PD
switch gate. Those edges are the same in every loop run, so this does not yet explain
why the 1 mA runs at tt and slow_cold are slower. The run time limit of each loop bench
stays at 100 min.
