# Crossing runs

The sign-off corners pair slow transistors with slow passives and fast transistors with fast
passives, each at one supply. The specification's ranges (1.1 to 1.3 V, -20 to 85 C) also
allow the crossings below, and these runs check the shortest bench of each block there. They
are not part of CI. Their configuration is the crossing configuration in `crossings/`, which
holds the corners and two rows of the specification, and `crossings/run_crossings.sh` runs
them.

## Corners

| Corner | Transistors | Resistors, capacitors, HBT | VDD | Temperature | Run |
|---|---|---|---|---|---|
| ss_wcs_cold_low | ss | wcs | 1.1 V | -20 C | no, exactly the sign-off corner slow_cold |
| ff_bcs_hot_low | ff | bcs | 1.1 V | 85 C | yes |
| ss_bcs_cold_low | ss | bcs | 1.1 V | -20 C | yes |
| ff_wcs_hot_high | ff | wcs | 1.3 V | 85 C | yes |

VREF is 1.0 V at every corner. The two passive crossings keep the supply and temperature of
the sign-off corner with the same transistors (slow_cold and fast_hot).

## Running them

From the root of the project, with the build made by `make -j2`:

```
CROSSINGS_OUT=/work/runs/crossings crossings/run_crossings.sh
```

For each corner the script runs these two commands, one after the other, so that at most two
ngspice runs are active:

```
signoff sim crossings/picoregulator_crossings.toml window --corner CORNER --samples 0 -j 2 --out OUT/window_CORNER
signoff sim crossings/picoregulator_crossings.toml regulation --corner CORNER --samples 0 -j 2 --out OUT/regulation_CORNER
```

It prints the commit of the tree first, each row's line and the wall time of each command. A
row that gave no figure prints `FAILED` and a row over its limit prints `MISSED`, and either
makes the script exit with 1. Name corners on the command line to run only those
(`crossings/run_crossings.sh ss_wcs_cold_low` runs the slow_cold crossing).

## Results

Every figure in this section comes from the schematic (xschem leaves with estimated wire
loads under the hand-written levels, the d_cosim controller in the loop), from the script
above at commit ea027b1, whose circuits and benches are those of 728376b. The window block's
preamp and StrongARM are being reworked, so the window figures are those of the window
circuit at that commit. The script at that commit ran the same commands, but its check of
each row took met rows for failed ones, and it was mended afterwards. The window bench ran
with nominal devices. The loop ran with a 20 mV window and gain 4.

| Corner | window_edge | Limit | Status | vout_band 1 mA | vout_band 4 mA | Limit | Status |
|---|---|---|---|---|---|---|---|
| ff_bcs_hot_low | no figure (ABOVE not set 11 mV above the upper edge) | 8 mV | not measured | 31.49 mV | 24.77 mV | 35 mV | met |
| ss_bcs_cold_low | 2.71 mV | 8 mV | met | 6.64 mV | 0.38 mV | 35 mV | met |
| ff_wcs_hot_high | 4.21 mV | 8 mV | met | 27.39 mV | 2.54 mV | 35 mV | met |

The benches also printed these figures.

| Corner | Edges, up and down | Hysteresis | Decision | VREF, VDD current |
|---|---|---|---|---|
| ss_bcs_cold_low | +0.71 and -2.71 mV at both edges | 3.42 mV | 1.44 ns | 13.6 uA, 17.9 uA |
| ff_wcs_hot_high | lower +3.21 and -3.71 mV, upper +3.21 and -4.21 mV | 6.92 and 7.42 mV | 0.44 ns | 11.7 uA, 21.1 uA |

| Corner | Load | Mean VOUT | VOUT minimum to maximum | Register clock |
|---|---|---|---|---|
| ff_bcs_hot_low | 1 mA | 903.5 mV | 871.5 to 931.5 mV (60.0 mV) | 71 per us |
| ff_bcs_hot_low | 4 mA | 924.8 mV | 924.8 mV (0.008 mV) | 0 |
| ss_bcs_cold_low | 1 mA | 906.5 mV | 906.0 to 906.6 mV (0.68 mV) | 0 |
| ss_bcs_cold_low | 4 mA | 900.4 mV | 900.4 mV (0.004 mV) | 0 |
| ff_wcs_hot_high | 1 mA | 900.7 mV | 874.3 to 927.4 mV (53.1 mV) | 68 per us |
| ff_wcs_hot_high | 4 mA | 897.5 mV | 897.5 mV (0.009 mV) | 0 |

Each window run took 42 to 49 s of wall time and each regulation run 207 to 256 s, with
other designers' simulations on five of the machine's eight cores.

## Upper window edge at ff_bcs_hot_low

At fast transistors, 85 C and 1.1 V the window bench found no ABOVE decision up to 11 mV
above the upper edge, which is as far as its ramp goes, so the row has no figure. To find
the edges, a copy of the bench's run deck, with the same schematic netlist, was run in plain
ngspice (`ngspice -b run.sp`) with the ramp widened to 40 mV past each edge and the preamp
nodes saved. The project's bench was not changed. That run gave these edges against the
nominal 0.890 and 0.910 V.

| Supply | Lower edge, up and down | Upper edge, up and down | Worst | Hysteresis |
|---|---|---|---|---|
| 1.1 V (ff_bcs_hot_low) | +10.21 and -7.71 mV | +15.21 and -10.21 mV | 15.21 mV | 17.9 and 25.4 mV |
| 1.3 V (the same deck at fast_hot) | +3.21 and -4.21 mV | +3.21 and -4.21 mV | 4.21 mV | 7.4 mV |

The supply moves the edges, not the passives. At 1.3 V the crossing ff_wcs_hot_high, with
the bench's own ramp, gave edges within 0.5 mV (one step of the ramp) of the deck at
fast_hot. The load drop of each preamp is about half of VREF less the bias diode's gate
voltage, because the bias resistors and the loads are of the same rppd and the tail mirrors
the bias current. That drop is largest where the gate voltage is least, at fast transistors
and 85 C, and there the pair's sources also sit highest, at about 0.64 to 0.66 V for inputs
at 0.9 V. At 1.1 V the outputs sit near 0.71 to 0.73 V, so the input pair has only 50 to 75
mV across it when the upper edge flips, against 240 to 260 mV at 1.3 V. The pair then leaves
saturation and the preamp's gain falls to about 2.4, against 5.2 at 1.3 V (output difference
for VOUT 59 mV under the upper tap). The StrongARM's kick that remains on the preamp outputs
at the next sample favours the previous decision (failure note Window edge over the limit at
fast_hot with mismatch), and with the low gain this hysteresis reaches 25 mV at the input.
The upper edge is hit harder than the lower one because its inputs sit 20 mV higher, and its
tail 14 mV higher.

The loop shows the same edge. At ff_bcs_hot_low and 4 mA it holds VOUT at 924.8 mV with the
register clock stopped, 14.8 mV above the nominal upper edge, and still meets vout_band.

## Loop at 1 mA with fast transistors

At both fast crossings the loop does not settle at 1 mA. VOUT cycles by 53 to 60 mV with the
register clocked about 70 times per us, and vout_band is met by only 3.5 mV (ff_bcs_hot_low)
and 7.6 mV (ff_wcs_hot_high). The cycle is present at ff_wcs_hot_high, where the window
edges are within 4.2 mV, so it is not caused by the window alone. In sign-off run 3 the
worst vout_band figure over the four sign-off corners was 16.0 mV, with the controller
before commit 2939a02 (the take-back of all but one unit and the register in clock-gated
groups). The section After the comparator rework and the excursion take-back shows the
loop resting at ff_bcs_hot_low with the take-back of two-step excursions.

## The slow_cold crossing

The crossing of slow transistors, cold and 1.1 V with slow passives is the sign-off corner
slow_cold, and was not run again. In sign-off run 3 vout_band at 1 and 4 mA was within 16.0
mV there, and window_edge over 16 mismatch samples was 4.29 mV at worst in sign-off run 1.
Both runs predate the current controller (commit 2939a02) and the current window bench
(commit ab6d717), and no sign-off run has given the window's nominal edges at slow_cold.

## After the comparator rework and the excursion take-back

The window and loop were reworked after the runs above (documents Window comparator and
Controller). These runs were made one at a time on the schematic, with
`signoff sim crossings/picoregulator_crossings.toml window --corner CORNER --samples 0 -j 1`
and, for the loop, `signoff sim crossings/picoregulator_crossings.toml regulation --corner
ff_bcs_hot_low --at iload=0.001 -j 1`, with the circuits of commit 916e5cc. The slow_cold
crossing ran too this time.

| Corner | Lower edge, up and down | Upper edge, up and down | Hysteresis | window_edge (8 mV) |
|---|---|---|---|---|
| ss_wcs_cold_low (slow_cold) | +0.21 and -0.71 mV | +0.21 and -0.71 mV | 0.92 mV | 0.71 mV, met |
| ff_bcs_hot_low | +5.71 and +4.79 mV | +7.21 and +6.29 mV | 0.92 mV | 7.21 mV, met |
| ss_bcs_cold_low | +0.21 and -0.71 mV | +0.21 and -0.71 mV | 0.92 mV | 0.71 mV, met |
| ff_wcs_hot_high | +1.71 and +0.79 mV | +1.71 and +0.79 mV | 0.91 mV | 1.71 mV, met |

At ff_bcs_hot_low both edges still sit 5 to 7 mV high, which leaves 0.8 mV of the 8 mV row
with nominal devices and none for mismatch, which was not run there. The preamp pair is
still near the edge of saturation at fast transistors and 1.1 V, as the section Upper window
edge at ff_bcs_hot_low describes, and the reworked StrongARM no longer adds hysteresis to
it. The loop at ff_bcs_hot_low, 1 mA, 20 mV and gain 4 now rests on one code: 0.88 mV of
error, 1.44 mV peak to peak, a mean VOUT of 899.7 mV and no register clock in the last 1 us,
where the controller before the take-back of two-step excursions cycled by 60 mV.

## With the finished window

The crossings were run again on the window as it stands after the StrongARM rework, with the
controller of the sign-off runs, on the schematic. The window runs used
`BENCHES=window crossings/run_crossings.sh` with the four corners named, at commit 19f1a4e.
The loop runs used `BENCHES=regulation crossings/run_crossings.sh CORNER`, the three corners
side by side, on commit 0b6410d with its window put back to that of 19f1a4e, which is the
next commit. The window circuits of both trees are the same.

| Corner | Lower edge, up and down | Upper edge, up and down | Hysteresis | Decision | window_edge (8 mV) |
|---|---|---|---|---|---|
| ss_wcs_cold_low (slow_cold) | +0.21 and -0.71 mV | +0.21 and -0.71 mV | 0.92 mV | 1.42 ns | 0.71 mV, met |
| ff_bcs_hot_low | +6.71 and +5.79 mV | +8.71 and +7.79 mV | 0.91 mV | 1.05 ns | 8.71 mV, missed |
| ss_bcs_cold_low | +0.21 and -0.71 mV | +0.21 and -0.71 mV | 0.92 mV | 1.36 ns | 0.71 mV, met |
| ff_wcs_hot_high | +1.70 and +0.79 mV | +1.70 and +0.79 mV | 0.91 mV | 0.76 ns | 1.70 mV, met |

The miss at ff_bcs_hot_low is the schematic's. The extracted block, which every sign-off run
uses, gave 1.71 mV there (`signoff sim signoff/window.toml window --corner fast_hot_low`),
and the window block's own configuration keeps that corner as a row. The failure note Window
edges high at fast, hot and low supply gives the cause and the larger taps that were tried.

| Corner | Load | Mean VOUT | VOUT minimum to maximum | Register clock | vout_band (35 mV) |
|---|---|---|---|---|---|
| ff_bcs_hot_low | 1 mA | 903.7 mV | 899.6 to 918.5 mV | 1 per us | 18.47 mV, met |
| ff_bcs_hot_low | 4 mA | 897.8 mV | 897.8 to 897.9 mV | 0 | 2.20 mV, met |
| ss_bcs_cold_low | 1 mA | 903.9 mV | 889.6 to 906.5 mV | 1 per us | 10.37 mV, met |
| ss_bcs_cold_low | 4 mA | 904.8 mV | 904.7 to 904.8 mV | 0 | 4.80 mV, met |
| ff_wcs_hot_high | 1 mA | 903.1 mV | 888.5 to 911.9 mV | 12 per us | 11.85 mV, met |
| ff_wcs_hot_high | 4 mA | 897.4 mV | 896.4 to 897.5 mV | 0 | 3.62 mV, met |

At ff_wcs_hot_high and 1 mA one unit moves VOUT by more than the window, so VOUT drifts
between the edges with a register step about every 83 ns, as the specification expects at
light load and high supply. Each window run took 88 to 106 s and each regulation run 257 to
264 s of wall time.

## Not run

- Mismatch at any crossing, since the window bench ran with nominal devices only.
- The other crossings that the ranges allow, for example ss with bcs passives at 85 C or
  1.3 V, or ff with wcs passives at 1.1 V or -20 C.
- The other loads and benches (0.2 mA, the ripple row at gain 1, load step, wake-up, quiescent
  and power-down).
- The drawn window at the crossings other than ff_bcs_hot_low, since every figure of the
  crossing configuration comes from the schematic.
