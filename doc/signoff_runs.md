# Sign-off runs

Each whole sign-off run below is one `.ci/run` (which calls `make test`, and so `signoff run`
on every configuration in `signoff/`) on the design machine, 8 cores, eight single-thread
ngspice runs at a time. The docs name a figure's run by its number here. Up to run 7 every
figure comes from the schematic; from run 8 on, the window is drawn and extracted in every
loop bench and in the window_edge row, and the other analog blocks stay schematic.

| Run | Circuits and benches | Where | Ended | Wall time |
|---|---|---|---|---|
| 1 | the first whole loop: every bench of the specification's transistor rows, decks with `method=gear reltol=1e-4` | clean clone | `SIGNOFF FAIL` (ripple row not measured) | 75 min |
| 2 | the same circuits and benches as run 1 | the project's CI on a submission | `SIGNOFF FAIL` on ripple_mv, read as a unit slip; exit code 2 | 74 min (4435 s) |
| 3 | as run 2, with `xtrtol=7` in the deck options and ripple_mv declared as printed in mV | clean clone, empty HOME | `SIGNOFF OPEN` | 51.6 min (272 min of CPU) |
| 4 | as run 3, docs only changed | fresh clone with only the shared folder beside it, empty HOME | `SIGNOFF OPEN`, 40 tests passed, exit code 0 | 60.6 min |
| 5 | as run 4, with the project's own row step_band (a 1 to 4 mA step) | fresh clone with only the shared folder beside it, empty HOME | `SIGNOFF FAIL`: the step_band run at slow_cold stopped at 2.1 ns, because the load-step bench started VOUT at -9.7 V | 58.6 min |
| 6 | as run 5, with the load-step sink folded back below 0 V by a factor with a kink at 0 V | fresh clone with only the shared folder beside it, empty HOME | `SIGNOFF FAIL`: the step_band run at tt stopped at 0.115 ns | 52.8 min |
| 7 | as run 6, with the load-step sink folded back smoothly around 0.1 V | fresh clone with only the shared folder beside it, empty HOME | `SIGNOFF OPEN`, 43 tests passed, exit code 0, step_band met at every corner | 65.9 min |
| 8 | the drawn and extracted window in every loop bench and the window_edge row, the reworked comparator, the controller with the excursion take-back, grouped register clock and power-down header, the window block configuration with three planted faults, KLU | fresh clone of b6cfbb7 with only the shared folder beside it, empty HOME | `SIGNOFF FAIL` for the macro: one window_edge run at slow_cold gave no figure (decision 5.07 ns after the clock edge), and that row was not on the pending list of that commit; `SIGNOFF PASS` for the window block; exit code 2 | about 74 min |
| 9 | the StrongARM with wider cross-coupled pairs, spines within their spans and short clock and decision buses, the controller with a first step of one unit, the regulation runs from near their settled code, the window block's sign-off beside the macro's | fresh clone of 3e737cd with only the shared folder beside it, empty HOME | `SIGNOFF OPEN` for the macro, `SIGNOFF PASS` for the window block, 95 tests passed, exit code 0 | 54.3 min (3255 s) |
| 10 | as run 9, with the quiescent bench's loop from near its settled code and its replay split into runs of consecutive cycles side by side | fresh clone of 8d5f982 with only the shared folder beside it, empty HOME | `SIGNOFF OPEN` for the macro, `SIGNOFF PASS` for the window block, 97 tests passed, exit code 0 | 43.7 min (2624 s) |
| 11 | as run 10, with the unused replay helpers removed and comments brought up to date | fresh clone of cfdaec2 with only the shared folder beside it, empty HOME | `SIGNOFF OPEN` for the macro, `SIGNOFF PASS` for the window block, 96 tests passed, exit code 0, the same figures as run 10 | 43.0 min (2582 s) |
| 12 | the real-number model in the load-step bench with its block runs, the logic bench and reset test, the controller's OpenROAD flow, the datasheet's figures in the regulation and wake-up benches, the window block's fourth fault (its first version) | fresh clone of 0c60305 with only the shared folder beside it, empty HOME, while design runs of the window block used one to two more cores | `SIGNOFF FAIL` for the window block: its fault mux_select_slip moved the edges onto the start of the bench's ramp, so the edge row gave no figure, which sign-off does not count as a catch. The macro's run was stopped at 49 min, in its quiescent replays, before its verdict | stopped at 49 min |
| 13 | as run 12, with the window block's fourth fault moving the lower edge 20 mV inside the bench's ramp, the quiescent replay's code loaded in one TM cycle, and the window block's run at a lower priority | fresh clone of c2275bf with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro and for the window block, exit code 0, but over the 45 min limit (failure note Slow loop runs from the matrix order and long starts, section Sign-off runs 12 and 13) | 46.5 min (2793 s) |
| 14 | as run 13, with the quiescent bench over one drift period (loop to 1.2 us, three replays), the wake-up bench to 1.25 us, and the window block's run four runs at a time | fresh clone of 8d0d054 with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro and for the window block, 228 tests passed, exit code 0, every row met with the figures of run 13 and quiescent 113.4 uA | 41.5 min (2487 s) |
| 15 | as run 14, with one layout picture script and the load-step deck's start code from the load-step script alone | fresh clone of 4113252 with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro and for the window block, 231 tests passed, exit code 0, every figure the same as run 14 | 40.9 min (2455 s) |
| 16 | as run 15, with the loop benches' start code from one Python module, window taps of 2 pF in two cap_cmim, and the window block's own configuration at a fifth corner, fast_hot_low, five runs at a time | fresh clone of 0b6410d with only the shared folder beside it, empty HOME | `SIGNOFF FAIL` for the macro: model_agreement 28.54 % at fast_hot against 15 % (ripple 7.60 mV at tt, window_edge 6.22 mV at slow_hot, every other row met); `SIGNOFF PASS` for the window block, its fault caught at all five corners; 232 tests passed; exit code non-zero | 61.1 min |
| 17 | as run 16, with the window taps back at 1 pF, so every circuit and bench as in run 15 but the start-code module, and the window block's configuration at five corners, five runs at a time at a lower priority | fresh clone of e44da3f with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro, every figure the same as run 15; `SIGNOFF FAIL` for the window block: its five edge runs, niced behind the macro's, had not finished after signoff's 30 minute time-out, so the row gave no value and its planted fault could not be judged; 232 tests passed; exit code non-zero | 67.9 min |
| 18 | as run 17, with the window block's configuration at the macro's priority, three runs at a time, and a 100 min time-out on its window bench | fresh clone of 605c724 with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro and for the window block, 232 tests passed, exit code 0, every macro figure the same as runs 15 and 17 | 53.8 min |
| 19 | as run 18, with reltol 1e-3 in place of 1e-4 in both configurations | fresh clone of 93c356e with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro; `SIGNOFF FAIL` for the window block: its edge run at fast_hot_low stopped with "Timestep too small" at 716 ns, so the row gave no value there and its planted fault could not be judged; 232 tests passed; exit code non-zero | 23.8 min |
| 20 | as run 19, with the window block's configuration back at reltol 1e-4 and the tests' ngspice runs in one helper | fresh clone of 7f78cae with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro and for the window block, 232 tests passed, exit code 0, every macro figure the same as run 19 | 25.8 min (1548 s) |
| 21 | as run 20; the commits after it change only documents and the datasheet's plots | fresh clone of f0acd26 with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro and for the window block, 232 tests passed, exit code 0, every macro figure the same as run 20 | 25.3 min (1517 s) |
| 22 | the wake-up by the approach tap, APPR and the ladder's PD switch at its VREF end, the master clock gate, the routed controller in the quiescent replay, the wake rows at 0.2 mA and at 4 mA with 1.1 V, the planted fault unit_length_slip (L = 1.3 um, aimed at the undershoot row) | fresh clone of 3e24e0b with only the shared folder beside it, empty HOME | `SIGNOFF FAIL` for the macro: wake_time, wake_light and wake_heavy gave no value at slow_cold ("Timestep too small" 1.4 ns after the PD release), model_agreement 24.92 % at fast_hot, and the fault's undershoot runs gave no value, so it was not caught; every other row met (quiescent 116.8 uA, flow setup slack 0.221 ns). `SIGNOFF PASS` for the window block. 361 tests passed; exit code 2. The four failing rows are listed in `signoff/pending` afterwards, and the fault is aimed at model_agreement; that tree has not been through CI | about 45 min |
| 23 | as run 22, with the four failing rows and the CI time in `signoff/pending` and the planted fault unit_length_slip at L = 0.31 um aimed at model_agreement | the project's CI on the submission of 98eaad9 | `SIGNOFF FAIL` for the macro: sign-off refused the fault, because model_agreement, still missed at fast_hot, failed without it too, and wake_heavy again gave no value at slow_cold (the part of the output that the CI record keeps; the other figures were not read); `SIGNOFF PASS` for the window block; exit code 2 | 45.4 min (2724 s) |
| 24 | the load step at the matched phase chosen in the bench from the model's sweep over one clock period, the 1 to 4 mA step judged by its settled error where VOUT never turns, the unit fault aimed at step_band, a 0.1 ns step limit in the wake deck, the datasheet's load-step curve against the time from the step | fresh clone of 8ed4e60 with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro, every row met (model_agreement 0.69 to 4.26 %, wake rows met at slow_cold: 451.7, 413.6 and 580.1 ns) and both faults caught (unit_length_slip by step_band, 245.8 mV at slow_hot); `SIGNOFF PASS` for the window block; 374 tests passed; exit code 0 | 40.2 min (2410 s) |
| 25 | as run 24, with a 1 ns step limit in the regulation, window, load-step and wake decks, the wake deck holding 0.1 ns for 6 ns from the PD release | fresh clone of 314dd25 with only the shared folder beside it, empty HOME | `SIGNOFF FAIL` for the macro: the regulation run at tt, gain 1, 10 mV window and the window run at fast_hot, sample 2 stopped with "Timestep too small", so regulates_typical and window_edge gave no value there; every other row met and both faults were caught; `SIGNOFF PASS` for the window block; exit code 2. The step limit was then taken back from all but the wake deck | 39.1 min |
| 26 | as run 24, with the wake deck of run 25 (a 1 ns step limit, 0.1 ns held for 6 ns from the PD release) and the other decks of run 24 | fresh clone of d0ba7a6 with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro, every row met and both faults caught, every figure as run 24 but the wake rows (461.0, 422.6 and 585.5 ns worst, within 0.6 ns of run 24); `SIGNOFF PASS` for the window block; 374 tests passed; exit code 0 | 41.1 min (2463 s) |
| 27 | as run 26, with the load-step script reading an unturned loop from the deck's error line alone, and documents | fresh clone of d16af30 with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro and for the window block, every macro figure the same as run 26, 375 tests passed, exit code 0 | 39.9 min (2391 s) |
| 28 | the controller's register as a count of units with CODE decoded by eights (886 routed cells), the window bench's ramp at 1 mV per cycle with each crossing read midway between its samples, the planted fault test_mode_register_gate in place of test_mode_group_gates | fresh clone of f87df4d with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro, every row met and both faults caught (logic_bench 1554 failures; step_band 245.8 mV at slow_hot), window_edge 4.93 mV, quiescent 84.76 uA (controller 23.33 uA), power_down 1.32 uA, flow setup 0.215 and hold 0.123 ns, every other figure as run 27; `SIGNOFF PASS` for the window block (edge 1.93 mV worst, at slow_hot, against 2.22 mV in run 27); 377 tests passed, exit code 0 | 27.2 min (1631 s) |
| 29 | as run 28, with the controller's unused signal going_down taken out (927 routed cells), the second array and adaptive gain listed as not built | fresh clone of 5132199 with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro, every row met and both faults caught (logic_bench 1554 failures; step_band 245.8 mV at slow_hot), quiescent 84.06 uA (controller 22.63 uA), power_down 1.33 uA, flow setup 0.295 and hold 0.127 ns, every other figure as run 28; `SIGNOFF PASS` for the window block (edge 1.93 mV worst, at slow_hot); 377 tests passed, exit code 0 | 26.7 min (1604 s) |
| 30 | as run 29; documents only (the datasheet's least load), the locked power-array limits copied into `signoff/` and included by no configuration, the drawn power array listed as not built | fresh clone of 1c3b131 with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro and for the window block, 377 tests passed, exit code 0 | 44.6 min (2676 s; 314 min of CPU, user and system) |
| 31 | as run 30, with documents only (the datasheet's note on loads under 10 uA, the notes on run 30) | fresh clone of 439b0a2 with only the shared folder beside it, empty HOME | `SIGNOFF PASS` for the macro and for the window block, 377 tests passed, exit code 0 | 47.5 min (2848 s; 336 min of CPU, user and system) |

Between runs 1 and 3 the circuits, the logic and the benches did not change; only the
simulator options and the ripple row's unit declaration did. The tables of runs 5 and 7
gave the README's run 3 figures, to the README's rounding, in every row but the load-step
ones. Those moved in run 6, whose runs start from VOUT near 0 V, and run 7 gave the same
load-step figures as run 6 within 0.3 mV in every run that finished in both. Run 4 spent 21.7 min in the quiescent bench against 16.5 min in
run 3; why the wall times differ was not looked into.

Until run 8, the README's table of results came from run 3, except the load-step rows,
which came from run 7. The load-step bench of runs 1 to 5 started every run from a negative VOUT, as the
failure note Load-step bench started from a negative VOUT tells; its sink was mended after
runs 5 and 6. The failure notes name the run of each figure that they quote.

Run 8 gave 145.8 uA in its quiescent bench. Its figures, read from the run logs, are those
of the README. Besides window_edge, the rows quiescent and
step_band miss in it; both were on the pending list of its commit. The window_edge row was
added to the pending list afterwards, with the slow_cold sample that gave no figure, and
that tree has not been through a whole CI run.

Runs 9 and 10 gave the same figure in every row but quiescent (113.2 uA in run 9, 113.4 uA
in run 10, whose bench changed between them). Both met every row of the specification that
is built, with the drawn window extracted, and listed only the parts of the model, the logic
bench, the flow and the datasheet as pending. Run 14 is the first with every part built and
nothing pending. Run 15 gave the same figures. Runs 16 and 17 ran on a machine on which one
regulation run took 4.9 min alone, longer than any regulation run of run 15 with the cores
shared (3.7 to 4.3 min), and 6.6 to 8.7 min with the cores shared (README, section CI time). Run 18's macro figures equal those of runs 15 and 17.
Run 19 is the first at reltol 1e-3 (section Solver tolerance below). The README's table of
results and the datasheet come from run 20, whose macro figures equal those of run 19.

## Solver tolerance

From run 19 on, every simulation of the macro's configuration runs at `reltol=1e-3` in place
of `1e-4` (with `method=gear`, KLU and `xtrtol=7`). The window block's own configuration ran
at 1e-3 in run 19 only and is back at 1e-4 from run 20 on, for the reason given at the end
of this section. The setting was chosen from a
run of every row of the macro at tt at both settings, on the extracted window, with all other
keys of `signoff/picoregulator.toml` unchanged: `signoff sim signoff/picoregulator.toml
regulation window load_step wakeup quiescent power_down --corner tt -j 4`, once with each
tolerance, both at once on the 8 cores (so up to about eleven ngspice processes shared them).
The power-down row, which sits at fast_hot, ran at tt there. The logic and flow rows run no
ngspice and were not repeated.

| Row | Run at tt | reltol 1e-4 | reltol 1e-3 | Time of one run, 1e-4 and 1e-3 |
|---|---|---|---|---|
| vout_band | 0.2, 1 and 4 mA, 20 mV window, gain 4 | 13.81, 10.708, 6.6738 mV | 13.629, 10.713, 6.6739 mV | 3.8 to 5.2 min and 2.1 to 2.8 min, every regulation run |
| ripple | 4 mA, 1.1 V, gain 1 | 0.9974 mV | 0.8689 mV | |
| vout_band_6ma | 6 mA, 1.2 V | 5.5398 mV | 5.5399 mV | |
| regulates_typical | 1 mA, 10, 20 and 40 mV windows, gain 1 | 7.8633, 10.708, 15.731 mV | 8.1039, 10.713, 15.731 mV | |
| regulates_typical | 1 mA, 10 and 40 mV windows, gain 4 | 7.859, 15.731 mV | 8.1241, 15.731 mV | |
| regulates | 1 mA, 20 mV window, gain 4 | 10.708 mV | 10.713 mV | |
| window_edge | 16 mismatch samples | worst 4.7121 mV (sample 4) | worst 4.7122 mV (sample 4) | 1.6 to 1.9 min and 0.9 to 1.1 min |
| undershoot | 0.5 to 2 mA, gain 4 | 17.119 mV | 17.117 mV | 2.1 min and 1.3 min, with the model's block runs beside it |
| model_agreement | the same step | 2.88 % (model 17.612 mV) | 1.72 % (model 17.412 mV) | |
| step_band | 1 to 4 mA, gain 4 | 7.6957 mV | 7.6955 mV | 7.1 min and 3.8 min |
| wake_time | 1 mA, gain 4 | 261.24 ns | 261.38 ns | 3.2 min and 1.9 min |
| quiescent | 1 mA | 113.4 uA (controller 51.52 uA) | 115.0 uA (controller 53.53 uA) | 11.9 min and 6.5 min, loop and three replays side by side |
| power_down | clock running, at tt | 0.5115 uA | 0.4540 uA | 7.3 min and 4.5 min |

Across the 16 window samples, 13 gave every crossing within 0.001 mV at both settings. In
samples 10, 14 and 16 one crossing moved by one step of the bench's ramp (0.5 mV), which
moved the edge error of sample 14 from 2.71 to 3.21 mV and the hysteresis of samples 10 and
16 from 1.42 to 0.92 mV. The decision time came out 0.01 to 0.40 ns shorter at 1e-3, and so
did the model's decision parameter (1.423 against 1.572 ns). No loop figure moved by more than
0.35 mV (the ripple of the 10 mV window at gain 4, 13.832 against 14.180 mV). The quiescent
figure moved most: 1.6 uA upwards, all of it in the controller replay, whose charge per cycle
the tolerance sets. The row is judged on the higher figure. The wall times of these runs,
added up, were 57.6 min at 1e-3 against 103.3 min at 1e-4.

The tolerance was not compared at the other three corners before run 19. Against run 18
(1e-4), run 19 (1e-3) moved the worst figure of every other row of the macro by at most 0.11 mV,
0.16 ns, 0.17 % or 0.08 uA (power_down, 1.44 against 1.37 uA). These three moved more:

| Row | Run 18, 1e-4 | Run 19, 1e-3 | What moved |
|---|---|---|---|
| window_edge | 5.22 mV (slow_hot, sample 4) | 5.716 mV (slow_hot, sample 4) | one crossing by one 0.5 mV ramp step |
| quiescent | 113.4 uA | 115.0 uA | the controller replay, as at tt above |
| vout_band_6ma (stretch) | 10.97 mV (slow_hot) | 19.32 mV (fast_hot) | the fast_hot run |

At fast_hot, 6 mA and 1.2 V the loop fell into another cycle. A design run of that case at
1e-4 (`signoff sim` on the configuration of commit 1f975ba, `regulation --corner fast_hot
--at iload=0.006 --at vdd=1.2 --at window_mv=20 --at gain=4`) gave 10.785 mV with 14.49 mV
peak to peak and one register clock in the last 1 us. At 1e-3 the same run drifted across
the window with 25.23 mV peak to peak and 17 register clocks per us, 19.32 mV from 0.9 V.
At that load one step of gain 4 moves VOUT by about twice the window, and the loop has both
a resting and a drifting state; which one a run reaches depends on small differences along
its way, as the failure note Slow loop runs from the matrix order and long starts found for
the start code. The row is a stretch row and stays met.

The window block's own configuration ran its five edge runs at 1e-3 in run 19, and the one
at fast_hot_low (ff, bcs passives, 1.1 V, 85 C) stopped at 716 ns with "Timestep too small"
on node vdd. That configuration is held at 1e-4 from run 20 on, where run 18 had met it.
It runs beside the macro's and ends well before it, so the tighter tolerance costs no wall
time. The 64 window runs of the macro's configuration met at 1e-3 at every corner.

The crossing runs (document Crossing runs) were made at 1e-4, and
`crossings/picoregulator_crossings.toml` keeps that setting.
