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
