# Sign-off runs

Each whole sign-off run below is one `.ci/run` (which calls `make test`, and so `signoff run`
on every configuration in `signoff/`) on the design machine, 8 cores, eight single-thread
ngspice runs at a time. The docs name a figure's run by its number here. All figures of
these runs come from the schematic; no layout is drawn yet.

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
shared (3.7 to 4.3 min), and 6.6 to 8.7 min with the cores shared (README, section CI time). The README's table of results and the
datasheet come from run 18, whose macro figures equal those of runs 15 and 17.
