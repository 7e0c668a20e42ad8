# Controller

## Design

The controller is `rtl/controller.sv`, synthesized by Yosys on sg13g2_stdcell. It holds a
64-bit thermometer register in eight groups of eight units, each behind its own kit clock
gate (sg13g2_lgcp_1). A ninth gate gives REGCLK, which opens in every cycle in which the
register moves and leaves the controller as an output that the benches count. A tenth gate
clocks the step flags (the direction of the last whole step and the count of steps of the
excursion). It opens with REGCLK and also on the re-entry after a single step, to clear the
flags while the register holds. Nothing is clocked while VOUT stays inside the window.

| Event | Register action |
|---|---|
| BELOW alone | Shift in one unit from the bottom in the first cycle of the decision, GAIN+1 units in each later cycle |
| ABOVE alone | Shift out one unit from the top in the first cycle of the decision, GAIN+1 units in each later cycle |
| Both or neither | Hold |
| Re-entry after one step | Hold |
| Re-entry after two steps | Take back the second step whole |
| Re-entry after three steps or more | Take back the last step less one unit |
| TM | Load the thermometer code of TCODE, 64 and above saturate |
| PD (CLEAR at the top) | Clear asynchronously |

CODE is the register plus 8 boost units while BELOW alone is asserted, and the register less
8 units while ABOVE alone is asserted. The boost follows the comparator latch, so it acts
half a cycle before the register. It is off in TM and until the wake sequence has loaded
the preset.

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

### Clocking in groups

A move is at most four units (a step of GAIN+1 or a take-back), so it changes a group only
where the thermometer boundary lies within four units of it. The gate of group g opens on TM
and on the wake load, and on a register move only where the boundary can move:

| Direction | Group g opens when |
|---|---|
| Up (BELOW, or take-back of a down step) | unit 8g+7 is off and unit 8g-4 is on (group 0: unit 7 off) |
| Down (ABOVE, or take-back of an up step) | unit 8g is on and unit 8g+11 is off (group 7: unit 56 on) |

At most two groups (16 flops) are clocked on a move, against all 64 flops in one register.

The grouped register was compared with a plain integer model of the register in a design run
in Icarus, 3000 random cycles at each gain with TM load, saturation at both ends and
take-backs, on the RTL and on the Yosys netlist `build/synth/controller.v`. That run was made
on an earlier take-back. The present controller was checked in a directed Icarus run on the
RTL and on the same netlist, with excursions of one, two and three cycles in both
directions, a direct reversal, gain 1 and saturation at both ends. CODE, the boost and the
REGCLK count matched the table above in every case. Neither run is part of the project. The
logic bench below checks the same behaviour in CI.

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

PD clears the register and the sequencer. Its release passes a two-flop synchronizer, and
the next cycle loads a preset of 24 units. The preset is held while BELOW stays asserted,
for at most 96 cycles, and then the loop runs at the pin-set gain. A cycle of TM completes
the sequence, so the loop runs as soon as TM falls. The sequencer has its own clock gate,
which closes once the hold is over.

## Views

| View | Built by | Used in |
|---|---|---|
| `build/cosim/controller.vvp` | Icarus, from `rtl/controller_cosim.sv` and the kit's cell models | d_cosim view `cosim/controller_cosim.spice`, in the loop benches |
| `build/spice/controller_gates.spice` | Yosys (`scripts/synth_controller.tcl`) and `scripts/gates_to_spice.py` | quiescent replay and power_down, on the kit's cell netlists |

Both views have the same subcircuit and ports, with the output REGCLK after ABOVE_PIN. In the
synthesis report that `make controller` writes (`build/synth/controller.stat`, typical
Liberty), Yosys maps the design to 957 kit cells (15626 um²). Of these, 78 are flip-flops
and 11 are clock gates (the sequencer's, REGCLK's, the step flags' and those of the eight
groups). The d_cosim bridges add about 150 ps from CLK to CODE with 50 ps edges.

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
- REGCLK after the edge, which must pulse when the register moves, in TM and on the wake
  load, and stay low inside the window without a take-back and with both decisions
  asserted.

Each case must also produce the events that it is there for (for example a take-back after
two steps down, or a hold ended by its 96-cycle limit). A missing event counts as a failed
check. A failed check prints one line with the case, the cycle, the signal, and the
expected and seen values.

Where a case needs a decision that the loop would not make by itself, the bench forces VOUT
at the relay input to 0.850 V (below), 0.900 V (inside) or 0.950 V (above). Both decisions
come from a second relay with a collapsed window (lower edge 0.905 V, upper edge 0.895 V).

| Case | Conditions | What is checked |
|---|---|---|
| power_up | PD high from time zero, no load | CODE 0 and REGCLK low in power-down |
| wake_early | PD released with CLK low, 1 mA, 1.2 V, gain 4, VOUT from 0 V | Two synchronizer cycles, the preset of 24 units with its boost, the hold ended by BELOW clearing, then the loop |
| test_mode_inside | TM, VOUT forced inside, TCODE 0, 1, 7, 8, 9, 24, 33, 63, 64, 65, 100, 127, 40, 0 | TCODE loaded in every cycle with both decisions low (design review R8), 64 and above saturating, no boost |
| test_mode_pins | TM, VOUT forced below, above, and both decisions | BELOW_PIN and ABOVE_PIN follow the decisions, TCODE still loads |
| steps_gain_1 to 4 | Code 32, VOUT forced below for 5 cycles, then above for 5 | First step one unit, later steps GAIN+1, take-back after three steps or more |
| take_back_gain_1 to 4 | Code 32, excursions of 1 to 4 cycles in both directions, a direct reversal | Boost, hold after one step, take-back after two and after three or more steps, none at gain 1 |
| both_decisions | Collapsed window at rest and within a run of steps | Register and step count held, no boost, REGCLK low |
| saturation_top | Codes 59, 61 and 64, VOUT forced below | Whole step onto 64 taken back, saturated step kept, boost limited to 64 |
| saturation_bottom | Codes 5, 3 and 0, VOUT forced above | Whole step onto 0 taken back, saturated step kept, boost limited to 0 |
| closed_loop | Code 10 loaded in TM, loop closed, 1, 4, 0.2 and 1 mA | Every step, boost and take-back that the loop makes |
| power_down | PD asserted 1.3 ns after a rising edge | CODE 0 within 50 ps, then held in power-down |
| wake_limit | PD released with CLK high, 4 mA, 1.1 V | The hold ended by its limit of 96 cycles, then steps at gain 4 |
| coverage | End of the run | Every event above was made |

PD released while CLK is high gives CORECLK an edge at the release, because the gate at the
macro input passes it. The synchronizer counts that edge, so the preset then loads one
cycle earlier than after a release with CLK low. The reference steps on CORECLK and
expects this.

### Reset test

`benches/logic/reset_bench.sv` holds PD high from time zero with CLK running into the
controller itself and every other input known (GAIN 3, TM and both decisions low). It checks
every bit of CODE, BELOW_PIN, ABOVE_PIN and REGCLK, 1 ns after the rising edge and 1 ns
after the falling edge, in three cycles of power-down and in the six cycles after PD is
released with CLK low, which cover the synchronizer and the preset. Any bit that is x or z
prints one line and counts as an unknown output.

### Logic results

| Figure | Value | Checks |
|---|---|---|
| failures | 0 | 20628 (10314 on each view) |
| unknown_outputs | 0 | 2412 (1206 on each view) |

These come from `signoff sim signoff/picoregulator.toml logic` on commit 4bc91f8, which met
both logic rows in 3.3 s of wall time. The planted fault `test_mode_group_gates`
(`tests/cases/fault_test_mode_group_gates.patch`) removes TM from the group clock gates.
With it, the controller loads no TCODE while VOUT is inside the window, though REGCLK still
pulses. `signoff run signoff/picoregulator.toml --only faults` applied it, rebuilt the
controller and ran the logic_bench row, which failed with 1378 failed checks, the first in
test_mode_inside at cycle 168 (CODE 10 where TCODE 0 was due). That run took 9.7 s.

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
