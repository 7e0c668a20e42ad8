# Controller

## Design

The controller is `rtl/controller.sv`, synthesized by Yosys on sg13g2_stdcell. It holds a
64-bit thermometer register in eight groups of eight units, each behind its own kit clock
gate (sg13g2_lgcp_1). A ninth gate gives the step clock REGCLK, which clocks the two flops
that remember the last step and leaves the controller as an output that the benches count.
REGCLK opens for TM, for the wake load, for one decision alone and for a take-back, so
nothing is clocked while VOUT stays inside the window.

| Event | Register action |
|---|---|
| BELOW alone | Shift in GAIN+1 ones from the bottom |
| ABOVE alone | Shift out GAIN+1 units from the top |
| Both or neither | Hold |
| Re-entry into the window | Take back all of the excursion but one unit, once: 2·GAIN+1 units after two steps, GAIN units after one step or after three and more |
| TM | Load the thermometer code of TCODE, 64 and above saturate |
| PD (CLEAR at the top) | Clear asynchronously |

CODE is the register plus 8 boost units while BELOW alone is asserted, and the register less
8 units while ABOVE alone is asserted. The boost follows the comparator latch, so it acts
half a cycle before the register. It is off in TM and until the wake sequence has loaded
the preset.

### Damping

The register and the 1 nF form a double integrator, and the boost and the take-back damp it
(failure note Lasting oscillation at gain 4). The take-back removes all of the excursion but
one unit, so an excursion out of the window of one or two register steps moves the register
by exactly one unit. A decision often stands for two cycles, because the boost drives VOUT
back through the edge within one cycle and the comparator sees it only at the next sample.
A decision that stands for three cycles or more follows a load change, and then only the
last step comes back, less one unit. The
loop therefore walks one unit per excursion to a code whose level lies inside the window and
rests there. Where no code's level lies inside the window, it alternates between the two codes
around the load while VOUT drifts between the edges at the RC rate. This is the case at 1 mA
and 1.2 V, where one unit moves VOUT by about 36 mV against the 20 mV window.

A step is taken back only when it was whole. A step that saturated at code 0 or 64 is
shorter than GAIN+1 units, and taking GAIN units back from it would overshoot the code it
left. At gain 1 the step is one unit and nothing is taken back.

### Clocking in groups

A move of at most eight units (a step of GAIN+1 or a take-back of up to 2·GAIN+1) changes a
group only where the thermometer boundary lies within eight units of it. The gate of group g opens on TM and on the wake load, and on a register
step only where the boundary can move:

| Direction | Group g opens when |
|---|---|
| Up (BELOW, or take-back of a down step) | unit 8g+7 is off and unit 8g-8 is on (group 0: unit 7 off) |
| Down (ABOVE, or take-back of an up step) | unit 8g is on and unit 8g+15 is off (group 7: unit 56 on) |

At most two groups (16 flops) are clocked on a step, against all 64 flops before.

The grouped register was compared with a plain integer model of the register in a design run
in Icarus, 3000 random cycles at each gain with TM load, saturation at both ends and
take-backs, on the RTL and on the Yosys netlist `build/synth/controller.v`. CODE matched the
model, boost included, in every cycle, and REGCLK pulsed exactly once for each register
cycle of the model. That bench is not part of the project, and it was run before the
take-back of two-step excursions and the wider group enables, which it has not checked. The self-checking controller bench
is still to be written.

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
Liberty), Yosys maps the design to 1234 kit cells (18172 um²). Of these, 78 are flip-flops
and 10 are clock gates (the sequencer's, REGCLK's and those of the eight groups). The
d_cosim bridges add about 150 ps from CLK to CODE with 50 ps edges.

## Results

The regulation bench and the quiescent bench print the mean VOUT over their measured part as
`vout_mean_mv`, and the rising edges of REGCLK in that part, per microsecond, as
`clock_rate_per_us`. The regulation bench measures the last 1 us. The quiescent bench
measures whole drift periods of its settled part, from 1 us on.

Every figure below comes from the schematic, with the d_cosim controller in the loop and the
synthesized controller on transistors in the quiescent replay and in power_down.

| Row | Condition | Figure | Mean VOUT | Clock rate | Limit |
|---|---|---|---|---|---|
| quiescent | 1 mA, tt | 84.91 uA, of which the controller takes 48.34 uA | 894.6 mV | 6.06 per us | 120 uA |
| regulates | 1 mA, 20 mV window, gain 4, tt | 12.99 mV | 895.57 mV | 8 per us | 35 mV |
| regulation bench, no row | 1 mA, 20 mV window, gain 4, tt at 1.1 V | 1.44 mV | 901.25 mV | 0 per us | 35 mV |
| vout_band | 0.2 mA, 20 mV window, gain 4, tt | 13.85 mV | 895.59 mV | 9 per us | 35 mV |
| vout_band | 4 mA, 20 mV window, gain 4, tt | 4.98 mV | 895.02 mV | 0 per us | 35 mV |
| regulation bench, no row | 0.2 mA, 20 mV window, gain 4, tt at 1.1 V | 1.10 mV | 900.54 mV | 0 per us | 35 mV |
| regulation bench, no row | 4 mA, 20 mV window, gain 4, tt at 1.1 V | 5.47 mV | 894.53 mV | 0 per us | 35 mV |
| power_down | fast_hot, clock running | 1.43 uA | | | 5 uA |

The runs were made with these commands while other designers' runs shared the 8 cores:

| Figures | Command | Wall time |
|---|---|---|
| quiescent | `signoff sim signoff/picoregulator.toml quiescent --corner tt -j 2` | 1424 s |
| regulation at 1 mA | `signoff sim signoff/picoregulator.toml regulation --corner tt -j 1 --at iload=0.001 --at window_mv=20 --at gain=4` | 648 s for the two runs |
| regulation at 0.2 and 4 mA | `signoff sim signoff/picoregulator.toml regulation --corner tt -j 2 --at iload=0.0002,0.004 --at window_mv=20 --at gain=4` | 975 s for six runs at two at a time, two of them repeats at 1.2 V |
| power_down | `signoff sim signoff/picoregulator.toml power_down --corner fast_hot` | 436 s |

The `--at` options set every regulation row to the load, window and gain given, so the rows
that run at 1.1 V gave the conditions at 1.1 V. The quiescent bench averaged one whole drift period
(1135 to 1795 ns) and replayed 18 of its 66 cycles on transistors.

The regulation rows at 6 mA, at the 10 and 40 mV windows and at gain 1, the load-step and
wake-up rows and every corner but tt (fast_hot for power_down) were not run on this
controller.
