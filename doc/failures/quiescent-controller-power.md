# Quiescent current over the limit at 1 mA

## What was seen

The quiescent bench at tt and 1 mA (`signoff sim signoff/picoregulator.toml quiescent
--corner tt`, schematic) printed 184.7 uA against the 120 uA limit. The loop part, with the
d_cosim controller, took 38.1 uA. The synthesized controller on transistors took 146.5 uA
over its replay of two whole drift periods (110 ns). The loop had 18 drift periods in its
settled microsecond.

## Cause

At 1 mA the loop rests near the lower edge. Every 55 ns VOUT drifts below it, the boost and
one step of 4 units lift it back into the window, and the take-back undoes the step on
re-entry. Each kick therefore opens the register clock gate twice, and every one of the 64
register flops and the next-code logic behind them switches with it. The plan budgeted
30 uA for the clocked register at 13 to 27 % of cycles, while the damped loop clocks the
register in about 36 % of cycles.

## Attempts

| Attempt | Change | Figure at tt, 1 mA | Run |
|---|---|---|---|
| 1 | Register in eight clock-gated groups, take-back of all of the last step but one unit | 84.91 uA (controller 48.34 uA, analog 36.57 uA) | `signoff sim signoff/picoregulator.toml quiescent --corner tt -j 2`, schematic window with estimated wire loads, first comparator |
| 2 | As 1 with the window drawn and extracted, the reworked comparator and the take-back of two-step excursions | 145.8 uA (controller 76.54 uA, analog 69.25 uA) | the same command, extracted window |
| 3 | As 2, with a first step of one unit in every decision and GAIN+1 units in later cycles, so that an excursion which the boost ends alone clocks the register once and takes nothing back (document Controller, section Damping) | 116.8 uA (controller 47.79 uA, analog 69.01 uA) | `signoff sim signoff/picoregulator.toml quiescent --corner tt -j 1`, extracted window |

In attempt 2 the loop clocked the register 9.3 times per us against 6.06 in attempt 1, the
replay ran 15 cycles of 430 ns, and the controller had 1234 cells against 1096. The analog
part almost doubled. The window block alone draws 42.0 uA from VDD at tt on its extracted
netlist (document Window comparator, section Drawn and extracted) against 25.3 uA on the
schematic, because the StrongARM nets now carry their wiring and the clocked devices are
wider, and the CMPCLK driver of the macro charges the extracted clock bus as well, which the
window bench leaves out. The controller build of attempt 2 was remade while the bench ran,
after its replay had begun, so its controller figure may come from either build of the same
take-back; the figure is not settled until the sign-off run that the README names.

In attempt 3 the loop clocked the register 3.92 times per us, and its drift period at 1 mA
grew to 510 ns, of which the replay ran 16 of 51 cycles with 4 active ones. The controller has
957 cells, against 1234, because the take-back now moves at most GAIN+1 units and one
shifter in each direction serves both the steps and the take-backs. The step flags have their
own clock gate, so REGCLK opens only when the register moves. The controller build was not
remade while that run went on. The analog part hardly changed.

## Status

Met at tt with attempt 3, 3.2 uA under the limit, on the drawn window as it was before the
StrongARM rework of the failure note Late StrongARM decision at slow_cold. That rework cut
the window block's VDD current at tt from 42.0 to 39.0 uA and the extracted CMPCLK net from
72.6 to 41.6 fF, which lowers the analog part further. The row is off `signoff/pending`. Sign-off run 10, with the reworked StrongARM, gave 113.4 uA
(controller 51.5 uA, the rest 61.8 uA, against 69.0 uA in attempt 3), 6.6 uA under the limit.

## The aim of 90 uA

With the routed controller replayed on transistors and the wake-up by the approach tap, the
figure was 116.8 uA in sign-off runs 22 to 27 (routed controller 55.3 uA, 3289 cells), 3.2 uA
under the limit and 26.8 uA over the plan's aim of 90 uA. Most of the controller's charge
came in the four cycles of each drift period in which a decision stands or the register
moves: a decision switched the select lines of the boost and of the shifters, which reach
all 64 units through buffer trees.

| Attempt | Change | Figure at tt, 1 mA | Run |
|---|---|---|---|
| 4 | The register as a count of units (seven flops), CODE selected for each unit among the shifted lines of the register's decoder | 90.86 uA (controller 29.44 uA), 1115 routed cells | `signoff sim signoff/picoregulator.toml quiescent --corner tt`, extracted window, design run |
| 5 | As 4, CODE decoded from the pick of four counts | 85.78 uA (controller 24.35 uA), 887 routed cells, setup slack -0.482 ns, not kept | the same command |
| 6 | As 4, each eight of CODE picking its two lines among the register's own shifted by one or two eights (kept) | 84.76 uA (controller 23.33 uA), 886 routed cells, setup slack 0.215 ns | the same command |

The aim is reached with attempt 6 (document Controller, sections The register as a count and
Quiescent results). Sign-off run 28 gave the same 84.76 uA, and the aim is off
`signoff/pending`. The same RTL without an unused signal routed to 927 cells and gave
84.06 uA in a design run.
