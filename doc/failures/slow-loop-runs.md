# Slow loop runs from the matrix order and from long starts

## What was seen

Sign-off run 7 took 65.9 min. Its longest single runs were the load step from 0.5 to 2 mA at
tt (1263 s, against 185 s in run 6, whose sink had a kink at 0 V), the wake-up runs at tt and
slow_cold (24 to 27 min for 3 us), the regulation runs at 1 mA at tt and slow_cold (736 to
1150 s, against 152 to 254 s for most other conditions) and the power-down run at fast_hot
(1003 s for 300 ns). The document Sign-off runs lists the runs.

## What was read

Each figure below comes from a plain ngspice run of a deck that `signoff sim` wrote (schematic,
one thread, with `rusage all` after the transient), while other designers' runs shared the 8
cores.

The load step at tt was run twice from the same deck, once with each sink:

| Sink | Accepted points | Rejected | Fill-in non-zeroes | Factor time | Analysis time | Undershoot |
|---|---|---|---|---|---|---|
| tanh(VOUT / 20 mV) above 0 V (run 6) | 23325 | 4274 | 8794 | 37.5 s | 269 s | 27.381 mV |
| smooth fold-back around 0.1 V (run 7) | 23388 | 4308 | 31457 | 957 s | 1307 s | 27.382 mV |

Both runs took the same time points and gave the same waveform, so the time step was not the
cause. The smooth sink's run spent 73% of its time factoring a matrix with 3.6 times the
fill-in. Its operating point, at VOUT = -7 mV, began with "singular matrix: check nodes
xdut.xwindow.xladder.n35 and n.xdut.xwindow.xladder.xr98.nr1#i2" and then "Pivot for step =
2398 not found" in gmin stepping. Sparse 1.3, the solver the decks used, chooses its pivot
order from the values of the matrix when it orders, and kept that order through the
transient.

Every loop deck of sign-off run 7 was then started and stopped after 5 ns:

| Deck | Corner | Singular first iteration | Fill-in non-zeroes |
|---|---|---|---|
| regulation, 1 mA | tt | yes (ladder n55) | 26028 |
| regulation, 1 mA | slow_cold | yes (ladder n49) | 32452 |
| regulation, 0.2 mA | tt | no | 5596 |
| regulation, 0.2 mA | slow_cold | no | 3495 |
| wakeup, 1 mA | tt | yes (ladder n55) | 26028 |
| wakeup, 1 mA | slow_cold | yes (ladder n49) | 32452 |
| wakeup, 1 mA | slow_hot | no | 5796 |
| wakeup, 1 mA | fast_hot | no | 3368 |

The slow runs of run 7 are exactly those whose first iteration was singular. The ladder is
open in power-down, which the operating point sees, and whether its first iteration is
singular depends on the load and the corner. With KLU (`klu` in the options) the fill-in was
5919 or 5920 in every deck, because KLU orders the matrix from its pattern alone.

Within a clock cycle the time step is the same in every loop run. A 400 ns stretch of the
load-step run held 117 points per 10 ns cycle: about 70 within 1 ns after the two CLK edges,
where the PULSE corners and the bridges' edges set breakpoints, and 45 elsewhere at the
0.2 ns largest step. A loop run's time is therefore its length in cycles times the cost of a
point.

The load step also spent most of its length on its start. From 0 V, the wake preset of 24
units lifted VOUT to 1.138 V at tt and 0.5 mA, and at that load VOUT took until 700 ns to
decay into the window. The step came at 1.2 us.

## Fix

- The loop decks use KLU (`method=gear reltol=1e-4 xtrtol=7 klu` in `signoff/picoregulator.toml`).
- The load-step bench starts VOUT at 0.9 V (`.ic`), holds the register at code 0 in test
  mode for 20 ns, and steps at 400 ns, on a CLK fall as before. It stops 400 ns after the
  step for the undershoot row and 2 us after it for step_band. It prints an error, not a
  figure, when VOUT leaves the 35 mV band in the 100 ns before the step, or when VOUT is
  still at its minimum in the last 100 ns.
- The wake-up bench stops at 1.5 us, 450 ns past the latest settling that the row allows.

Run times and figures, schematic:

| Run | Command | Before | After |
|---|---|---|---|
| regulation, tt, 1 mA, 20 mV, gain 4 | plain ngspice on the deck of `signoff sim ... regulation --corner tt` | 736 to 1150 s in run 3 (Sparse) | 245 s, vout_error_mv 15.992 against 16.0 (KLU) |
| load_step, tt, 0.5 to 2 mA | plain ngspice on the deck of `signoff sim ... load_step --corner tt` | 1307 s, undershoot 27.382 mV | 78 s (KLU), 85 s (Sparse), 27.367 mV in both |
| load_step, tt, both rows in series | `signoff sim signoff/picoregulator.toml load_step --corner tt -j 1` | 1263 s and 235 to 369 s in run 7 | 372 s together |

## Still open

The undershoot of the 0.5 to 2 mA step is taken from one state of the loop at the step,
and a dead-zone loop may rest anywhere in its window. The figure moves with that state.

Sign-off run 8, the first with the extracted window in every loop bench, took about 74 min.
signoff started the benches in the order of the configuration, so the quiescent bench began
only after about 33 min of regulation and window runs. Its runs summed to about 370
core-min, which is 46 min on 8 cores at best, so moving the quiescent bench first will not
bring CI under 45 min alone. The 25 regulation runs (189 core-min, 6.2 to 11.2 min each with
eight runs sharing the cores) must be shortened too, for example by starting each at its
settled code as the load-step bench now does.

## Sign-off run 8: what was read and the first cut

Every figure in this section is from the extracted window block. "Run 8" figures come from
the decks and logs of sign-off run 8 in `/work/ci/picoregulator/build/signoff/picoregulator/spec/`
(8 runs sharing 8 cores); the others from runs in `/work/runs/citime/` while other designers'
runs kept the load of the 8 cores at 6 to 9.

### The quiescent replay

Run 8's replay (`quiescent/tt_iload_0.001/replay.sp`) took 24 min for 206 ns and 4620
accepted points, 0.31 s a point, against 28197 points in 6 min for the 2 us loop run
(0.013 s a point). The first 40 ns of the same deck, rerun with `rusage all` (plain
ngspice, one thread, `/work/runs/citime/q0/replay40.sp`):

| Circuit equations | Non-zeroes | Accepted / rejected points | Iterations | Load | Factor | Solve | Transient |
|---|---|---|---|---|---|---|---|
| 42870 | 292400 | 581 / 176 | 2938 | 105 s | 13.9 s | 2.2 s | 129 s |

The 1234 cells on PSP transistors make a matrix seven times as large as the loop's, and
81% of the time goes to evaluating the devices, about 5 iterations for each accepted point.
The points themselves: a TM cycle at the start held about 110 points, an idle cycle in the
replayed span 146 to 175, an active one 340 to 560. In an idle cycle about 40 points fall
within 1 ns after each CLK edge, where the controller's clock gates and the CORECLK gate
switch. The rest follow the breakpoints of the BELOW and ABOVE sources: their PWL lists kept
a sample at least every 1 ns (308 and 229 corners for 206 ns), although between decisions the
recorded levels change only by microvolts, and after each breakpoint ngspice restarts with a
short step (in the cycle from 150 to 160 ns, 25 breakpoints and 147 points). The replay of 206
ns also spent 55 ns on TM (30 ns) and a lead of two idle cycles before the replayed span.

Fix in `scripts/quiescent.py`:

- The BELOW and ABOVE PWL lists keep a sample only where the level has moved by more than
  20 mV from the last one kept, with the sample before it, so each edge (and each clock kick of
  more than 20 mV) keeps its shape and the flat stretches between hold no breakpoint.
- The replay's largest step is 2 ns (`tran 0.5n STOP 0 2n`) in place of 0.5 ns; near the
  CLK edges the truncation error keeps the step short as before.
- TM lasts 20 ns (two register edges) and the lead one idle cycle, so the replay runs 186 ns
  in place of 206 ns. The replayed span, the kept cycles and the idle reference cycles are
  unchanged (15 of 43 cycles, 6 active, 5 idle reference cycles in run 8).
- The replay deck ends with `rusage all`.

The replay alone was rerun on run 8's loop record (`quiescent/tt_iload_0.001/loop.txt`) with
the cells and header of run 8, by `/work/runs/citime/replay/drive.py`, which calls
`replay_controller` of the script (plain ngspice, one thread, two replays side by side):

| Replay | Span | Accepted / rejected points | Iterations | Load time | Wall time | iq_controller_ua |
|---|---|---|---|---|---|---|
| run 8 | 206 ns | 4620 | | | 24 min (8 runs on 8 cores) | 76.54 |
| B: edge-only PWL, TM 30 ns, lead 2 cycles, largest step 0.5 ns | 206 ns | 4667 / 933 | 20788 | 1300 s | 1555 s | 76.441 |
| A: all of the fix | 186 ns | 4328 / 894 | 19548 | 1223 s | 1466 s | 76.439 |

The figure stays within 0.13% (0.1 uA), but the replay is only 6% shorter: the breakpoints
were not what set the points. With the flat stretches gone and a 2 ns step, an idle cycle
still holds about 145 points, 55 within 0.7 ns after the CLK fall and 90 within 1 ns after
the rise, with steps down to 1 ps around 5.10 ns after the fall. There the CLK PULSE corners
meet the clock kicks recorded on DBELOW and DABOVE in the loop (20 to 80 mV, about ten PWL
corners each after every edge, which the 20 mV tolerance keeps), and the 1234 cells switch.
The replay stays at about 0.33 s a point, 4.5 iterations of a 42870-equation matrix, and
about 25 min in series; as the first bench it still ends well before the others.

Not tried, for lack of time: a tolerance of 0.1 V, which drops the clock kicks from the
replayed decisions; fewer idle reference cycles (REPLAY_MARGIN 2), which would leave the
idle charge to the cycles two from an active one (13.27 to 13.73 uA-cycles against 13.2 to
14.1 for all idle cycles in run 8, so a change of about 0.1 uA in the figure).

### The regulation runs

The 25 runs started from 0 V on the wake preset of 24 units. At tt and 1 mA VOUT overshot
to 1.1 V and came back to the window only after 430 ns (run 8's quiescent loop record, which
is the same bench), and at 0.2 mA five times slower, hence 2 us and 3 us for a 1 us measure.

The bench now loads a start code, the load over one unit's current at VOUT = 0.9 V, in TM
with VOUT started at 0.9 V (`.ic`). A DC run of `power_slice` alone (schematic,
`/work/runs/citime/unit/`) gave the unit's current at VOUT = 0.9 V:

| vdd | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 1.1 V | 0.101 mA | 0.086 mA | 0.080 mA | 0.125 mA |
| 1.2 V | 0.159 mA | 0.138 mA | 0.126 mA | 0.194 mA |
| 1.3 V | 0.220 mA | 0.196 mA | 0.177 mA | 0.266 mA |

The deck sees vdd but not the corner, so it takes 0.095 mA at 1.1 V, 0.155 mA at 1.2 V and
0.25 mA at 1.3 V, linear between; the start lies within about 10 units of the settled code at
every row's corner and vdd.

TM must hold the code for 100 ns. After PD falls, the comparators give no valid decision for
some 70 ns: with TM released at 50 ns, a trace at tt and 1 mA (older window layout,
`/work/runs/citime/reg_tt2/`) showed BELOW with VOUT at 894 to 916 mV until about 70 ns; the
loop closed on it, stepped up to 18 units and fell into the large limit cycle between 4 and
16 units (vout_error_mv 22.2, 51 register clocks per us), not into the slow drift cycle
between 6 and 7 units that run 8 reached from 0 V (11.2 mV, 8 per us). The loop has both
cycles, and which one a run reaches depends on its start, so a change of start must be
checked against run 8 row by row. Every run now lasts 1.3 us and the last 1 us is measured
as before.

| Row | Command | Run 8 (2 us) | This bench (1.3 us) |
|---|---|---|---|
| tt, 1 mA, 20 mV, gain 4 | `signoff sim signoff/picoregulator.toml regulation --corner tt --at iload=0.001 --at window_mv=20 --at gain=4 -j 1 --out /work/runs/citime/reg_new` | 458 s; 11.1612, 21.7318, 894.492 mV, 8 per us | 267 s; 11.1548, 21.7317, 894.789 mV, 8 per us |
| fast_hot, 1 mA, 20 mV, gain 4 | same with `--corner fast_hot --out /work/runs/citime/reg_fh` | 431 s; 29.8511, 58.5761, 901.338 mV, 72 per us | 279 s; 29.799, 58.568, 900.768 mV, 69 per us |

(vout_error_mv, ripple_mv, vout_mean_mv, clock_rate_per_us.) fast_hot at 1 mA is in the large
cycle in both. vout_mean_mv and the clock count move by a fraction of one cycle's worth,
because the last 1 us begins at another phase of the cycle. The other 23 rows were not run.

### A larger step

| Deck | Largest step | Accepted points | Time | Figures |
|---|---|---|---|---|
| regulation, tt, 1 mA (`/work/runs/citime/reg_step05/`) | 0.5 ns | 15826 for 1.3 us | 257 s analysis | 11.154, 21.7564, 894.798 mV, 8 per us |
| regulation, tt, 1 mA (reg_new above, and the older layout's trace) | 0.2 ns | 17818 for 1.3 us (older layout) | 267 s | 11.1548, 21.7317, 894.789 mV, 8 per us |
| window, tt, sample 1 (run 8's deck, `/work/runs/citime/win02`, `win05`) | 0.2 ns | 22978 | 105.8 s analysis, 106 s wall | edge_error_mv 2.7293, decision_ns 2.3403, idd_ua 41.8964 |
| window, tt, sample 1 | 0.5 ns | 19962 | 105.2 s analysis, 106 s wall | 2.7293, 2.3381, 41.8898 |

The figures agree, but neither deck ran faster with the larger step: it saved 11 to 13% of
the points, and the points it saved were cheap ones between the edges, where a point needs
one or two iterations. Both decks keep 0.2 ns.

In the loop the larger step saved about 11% of the points and no time that the load on the
cores let show: most points lie within 1 ns after the CLK edges, where the truncation error
sets the step. The loop decks keep 0.2 ns.

### Core time

| Bench | Run 8 (core-min) | After this cut (core-min, estimated) |
|---|---|---|
| quiescent | about 30 (loop 6, replay 24) | about 29 (replay 6% shorter) |
| regulation | 189 | about 114 (2 us runs to 1.3 us, 0.65 of their time as measured at tt and fast_hot at 1 mA; 3 us runs to 1.3 us, 0.43) |
| window | 111 | 111 |
| load_step | 42 | 42 |
| wakeup | 19 | 19 |
| power_down | 9 | 9 |
| total | about 370 | about 325 |

This first cut does not reach the 250 core-min that 45 min on 8 cores needs. With the
quiescent bench first, its 30 min in series end well inside the others, and the rest take
about 295 core-min, some 42 min on the 7 other cores. The next cuts: the 64 window runs
(111 core-min, of which 200 ns settle and 1.7 us of ramp at 0.05 mV/ns each, whose rate the
edge measurement needs), the replay's clock-kick breakpoints, and the 1 mA start of the
wake-up and load-step runs.

## Sign-off run 9: the order of the runs

Sign-off run 9 (`.ci/run` on a fresh clone of 3e737cd, empty HOME) took 54.3 min and ended
`SIGNOFF OPEN` for the macro and `SIGNOFF PASS` for the window block. Its run folders showed
that signoff starts the runs in the order of the specification's rows, not in the order of
the `[[bench]]` entries: every regulation run first (00:30 to 00:44 by the run's clock), then
the 64 window runs (00:44 to 00:59), the load-step and wake-up runs, and the quiescent and
power-down runs last, at 01:02. Moving the quiescent bench to the head of the configuration
therefore changed nothing. The quiescent bench took 22.2 min there (loop 6.7 min, replay of
16 cycles 15.6 min), and from 01:12 it ran alone while seven cores stood idle, so it set the
end of the run at 01:24.

Since the rows' order is the locked specification's, the quiescent bench must be short
itself. Its loop now starts in test mode near its settled code as the regulation bench does,
runs 1.5 us and averages its whole drift periods from 300 ns. The replay keeps two cycles
around each active one (REPLAY_MARGIN 2), and each run of consecutive replayed cycles is
replayed on its own from the loop's register code there, in its own ngspice, all at once.
The left-out cycles between two such runs hold the code, so nothing carries over.

| Run | Command | Replay | iq_controller_ua | Wall time |
|---|---|---|---|---|
| Run 8's fix, margin 3, one replay | replay of the loop record of the controller's own quiescent run by `replay_controller` (plain ngspice, three other replays beside it) | 16 cycles | 47.82 | 1212 s |
| Margin 2, three runs side by side | the same | 12 cycles, longest run 6 | 48.01 | 606 s |
| The whole bench | `signoff sim signoff/picoregulator.toml quiescent --corner tt -j 1` (extracted window, other runs beside it) | 24 of 92 cycles over two drift periods, in 5 runs | 51.52 (iq_ua 113.4) | 14 min |

Run 9 had given iq_ua 113.2 with the bench before this change. The bench now needs about
four processes for its last 10 min, when the other benches have ended.

Sign-off run 10, with these changes and nothing else, took 43.7 min. Its quiescent bench
started 29 min into the macro's run and took 14.1 min: the loop 4.7 min, then five replays
of 3 to 6 cycles side by side, 6.1 to 9.4 min each. It printed 113.4 uA.

## Sign-off runs 12 and 13: the model, the flow and a fourth window fault

### What was seen

Sign-off run 13 was green but took 46.5 min (2793 s). The macro's run added the model's
block runs to its four undershoot runs (about 1.2 core-min each, beside the transistor
step), the controller flow (4.2 min on one core), the logic bench, and the planted logic
fault. The window block's own run added eight window runs for its fourth fault (the row
unpatched and patched at every corner), and ran at a lower priority two runs at a time. The
quiescent bench started 30.5 min into the run, its loop took 5.0 min and its five replays
about 10 min, and the macro's run ended at about 46 min. The window block's run ended 40 s
after it. Run 12 had been slower still, with design runs of the window block beside it.

### Fix

The quiescent bench now averages one whole drift period (535 to 995 ns at tt) and replays
the cycles of that period only, so its loop stops at 1.2 us and it replays three runs of
cycles in place of five. Evaluated offline on the loop record and replays of sign-off run
11, the one-period figure is 113.35 uA against 113.36 uA over two periods (controller 51.50
against 51.52 uA). The replay loads its register code in one TM cycle (10 ns) in place of
two. A design run of the whole bench with that change alone
(`signoff sim signoff/picoregulator.toml quiescent --corner tt`) gave 113.4 uA, with
replays of 296 to 487 s. The wake-up bench stops 200 ns after the row's 1 us in place of
450 ns. The window block's own run takes four runs at a time at the lower priority, so that
it finishes in the cores that the quiescent replays leave idle.

## Sign-off runs 16 and 17: a slower machine and a starved window block

### What was seen

Run 16 took 61.1 min and run 17 67.9 min, against 40.9 min for run 15, with the same benches
and one more window run in the window block's configuration (its fifth corner). Every bench
ran slower: a regulation run took 6.6 to 8.7 min in run 17 against 3.7 to 4.3 min in run 15,
and the same regulation run (tt, 1 mA, gain 4) took 294 s on the otherwise idle machine.
In run 17 the window block's five edge runs, at nice 10 behind the macro's eight, had not
finished after signoff's 30 minute time-out, so its edge row gave no value, its planted
fault could not be judged, and its configuration ended `SIGNOFF FAIL`. In run 16 the same
runs had ended after 29.1 min.

### Fix

The window block's configuration now runs at the macro's priority, three runs at a time,
and its window bench has the macro benches' time-out of 100 min. Its runs then take their
share of the cores from the start. The CI time stays over the 45 min limit on this machine;
nothing was cut from the benches to make up for it.

## Sign-off runs 19 and 20: the solver tolerance

### What was read

ngspice's `rusage` on the tt 1 mA regulation deck put 83 % of the run in its load phase,
where the devices and the XSPICE bridges are evaluated, so the number of Newton iterations
sets a loop run's time. The same deck took 129 s at reltol 1e-3 against 237 s at 1e-4. A
run of every row of the macro at tt at both settings (document Sign-off runs, section Solver
tolerance) gave the same figures within 0.35 mV, one 0.5 mV ramp step on a window crossing,
and 1.6 uA on the quiescent figure, in a little over half the time.

### Fix

The macro's configuration runs at reltol 1e-3. Sign-off run 19 then took 23.8 min, its
macro configuration `SIGNOFF PASS`. The window block's own configuration stays at 1e-4,
because at 1e-3 its fifth corner stopped with "Timestep too small". With that, sign-off
run 20 ended `SIGNOFF PASS` on both configurations in 25.8 min. No bench was shortened and
no run was left out.

## Sign-off runs 22 to 25: the wake-up's cost

### What was seen

Sign-off run 20 took 25.8 min. Run 22, with the wake-up by the approach tap, took about
45 min, run 23 (the same tree with its misses listed) 45.4 min, run 24 40.2 min and run 25
39.1 min, each over the aim of 30 min.

### What was read

The times of the files in each run folder of run 24 (README, section CI time) give about
267 core-min for the macro's rows, 14 for its faults and 34 for the window block's
configuration, some 315 core-min in all, which 8 cores cannot turn round in less than about
39 min. Against run 20, the wake-up's rows tripled the wake runs (9 to 36 core-min, and the
0.1 ns step limit that slow_cold needs made each run about a fifth longer under the CI's
load), and the controller, which the wake-up took from about 1700 to 3289 routed cells,
made the quiescent replay (14 to about 38 core-min), the power-down bench (4.5 to 8.2 min)
and the flow (4 to 11 min) longer. The quiescent bench starts 18 to 20 min into the rows, because
signoff starts runs in the order of the specification's rows, and its replays of the routed
controller then take 9 to 14 min each (66,619 circuit equations and about 1 s per accepted
time point; one replay of run 22 spent 430 s loading the devices and 223 s factoring of its
676 s), so it sets the end of the rows.

### Attempts

| Attempt | Result |
|---|---|
| 1. reltol 1e-3 in the macro's configuration (runs 19 and 20) | 25.8 min before the wake-up |
| 2. The load step at 100 to 110 ns in place of 400 ns (run 24), which the matched phase allowed | load_step 28 to 23 core-min; the run took 40.2 min against about 45 min, with the slow_cold wake runs now running to their end |
| 3. A step limit of 1 ns in place of the 0.2 ns print step in the regulation, window and load-step decks, and in the wake deck beside 0.1 ns for 6 ns from the PD release (run 25) | design runs gave the same figures: the window at tt, sample 1, every crossing within 0.0001 mV in 51 s against 67 s; regulation at tt and 1 mA within 0.003 mV in 73.5 s against 93.6 s (a 2 ns limit took 88.9 s); the load step at fast_hot within 0.04 mV; the window block's edge at fast_hot_low and reltol 1e-4 the same 1.211 mV. Sign-off run 25 then took 39.1 min with the rows at 224 core-min against 245, but two runs stopped with "Timestep too small": regulation at tt, gain 1, 10 mV window at 1121 ns, and the window at fast_hot, sample 2, at 1516 ns, so regulates_typical and window_edge gave no value there. The 1 ns limit was taken back from the regulation, window and load-step decks; the wake deck keeps it beside its 0.1 ns stretch, whose twelve runs in run 25 met with the figures of run 24 within 0.6 ns, at 28.8 core-min against 35.9 |
| 4. Looked at, not made: splitting the quiescent replays into runs of at most three cycles; a faster window ramp | the first starts replays inside a decision with the step flags cleared, so the replayed charge would no longer be the loop's, on a figure 3.2 uA under its 120 uA limit; the second coarsens the window_edge measure of a locked row |

### What it needs

The project's own synthesis (`scripts/synth_controller.tcl`) gives the controller 2111 cells.
Variants of the RTL, each synthesized the same way and not kept, show where they go: CODE
taken from the register alone, without its candidates, gives 1300 cells; the wake-up's code
held, without its moves, 1179; the loop's step fixed at one unit, without the variable
shifters, 1667. A controller of some 1700 routed cells again, with the wake-up's code moves
folded into the loop's shifters and CODE's candidates built from the few units around the
thermometer boundary, would shorten the quiescent replay, the power-down bench and the flow, and would
lower the quiescent current towards its aim as well. That is a change to the register's
logic, left open; the CI time stays in `signoff/pending`.

## After sign-off run 27: a smaller controller and a faster window ramp

### What was read

Sign-off run 27 took 39.9 min. The times of the files in its run folders give, for the
macro's rows, regulation 72.6 core-min (25 runs), window 73.4 (64 runs), load step 22.3,
wake-up 23.5, quiescent 15.9 min of wall time from 19.5 min into the rows (its replays
three at a time), power-down 8.0 and flow 10.5 min; the rows ended 35.4 min in. The window
block's own configuration ran beside them, and the macro's faults after them.

### Attempts

| Attempt | Result |
|---|---|
| 5. The controller's register as a count of units, and CODE decoded by eights (document Controller, section The register as a count) | 886 routed cells in place of 3289; the flow in 172 s against 579 s (one thread, design run); the quiescent bench in 5.2 min (loop 2.6 min, replays 1.6 to 2.5 min) against 15.9 min in run 27, and the power-down bench in 2.4 min, each a design run with a few other runs on the machine |
| 6. The window bench's ramp at 1 mV per cycle, each crossing read midway between the samples around its flip (document Window, section The bench's ramp) | 940 ns a run in place of 1740 ns; 16 runs at slow_hot (extracted window, design run) in 2.3 min on four jobs, every crossing within 0.72 mV of run 27; the window block's edge run at fast_hot_low in 79 s with edge 0.92 mV (1.21 mV in run 27) |

A list schedule of run 27's runs in their order on 8 slots, each with its duration in run
27, ends the rows at 35.5 min, as run 27 did. With the window runs at 0.54 of their
duration, the quiescent bench at 6.5 min and the power-down and flow benches at 3.5 min each,
it ends them at 21.9 min, with the quiescent bench from 15.4 to 21.9 min. The faults and the
build come on top, some 4.5 min in run 27. This is an estimate from run 27's durations, not
a run.

### Result

Sign-off run 28, a `.ci/run` on a fresh clone of f87df4d with both changes, took 27.2 min
(1631 s): the macro's rows 23.3 min, its faults 3.5 min, the window block's configuration
beside them. The window runs took 0.6 to 0.9 min each (42 core-min for 64 runs), the
quiescent bench 5.0 min from 16.6 min into the rows, the power-down bench 1.8 min and the flow
3.0 min. Every figure but the window bench's, the quiescent current, the power-down current
and the flow's slacks was the same as in run 27. The CI time is off `signoff/pending`. The
README's section CI time gives each bench's core-minutes.
Sign-off run 29, on the same design with one unused signal taken out of the controller,
took 26.7 min (1604 s), the macro's rows 22.9 min.

## Sign-off run 30: a slower machine

### What was seen

Run 30, on a fresh clone of a commit whose benches, circuits and logic are those of run 29,
took 44.6 min (2676 s) and 314 min of CPU, past the 30 min and the 240 CPU-minutes that CI
is given. Every bench ran slower: the macro's rows took 37.4 min (2246 s) against 22.9 min,
its faults 400 s against 206 s; the regulation runs took 4.0 to 5.4 min each (114 core-min
for 25 runs) against 2.6 to 4.0 min (76 core-min), the window runs 0.9 to 1.6 min (76
core-min for 64) against 0.6 to 1.0 min (45), the wake-up runs 2.9 to 4.2 min (41 core-min
for 12) against 23 core-min. `ps` after the run showed no other busy process (the machine
was not watched during it), and the steal time since the machine started was 12 s. Three
regulation runs at tt and 1 mA (two at 1.2 V, one at 1.1 V), one after another on the idle
machine afterwards (`signoff sim`, a design run), took 10.0 min together.

Run 31, on the same benches with documents changed, took 47.5 min (2848 s) and 336 min of
CPU: the macro's rows 40.2 min (2414 s), its faults 410 s, the regulation runs 4.0 to 5.2 min
(118 core-min), the window runs 1.1 to 1.8 min (83 core-min), the wake-up runs 3.4 to 4.3 min
(46 core-min). `ps`, read about 10, 20 and 30 min into the run, showed only the run's own
processes busy, and the steal time grew by 8 s during it.

### Still open

The cause was not looked into beyond this, and nothing was changed or cut. `signoff/pending`
lists the CI time again.

