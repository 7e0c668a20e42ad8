# Controller

## Design

The controller is `rtl/controller.sv`, synthesized by Yosys on sg13g2_stdcell. Its register
is a count of the units that are on, seven flops from 0 to 64, and a thermometer decoder
gives each of the 64 units its line. The register sits behind a kit clock gate
(sg13g2_lgcp_1) whose output is REGCLK, which opens in every cycle in which the register may
move and leaves the controller as an output that the benches count. A second gate clocks
the step flags (the direction of the last whole step and the count of steps of the
excursion). It opens with REGCLK and also on the re-entry after a single step, to clear the
flags while the register holds. A third gate clocks the wake sequencer.

A master gate ahead of these three takes CLK and clocks every other gate and flop. Its
enable is the OR of their enables, so each inner gate opens in exactly the cycles it did
with CLK, and the master gate opens only on a decision, in TM, during the wake sequence
and on the re-entry that clears the flags. While VOUT stays inside the window the
free-running clock drives the master gate's latch alone, and nothing behind it sees an
edge. A term added to any inner enable must be ORed into the master enable as well.

| Event | Register action |
|---|---|
| BELOW alone | Shift in one unit from the bottom in the first cycle of the decision, GAIN+1 units in each later cycle |
| ABOVE alone | Shift out one unit from the top in the first cycle of the decision, GAIN+1 units in each later cycle |
| Both or neither | Hold |
| Re-entry after one step | Hold |
| Re-entry after two steps | Take back the second step whole |
| Re-entry after three steps or more | Take back the last step less one unit |
| TM | Load TCODE, 64 and above saturate |
| PD (CLEAR at the top) | Clear asynchronously |

CODE is the register plus 8 boost units while BELOW alone is asserted, and the register less
8 units while ABOVE alone is asserted. The boost follows the comparator latch, so it acts
half a cycle before the register. It is off in TM and during the wake sequence.

The decisions arrive up to 2.8 ns after the CLK falling edge, so they reach only the loop's
step and the choice of CODE, whose candidates come from the registers and the static pins
(failure note Controller timing after the wake-up).

### Damping

The register and the 1 nF form a double integrator, and the boost and the take-back damp it
(failure note Lasting oscillation at gain 4). The comparators add almost a cycle of delay.
At fast_hot their decisions follow VOUT of about 4 ns before the CLK falling edge, so the
register acts on VOUT of nearly a whole cycle before its edge and still steps in the cycle
after VOUT has turned. A decision therefore starts with a step of one unit and leaves the
kick to the boost. The boost usually drives VOUT back through the edge within one or two
cycles, so an excursion of one or two cycles leaves the register exactly one unit
further, with one register cycle for a single step. A decision that stands for three cycles
or more follows a load change, and then only the last step comes back, less one unit.

The loop therefore walks one unit per excursion to a code whose level lies inside the window
and rests there. Where no code's level lies inside the window, it alternates between the two
codes around the load while VOUT drifts between the edges at the RC rate. This is the case at
1 mA and 1.2 V, where one unit moves VOUT by about 36 mV against the 20 mV window.

A step is taken back only when it was whole. A step that saturated at code 0 or 64 is
shorter than its size, and taking it back would overshoot the code it left, so a saturated
step ends the run and clears the flags. At gain 1 every step is one unit and nothing is taken
back.

### The register as a count

Every code that the register takes is a thermometer code: TM loads the first TCODE units, the
wake preset 8, and every move adds or takes whole units at the boundary, up to 64 and down
to 0. The register therefore holds the count of units that are on, and the candidates of
the next count (each step of one to four units up and down, the wake-up's climbs of one and
two units and its cuts of 16 and 8) are seven-bit sums and differences held between 0 and 64,
taken from the register alone; the decisions pick one last.

CODE is decoded by eights: unit 8a + b is on when the count's eights exceed a, or equal a
with its remainder above b. The boost (8 units) and the wake-up's cuts (16 and 8 units)
move whole eights, so the decode of each candidate is the register's own, shifted by one or
two eights with 0 and 64 held. The decisions pick, for each of the eight eights, its two
lines (over and at) among the shifted ones, and each unit's line is then one gate of its
eight's two lines and the remainder's. A decision switches 16 select inputs and the few
lines around the boundary, not a select line to every unit.

An earlier controller held the 64 thermometer flops themselves in eight groups of eight
units behind their own clock gates, and built every candidate as a 64-bit shift. It
synthesized to 2111 cells, 85 of them flops (`scripts/synth_controller.tcl`); the count
synthesizes to 541 cells, 28 of them flops. Two other forms of the count were built on the
way and not kept: CODE selected for each unit among the shifted lines of the register's
decoder, with four select lines to all 64 units (685 cells), and CODE decoded from a pick of
four counts, which missed setup at the slow corner (553 cells); the section Quiescent
results gives their currents.

The grouped register and each form of the count were run side by side in Icarus from the
same random inputs (design runs with the kit's cell models, not kept in the project):
decisions that stand for 1 to 12 cycles, PD, TM, TCODE and GAIN changed at random while CLK
is low, and a second stimulus that holds BELOW through the wake-up and moves the approach
decision. Over 600,000 cycles of the first kind and 1,200,000 of the second, at seeds 1 to
4, every output (CODE, REGCLK, BELOW_PIN, ABOVE_PIN, APPR) was the same 0.5 ns and 3.5 ns
after each rising edge and 3 ns after each falling edge, with the register at 0 and 64,
take-backs, wake-up cuts and climbs among the cycles. This is a simulation, not a proof of
equivalence. The logic bench below checks the behaviour in CI.

## Power-down

In power-down the controller is off VDD. The top (`cells/picoregulator.spice`) places it on
its own rail VDDC behind a header, a sg13_lv PMOS of 40 um whose gate is PD. The parts that
stay on VDD are one inverter for PDB, a NAND2 for the clear and two AND2 that hold the
decision pins low while the controller is off.

| Part | Action in power-down |
|---|---|
| Header, 40 um / 0.13 um | Off with VGS = 0. VDDC sinks until the controller's leakage meets the header's |
| Array drivers | Each slice driver is a NAND of CODE and PDB. PDB low opens its NMOS stack and holds the unit gate at VDD, so no driver passes crowbar current from a floating CODE line |
| CLEAR = NAND(PDB, VDDC) | High from PD until VDDC is back above the gate's threshold, so the register's asynchronous clear holds while the controller's rail comes up at every wake-up |
| BELOW, ABOVE pins | AND of the controller's pin output and PDB, so they are low and not floating |

The controller's port PD is driven by CLEAR.

## Wake sequence

PD clears the register and the sequencer, and APPR, an output to the window block, is high
from the release until the wake sequence ends. While APPR is high the upper comparator
compares VOUT with the approach tap at 0.840 V, so during the wake-up ABOVE means VOUT above
the approach level and not above the window. The release passes a two-flop synchronizer,
and the next cycle loads a preset of 8 units. The wake-up then counts its cycles from the
preset and acts on each clock edge as the table gives. The register acts on the approach
decision of the edge before, so its wake-up code comes from the registers alone, and a cut
shows in CODE from the crossing until the register takes it at the next edge.

| Condition | Register action |
|---|---|
| First 3 cycles (taps and preamps still rising from 0 V) | Hold, decisions ignored |
| ABOVE rises for the first or second time | Take back 16 and then 8 units, in CODE at once and in the register one edge later |
| ABOVE stands, or rises after the second cut | One unit every second cycle |
| ABOVE low, after a cut | One unit a cycle |
| ABOVE low, no cut yet, up to cycle 38 | One unit every second cycle |
| ABOVE low, no cut yet, from cycle 38 | Two units a cycle |
| BELOW low, or 100 cycles | End of the wake-up: APPR falls and the loop runs at the pin-set gain |

A light load crosses the approach tap early and fast, with more units than it needs, and
the cuts leave it a few units, so VOUT enters the window from below at a low rate. A heavy
load falls back under the approach tap after a cut and climbs again at one unit a cycle.
Above the approach tap the code creeps up, without the boost, until VOUT reaches the lower
edge. The taps rise from 0 V after the release and settle within 1 mV only after 255 ns at
tt and 345 ns at slow_cold (document on the window block, section Approach tap). A tap
that is still low makes ABOVE come early, which cuts early and climbs slowly, the safe side.
After APPR falls, the upper input takes about 100 ns to come back to the upper edge, and
until then ABOVE comes early, which steps the code down at the entry into the window.
No decision is masked there. A cycle of TM completes the sequence, so the loop runs as
soon as TM falls. The sequencer has its own clock gate, which closes once the wake-up is
over.

The sequence was proven first in the loop model (document Loop model, section Wake-up),
from 10 uA to 4 mA at both supply ends and every corner.

## Views

| View | Built by | Used in |
|---|---|---|
| `build/cosim/controller.vvp` | Icarus, from `rtl/controller_cosim.sv` and the kit's cell models | d_cosim view `cosim/controller_cosim.spice`, in the loop benches |
| `build/spice/controller_gates.spice` | Yosys (`scripts/synth_controller.tcl`) and `scripts/gates_to_spice.py` | power_down, on the kit's cell netlists |
| `cells/controller_routed.spice` (committed, generated) | `make routed`: the OpenROAD flow (document Controller flow) and `scripts/routed_to_spice.py` | quiescent replay, on the kit's cell netlists |

The three views have the same subcircuit and ports, with the output REGCLK after ABOVE_PIN.
In the synthesis report that `make controller` writes (`build/synth/controller.stat`,
typical Liberty), Yosys maps the design to 541 kit cells (6143 um²). Of these, 28 are
flip-flops and 4 are clock gates (the master gate, the sequencer's, REGCLK's and the step
flags'). The d_cosim bridges add about 150 ps from CLK to
CODE with 50 ps edges.

The routed view is the flow's final netlist (`6_final.v`) with its clock and repair
buffers, and one capacitor to ground on each net, the total capacitance of that net in the
OpenRCX parasitics of the same run (`6_final.spef`, coupling counted as to ground). Fill
cells hold no devices and are left out. The netlist is committed because the flow takes
about 4 min of one core. Its header records a SHA-256 digest of its sources (the RTL,
`scripts/flow.py`, the converter and every file in `flow/controller/`). The unit test
`test_committed_netlist_is_current` fails, and the quiescent bench stops with an error,
when that digest no longer matches, so after any change to them you must run `make routed`
and commit the new netlist.

## Logic bench

The logic bench is the command bench `logic` of the macro's sign-off (`scripts/logic.py`).
You can run it alone with `make logic`. It compiles two Icarus testbenches, each on the RTL and on the Yosys
netlist `build/synth/controller.v`, with the kit's cell models for the clock gates, and
prints `failures` (failed checks of the self-checking bench) and `unknown_outputs` (unknown
output bits in the reset test), with the number of checks made. It exits with an error, and
prints no figure, when a compile or a run fails or a log is incomplete or unreadable.

### Self-checking bench

`benches/logic/controller_bench.sv` places the controller in the real-number plant. The
triode array plant of the model is driven by CODE, with a unit conductance of 350 uS (about
75 uA a unit at 0.21 V across, as in the array budget) and 1 nF, and the window relay
(edges 0.890 and 0.910 V, decision 2 ns after the CLK falling edge) reads VOUT. The bench
makes CORECLK as CLK and not PD, and CMPCLK as NOR(CLK, PD), as the top does. A reference
model written in the bench follows the table of register actions above in units, not in
register bits, and gives the expected CODE with its boost. Every cycle it checks:

- CODE 1 ns after the rising edge and again 0.5 ns before the next one, so the boost is
  checked with the old and with the new decisions,
- BELOW_PIN and ABOVE_PIN at the same instants, which must follow the decisions in TM and
  stay low otherwise,
- REGCLK after the edge, which must pulse when the register moves, in TM and in every
  cycle of the wake sequence, and stay low inside the window without a take-back and with
  both decisions asserted,
- APPR at the same instants, which must be high from the release until the wake sequence
  ends and low in TM.

Each case must also produce the events that it is there for (for example a take-back after
two steps down, or a wake-up ended by its 100-cycle limit). A missing event counts as a failed
check. A failed check prints one line with the case, the cycle, the signal, and the
expected and seen values.

Where a case needs a decision that the loop would not make by itself, the bench forces VOUT
at the relay input to 0.800 V (under the approach tap), 0.850 V (below the window, above
the approach tap), 0.900 V (inside) or 0.950 V (above). The relay's upper edge moves to the
approach tap at 0.840 V while APPR is high. Both decisions
come from a second relay with a collapsed window (lower edge 0.905 V, upper edge 0.895 V).

| Case | Conditions | What is checked |
|---|---|---|
| power_up | PD high from time zero, no load | CODE 0 and REGCLK low in power-down |
| wake_early | PD released with CLK low, 1 mA, 1.2 V, gain 4, VOUT from 0 V | Two synchronizer cycles, the preset of 8 units, the ramp, cuts at the approach crossings, the end in the window, then the loop |
| wake_sequence | PD released with VOUT forced: above the approach tap in the first cycles, under it for 45 cycles, then across it three times, then inside | Decisions ignored in the mask, the ramp of one unit every second cycle and of two a cycle, the two cuts of 16 and 8 units in CODE at once and in the register an edge later, one unit a cycle under the tap after a cut, a crossing after the last cut that cuts nothing, the creep above the tap, the end in the window, APPR |
| wake_test_mode | TM raised 10 cycles into the wake-up | TM ends the wake-up, APPR low |
| test_mode_inside | TM, VOUT forced inside, TCODE 0, 1, 7, 8, 9, 24, 33, 63, 64, 65, 100, 127, 40, 0 | TCODE loaded in every cycle with both decisions low (design review R8), 64 and above saturating, no boost |
| test_mode_pins | TM, VOUT forced below, above, and both decisions | BELOW_PIN and ABOVE_PIN follow the decisions, TCODE still loads |
| steps_gain_1 to 4 | Code 32, VOUT forced below for 5 cycles, then above for 5 | First step one unit, later steps GAIN+1, take-back after three steps or more |
| take_back_gain_1 to 4 | Code 32, excursions of 1 to 4 cycles in both directions, a direct reversal | Boost, hold after one step, take-back after two and after three or more steps, none at gain 1 |
| both_decisions | Collapsed window at rest and within a run of steps | Register and step count held, no boost, REGCLK low |
| saturation_top | Codes 59, 61 and 64, VOUT forced below | Whole step onto 64 taken back, saturated step kept, boost limited to 64 |
| saturation_bottom | Codes 5, 3 and 0, VOUT forced above | Whole step onto 0 taken back, saturated step kept, boost limited to 0 |
| closed_loop | Code 10 loaded in TM, loop closed, 1, 4, 0.2 and 1 mA | Every step, boost and take-back that the loop makes |
| power_down | PD asserted 1.3 ns after a rising edge | CODE 0 within 50 ps, then held in power-down |
| wake_heavy | PD released with CLK high, 4 mA, 1.1 V | The wake-up at full load, then the loop |
| wake_limit | PD released with VOUT forced under the approach tap | The wake-up ended by its limit of 100 cycles, then steps at gain 4 |
| coverage | End of the run | Every event above was made |

PD released while CLK is high gives CORECLK an edge at the release, because the gate at the
macro input passes it. The synchronizer counts that edge, so the preset then loads one
cycle earlier than after a release with CLK low. The reference steps on CORECLK and
expects this.

### Reset test

`benches/logic/reset_bench.sv` holds PD high from time zero with CLK running into the
controller itself and every other input known (GAIN 3, TM and both decisions low). It checks
every bit of CODE, BELOW_PIN, ABOVE_PIN, REGCLK and APPR, 1 ns after the rising edge and 1 ns
after the falling edge, in three cycles of power-down and in the six cycles after PD is
released with CLK low, which cover the synchronizer and the preset. Any bit that is x or z
prints one line and counts as an unknown output.

### Logic results

| Figure | Value | Checks |
|---|---|---|
| failures | 0 | 20628 (10314 on each view) |
| unknown_outputs | 0 | 2412 (1206 on each view) |

These come from `signoff sim signoff/picoregulator.toml logic` on commit 4bc91f8, which met
both logic rows in 3.3 s of wall time, on the controller of that commit. With the register
as a count, `make logic` ran 30496 checks of the bench and 2448 of the reset test over the
two views, with no failure and no unknown output.

The planted fault `test_mode_register_gate` (`tests/cases/fault_test_mode_register_gate.patch`)
removes TM from the register's clock gate. With it, the controller loads no TCODE while
VOUT is inside the window. `make controller` and `make logic` on a patched copy of the tree
failed 1554 checks, the first in wake_test_mode at cycle 261 (REGCLK expected 1, seen 0).
The sign-off run applies the same patch as its fault and judges the logic_bench row. The
earlier fault on the grouped register, TM taken from the group clock gates, failed 1378
checks of the same bench; its gates are gone with the groups.

## Quiescent replay

The quiescent bench (`scripts/quiescent.py`, the command bench `quiescent` of the macro's
sign-off) first runs the loop at 1 mA with the d_cosim controller and records the supply,
reference and VOUT pin currents, the decisions and CODE. It averages them over the whole
drift periods of the settled part, from 300 ns on. It then replays the recorded decisions
of the first drift period into the routed controller (`cells/controller_routed.spice`) on
transistors, loaded by the power array. CORECLK comes from the macro's own sg13g2_nor2b_1,
as in `cells/picoregulator.spice`, on a rail of its own, so the charge of the clock net
inside the controller is counted. Each run of consecutive cycles within two cycles of a
decision or a register clock is one replay, which loads the loop's register code in one TM
cycle and starts half a cycle before its first register edge. The replays run side by side,
one ngspice each. Every cycle left out is given the mean charge of the replayed cycles at
least two cycles from any activity.

| Figure | Meaning |
|---|---|
| `iq_ua` | Supply and reference current less the VOUT pin current, with the controller's replay in place of the d_cosim controller. The quiescent row judges it |
| `iq_analog_ua` | The same without the controller (window, bias, ladder, array drivers and the clock gates at the macro input) |
| `iq_controller_ua` | The routed controller's rail and its CORECLK gate's rail, over the replayed drift period |
| `iq_coreclk_ua` | The CORECLK gate's rail alone, which charges the CLK net up to the master gate. The gate's own internal charge is in `iq_analog_ua` as well, so it is counted twice |
| `vout_mean_mv`, `clock_rate_per_us` | Mean VOUT and REGCLK pulses per microsecond over the averaged part of the loop |
| `drift_periods`, `replay_ns`, `replayed_cycles` | Drift periods averaged, span replayed and cycles replayed on transistors |

The bench stops with an error, and prints no figure, when the routed netlist is older than
its sources (section Views), when a record is missing, short or garbled, or when REGCLK
does not swing.

### Power report of the routed controller

`make routed-power RUN=DIR` (`scripts/routed_power.py`) gives OpenROAD's figure for the
same activity. It plays the decisions of the loop record in DIR into the flow's routed
netlist in Icarus, from the same PD release and TM load, and checks CODE against the loop's
in the middle of every cycle of the averaged part. A VCD file of that part sets the activity
of every pin, and OpenROAD's `report_power` then gives the power of the routed design with
its OpenRCX parasitics, on the typical Liberty (1.2 V, 25 C). The script stops with an error
when CODE differs from the loop's in any cycle, when the VCD annotates no pin, or when the
report is incomplete or its total is not the sum of its parts. Its figure leaves out the
CORECLK gate and the CLK net, which OpenSTA does not charge to the design, so it compares
with `iq_controller_ua` less `iq_coreclk_ua`.

### Quiescent results

Sign-off run 29 gave the same quiescent figures on the committed netlist. The figures below
come from a design run of the quiescent bench on the controller whose register is a count (`signoff sim signoff/picoregulator.toml quiescent --corner tt`, extracted
window), which replayed the routed netlist of the flow run in the document Controller flow,
section Results (927 cells, 3.66 pF of routed wire). The power report comes from
`make routed-power` on that run's folder (`spec/quiescent/tt_iload_0.001`) with the same
flow run.

| Figure | Value |
|---|---|
| Quiescent current, tt, 1 mA (`iq_ua`) | 84.06 uA, against 120 uA and the aim of 90 uA |
| Rest of the macro (`iq_analog_ua`) | 61.43 uA |
| Routed controller with its CORECLK gate (`iq_controller_ua`) | 22.63 uA |
| CORECLK gate alone (`iq_coreclk_ua`) | 2.522 uA |
| Routed controller without the CORECLK gate, replay | 20.11 uA |
| Routed controller, OpenROAD's report under the same activity | 22.08 uA (26.49 uW at 1.2 V: sequential 5.011, combinational 15.48, clock 6.008 uW) |
| Mean VOUT, register clock rate | 895.6 mV, 4.348 per us |
| Averaged and replayed | one drift period of 460 ns (515 to 975 ns), 12 of its 46 cycles in 3 replays |

The record of the design run on the netlist of sign-off run 28 (886 cells) gives the charge
of each replayed cycle. A cycle without a decision
costs 1.5 to 1.7 uA on the controller's rail and 2.4 to 2.6 uA on the CORECLK gate's. The
four cycles of the drift period in which a decision stands or the register moves cost 69 to
355 uA each over 10 ns, and the two re-entry cycles that clear the flags 43 uA each; over
the 46 cycles these six give about 19 uA.

| Controller | Cells after routing | iq_controller_ua | iq_ua | Run |
|---|---|---|---|---|
| 64 thermometer flops in eight groups, CODE selected per unit | 3289 | 55.34 | 116.8 | sign-off run 22 (run 24 and 26 gave the same) |
| count of units, CODE selected among shifted lines of its decoder, four select lines to every unit | 1115 | 29.44 | 90.86 | design run, same command |
| count of units, CODE decoded from the pick of four counts (setup slack -0.482 ns, not kept) | 887 | 24.35 | 85.78 | design run, same command |
| count of units, each eight of CODE picked among shifted eights | 886 | 23.33 | 84.76 | design run, same command, and sign-off run 28 |
| the same without an unused signal (kept) | 927 | 22.63 | 84.06 | design run, same command |

On the grouped register the replay and OpenROAD's report had given 49.91 and 51.8 uA, and
before the wake-up by the approach tap 50.82 and 50.72 uA. On the present netlist they give
20.11 and 22.08 uA (20.86 and 22.67 uA on the netlist of sign-off run 28). Every active cycle is cheaper because a decision now switches 16
select inputs and the few decoder lines around the boundary, where it switched buffer trees
to all 64 units, and the routed wire fell from 19.0 to 3.66 pF.

The bench's time on each netlist (runs A and B are design runs on the controller before the
wake-up by the approach tap):

| Run | Netlist and bench | Wall time | CPU |
|---|---|---|---|
| A | flow with setup margin 0.4 ns and no cells left out, replays with a lead cycle (56, 96 and 56 ns) | 11.3 min | 17.3 core-min |
| B | the committed netlist, replays without a lead cycle (46, 86 and 46 ns) | 11.1 min | 17.4 core-min |
| run 22 | the routed netlist with the wake-up (3289 cells), replays of 46, 86 and 46 ns, inside the sign-off run beside its other jobs | 16.1 min (the loop 2.1 min, replays 8.9 to 14.0 min) | about 36 core-min |
| count | the routed netlist of the count (886 cells), replays of 46, 86 and 46 ns, design run with a few other runs on the machine | 5.2 min (the loop 2.6 min, replays 1.6 to 2.5 min) | 9.2 core-min |
| count, kept | the routed netlist of 927 cells, the same replays, design run | 5.1 min | 9.6 core-min |

## Results

The regulation bench and the quiescent bench print the mean VOUT over their measured part as
`vout_mean_mv`, and the rising edges of REGCLK in that part, per microsecond, as
`clock_rate_per_us`. The regulation bench measures the last 1 us. The quiescent bench
measures whole drift periods of its settled part, from 300 ns on.

Every figure below comes from the loop with the drawn window extracted, as it was before
the StrongARM rework of the failure note Late StrongARM decision at slow_cold, with the
regulation bench that started from 0 V, the load-step bench that started from code 0
after a PD pulse (it now starts in TM near its settled code, document Loop model), with the d_cosim controller in the loop and the synthesized controller on
transistors in the quiescent replay. The README gives the figures of sign-off run 10 on the
present design.

| Row | Condition | Figure | Mean VOUT | Clock rate | Limit |
|---|---|---|---|---|---|
| quiescent | 1 mA, tt | 116.8 uA, of which the controller takes 47.79 uA | 896.3 mV | 3.92 per us | 120 uA |
| vout_band, regulates | 1 mA, 20 mV window, gain 4, tt | 11.19 mV | 896.37 mV | 4 per us | 35 mV |
| regulates_typical | 1 mA, 10 mV window, gain 1 and 4, tt | 7.55 and 13.31 mV | 897.22 and 897.92 mV | 16 and 68 per us | 35 mV |
| regulates_typical | 1 mA, 20 mV window, gain 1, tt | 11.22 mV | 896.38 mV | 4 per us | 35 mV |
| regulates_typical | 1 mA, 40 mV window, gain 1 and 4, tt | 15.82 and 15.83 mV | 884.78 and 884.71 mV | 0 per us | 35 mV |
| regulation bench, no row | 1 mA, 20 mV window, gain 1, tt at 1.1 V | 1.43 mV | 901.16 mV | 0 per us | 35 mV |
| vout_band, regulates | 1 mA, 20 mV window, gain 4, fast_hot | 22.83 mV | 898.04 mV | 58 per us | 35 mV |
| vout_band | 0.2 and 4 mA, 20 mV window, gain 4, fast_hot | 13.78 and 2.58 mV | 900.54 and 897.45 mV | 12 and 0 per us | 35 mV |
| step_band | 1 to 4 mA, fast_hot, slow_hot, tt and slow_cold | 4.55, 2.66, 7.70 and 5.75 mV | | | 35 mV |
| undershoot | 0.5 to 2 mA, fast_hot, slow_hot, tt and slow_cold | 45.05, 31.79, 37.98 and 41.81 mV | | | 120 mV |
| wake_time | 1 mA, gain 4, slow_cold | 245.2 ns | | | 1000 ns |

The runs were made with these commands:

| Figures | Command | Wall time |
|---|---|---|
| quiescent | `signoff sim signoff/picoregulator.toml quiescent --corner tt -j 1` | 28.0 min |
| regulation at tt | `signoff sim signoff/picoregulator.toml regulation --corner tt --at iload=0.001 -j 1` | 50.8 min for eight runs |
| regulation at fast_hot | `signoff sim signoff/picoregulator.toml regulation --corner fast_hot --at iload=0.001 --at window_mv=20 --at gain=4 --at vdd=1.3 -j 1`, and the same with `--at iload=0.0002,0.004 -j 2` | 7.0 min, and 9.5 min for two runs |
| load step | `signoff sim signoff/picoregulator.toml load_step --corner fast_hot -j 1`, the same at slow_hot, and at tt and slow_cold with `-j 2` | 9.5, 9.0, 7.2 and 7.2 min |
| wake-up | `signoff sim signoff/picoregulator.toml wakeup --corner slow_cold -j 1` | 5.1 min |

The `--at` options set every regulation row to the load given, so the rows that run at
1.1 V gave the 1 mA condition at 1.1 V, and the regulates_typical rows ran every window and
gain at 1 mA. At fast_hot they set every row to the vout_band condition at 1.3 V, so the
ripple row that those runs report as missed (43.2 and 24.3 mV peak to peak at 1 and 0.2 mA)
was judged on gain 4 and not on its own condition of 4 mA, 1.1 V and gain 1.

The quiescent bench averaged one whole drift period (1075 to 1585 ns) and replayed 16 of its
51 cycles on transistors. In the 40 mV window the loop holds one code at 884.7 mV, inside
the edges of 880 and 920 mV, so the register gate stays shut there.

The regulation rows at 0.2 and 4 mA at tt, slow_hot and slow_cold, the 6 mA row, the ripple
row on its own condition, the wake-up rows at tt, slow_hot and fast_hot, the regulates row at
slow_hot and slow_cold, and power_down were not run on this controller. At gain 1 the register moves exactly as before (one unit per cycle, no
take-back), so the ripple row is expected to hold its figure, but it was not run.
