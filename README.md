# picoregulator

picoregulator is a clocked digital LDO macro on IHP SG13G2 for the duty-cycled baseband
domain of a low-power radio. It regulates VOUT to 0.9 V from a 1.1 to 1.3 V rail, for loads
up to 4 mA on the domain's 1 nF decoupling capacitor, and wakes from power-down within 1 us,
from -20 to 85 C. Its controller works in a dead zone. Two StrongARM comparators behind
preamps compare VOUT with the two edges of a window taken from a resistor ladder on the
1.0 V reference. While VOUT is outside the window, a thermometer register switches PMOS
units of a 64-unit array on or off at 100 MHz, one unit in the first cycle of a decision and
GAIN+1 units in each later one. While VOUT is inside, the register's clock is gated and the
code holds.

## Block diagram

```
VREF ──┬─ PD switch ─ ladder (200 rppd units) ── taps 0.840 | 0.880 0.890 0.895 | 0.905 0.910 0.920
       │    tap_mux lo (WIN) ─────── VLO ─► preamp ─► strongarm ─► BELOW ─┐
       │    tap_mux hi (WIN, APPR) ─ VHI ─► preamp ─► strongarm ─► ABOVE ─┤
       └─ bias (rppd into a diode NMOS, off in PD) ─► preamp tails    │
VOUT ─────────────────────────────────► other input of both preamps  │
CLK ─┬─ NOR(CLK, PD) = CMPCLK: comparators evaluate while CLK is low   ▼
     └─ CLK and not PD = CORECLK ─► controller: clock gates, register of 0 to 64 units,
                                    gain 1 to 4, boost, wake-up, TM ─► CODE[63:0], APPR
CODE[63:0] ─► 64 × power_slice (NAND of CODE and PDB ─► sg13_lv PMOS unit, VDD to VOUT)
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.1 to 1.3 V rail and ground |
| VREF | input | 1.0 V reference, 12.58 uA at tt (window bench of sign-off run 10, extracted window) |
| VOUT | output | Regulated 0.9 V |
| CLK | input | 100 MHz clock |
| PD | input | High: power-down. Units off, ladder and bias open, comparators in precharge, clock stopped |
| WIN1, WIN0 | input | Window: 0 is 10 mV, 1 is 20 mV, 2 and 3 are 40 mV |
| GAIN1, GAIN0 | input | GAIN + 1 units per cycle |
| TM | input | Test mode: loop open, CODE loaded from TCODE every cycle |
| TCODE6 to TCODE0 | input | Units on in test mode, 64 and above saturate |
| BELOW, ABOVE | output | Comparator decisions in test mode, low otherwise |

While a decision stands, 8 boost units follow it half a cycle ahead of the register. The
register steps one unit in the first cycle of a decision and the pin-set gain in every
later one. When VOUT re-enters the window after two steps, the second comes back whole, and
after three or more the last comes back less one unit, so a short excursion leaves a net
step of one unit. Both damp the loop, which the register and the 1 nF would otherwise make
a double integrator (failure notes Lasting oscillation at gain 4, Take-back that defeats the
dead zone and Limit cycle after a 1 to 4 mA step at fast_hot). The register holds the count of units that
are on, seven flops behind one clock gate, and a thermometer decoder gives each unit its
line. One master gate ahead of every other gate opens only on a decision, in TM, during the
wake-up and on the re-entry that clears the step flags, so while VOUT rests inside the
window the free-running clock drives a single latch. In power-down a PMOS header takes the
controller off VDD.

After the PD release the taps rise from 0 V, because the ladder's PD switch sits at its VREF
end. The controller loads 8 units and raises APPR, so the upper comparator, idle below the
window, watches an approach tap at 0.840 V. The code climbs while VOUT is under that tap,
loses 16 and then 8 units at its first two upward crossings, and creeps up without the
boost above it, so VOUT enters the window from below with a code near the load's at every
load from 10 uA to 4 mA. When VOUT reaches the lower edge, APPR falls and the loop runs
(document on the controller, section Wake sequence, and failure note Wake-up at the ends of
the load range).

## Results

The figures below come from sign-off run 29 (the document Sign-off runs lists the runs), a
`.ci/run` on a fresh clone of commit 5132199 with only the shared folder beside it and an
empty HOME. Both configurations ended `SIGNOFF PASS`: the macro's with every row met and
both of its planted faults caught, and the window block's with DRC, LVS, extraction, its
edge row and its four planted faults. 377 tests passed, and the run ended with exit code 0
after 26.7 min. Against runs 26 and 27, runs 28 and 29 have the controller whose register is
a count of units and the window bench's ramp of 1 mV per cycle; every loop, load-step and
wake-up figure is the same as theirs. Run 29 differs from run 28 only in the routed
controller, whose RTL lost an unused signal (quiescent 84.06 against 84.76 uA, power-down
1.33 against 1.32 uA, the flow's slacks). Every figure of the window and the loop comes from the extracted window
(Magic, capacitance only), with the schematic power array, the d_cosim controller in the
loop benches, the routed controller in the quiescent replay and the synthesized controller
in the power-down bench. Worst means the worst of every condition and corner that the row
runs.

| Row | Condition | Worst | Limit | Source | Status |
|---|---|---|---|---|---|
| vout_band | 0.2, 1 and 4 mA, 20 mV window, gain 4, four corners | 17.20 mV | 35 mV | extracted window | met |
| ripple | 4 mA, 20 mV window, 1.1 V, gain 1, four corners | 3.93 mV p-p | 8 mV | extracted window | met |
| vout_band_6ma | 6 mA, 1.2 V, four corners (stretch) | 9.06 mV | 35 mV | extracted window | met |
| regulates_typical | 1 mA, every window, gains 1 and 4, tt | 17.35 mV | 35 mV | extracted window | met |
| regulates | 1 mA, 20 mV window, gain 4, four corners | 17.20 mV | 35 mV | extracted window | met |
| window_edge | 20 mV window, 16 mismatch samples, four corners | 4.93 mV | 8 mV | extracted window | met |
| undershoot | 0.5 to 2 mA in 1 ns, gain 4, four corners, step at the matched phase | 34.05 mV (slow_cold) | 120 mV | extracted window | met |
| model_agreement | the same step, model against transistors, four corners | 4.26 % (slow_cold) | 15 % | model and extracted window | met |
| step_band (own row) | 1 to 4 mA in 1 ns, gain 4, 20 mV window, four corners | 7.70 mV | 35 mV | extracted window | met |
| wake_time | 1 mA, gain 4, four corners | 461.0 ns (slow_hot) | 1000 ns | extracted window | met |
| wake_light (own row) | 0.2 mA, four corners | 422.6 ns (slow_hot) | 1000 ns | extracted window | met |
| wake_heavy (own row) | 4 mA at 1.1 V, four corners | 585.5 ns (slow_hot) | 1000 ns | extracted window | met |
| quiescent | 1 mA, tt | 84.06 uA (controller 22.63 uA, rest 61.43 uA) | 120 uA | extracted window, routed controller | met |
| power_down | fast_hot, clock running | 1.33 uA | 5 uA | extracted window | met |
| logic_bench, logic_reset | controller RTL and netlist, Icarus | 0 failures, 0 unknown | 0 | RTL and synthesized netlist | met |
| flow_setup_slack, flow_hold_slack | 100 MHz, slow and fast, 5 % derate | 0.295 ns setup, 0.127 ns hold | 0 ns | routed controller | met |
| flow_violations, flow_derate, flow_period | routed controller | 0 violations, 5 %, 10 ns | 0, 5 %, 10 ns | routed controller | met |

The wake runs came back into the band with a peak VOUT of at most 924 mV (slow_cold,
0.2 mA). The loop model gives every load from 10 uA to 4 mA back in the band within 753 ns
at every corner and both supply ends (`make wake-model`), with a peak of up to 946 mV at
fast_hot, 1.3 V and 3 mA, over the 935 mV aimed at, which `signoff/pending` lists. The
datasheet is drawn from run 29.

The quiescent figure comes from the routed controller with its wire capacitance and its
clock net charged from the measured rail, behind one master clock gate: 84.06 uA, within
the 90 uA aimed at. OpenROAD's power report under the loop's activity gives the controller
22.08 uA against the replay's 20.11 uA without the CORECLK gate (`make routed-power` on the
quiescent run of a design run with the same netlist and figures; document on the
controller, section Quiescent results). Runs 22 to 27, with the register as 64 thermometer
flops in eight groups (3289 routed cells), gave 116.8 uA.

The undershoot is a sawtooth over the clock phase at which the load steps, and it also
depends on the point of the drift between the edges. The load-step bench starts in TM near
its settled code with PD low, sweeps the model over one clock period from 100 ns, and steps
both the model and the transistors at the middle of the longest stretch of that sweep
without a jump, so that they meet the step on the same decisions (document Loop model,
section Matched phase of the step). In runs 26 to 28 the step landed at 105 to 108 ns. Over one
whole drift period the model's worst is 53.44 mV (tt, step at 567.5 ns), and the
transistors gave 35.96 mV at that instant (document Loop model, section Undershoot against
the drift phase), against the 120 mV limit.

The window block's own row (`signoff/window.toml`, each edge within 8 mV with nominal
devices) runs on the extracted window at reltol 1e-4 at every corner and at a fifth, fast_hot_low (ff,
bcs passives, 1.1 V, 85 C), a crossing at which the schematic puts the edges up to 8.71 mV
high (document Crossing runs), with DRC, LVS, extraction and four planted faults, and ended
`SIGNOFF PASS` in runs 28 and 29 (1.93 mV worst, at slow_hot). The project's rule script (`make rules`) measures
LU.b and the wide-line spacing rules on the drawn window in CI.

## Planted faults

Each fault is a patch in `tests/cases/` that sign-off applies to a copy of the project. The
check named must then fail.

| Fault | Slip | Configuration | Caught by |
|---|---|---|---|
| swapped_ladder_tap | The layout script draws the 0.880 V and 0.890 V ladder taps to each other's wires | window block | LVS |
| missing_substrate_tie | The layout script leaves out a substrate tie | window block | rule script, LU.b |
| swapped_mux_taps | The window netlist feeds the lower multiplexer's 0.880 V and 0.890 V taps in each other's places | window block | LVS |
| lower_mux_tap_slip | The lower multiplexer takes the 0.910 V tap for its 20 mV input in the netlist and the layout alike, so the lower edge moves 20 mV up | window block | edge row |
| test_mode_register_gate | The register's clock gate loses its TM term, so TCODE is not loaded with VOUT inside the window | macro | logic_bench row (1554 failures in runs 28 and 29) |
| unit_length_slip | The power unit is drawn at L = 0.31 um in place of 0.13 um, so each unit carries 73 uA against 159 uA at tt and 0.9 V. In runs 24, 26, 28 and 29 it moved the unit conductance that the model reads from the array unit bench from 525.5 to 243.7 uS at tt, 662.7 to 256.3 uS at fast_hot, 427.9 to 234.2 uS at slow_cold and 397.9 to 192.7 uS at slow_hot, as every load-step run prints it | macro | step_band row: 245.8 mV at slow_hot and 109.3 mV at slow_cold against 35 mV in runs 24, 26, 28 and 29, where the array no longer carries 4 mA. The model follows the moved conductance, so model_agreement does not catch it (3.8 % at tt in a design run) |

Every row of the macro's and the window block's locked limits is built. The drawn power
array, whose locked limits no configuration includes yet, and the second array and adaptive
gain, which the specification names as later work, are not. `signoff/pending`, which `make
test` prints, lists those three, the aim not reached (the wake-up peak of 935 mV in the model)
and the CI time of sign-off runs 30 and 31, each with its reason. The notes in `doc/failures/` give the
cause of each design failure, its fix and the attempts made.

## CI time

Sign-off run 29, the `.ci/run` of the results above, took 26.7 min (1604 s) of wall time on
8 cores, within the 30 min that CI is given. Its macro configuration ran its rows in 22.9 min
(1376 s) and its two planted faults in 3.4 min (206 s) after them; the window block's
configuration ran beside it, three runs at a time, its edge row in 3.7 min and its four
faults in 7.2 min. Run 28 took 27.2 min, and runs 26 and 27 41.1 and 39.9 min. Runs 30
and 31, with the same benches, took 44.6 and 47.5 min and 314 and 336 CPU-min on a machine
where every run was slower, past both limits; `signoff/pending` lists it (failure note Slow
loop runs).

signoff starts the runs in the order of the specification's rows, so the regulation and
window runs come first and the quiescent, power-down, logic and flow runs after them. Each
bench's runs in run 29, in wall time with eight or more runs sharing the cores, read from the
times of the files in each run folder:

| Bench | Runs | One run | Sum | Run 26 |
|---|---|---|---|---|
| regulation | 25 | 2.6 to 4.0 min | 76 core-min | 73 core-min |
| window (16 samples at each corner) | 64 | 0.6 to 1.0 min | 45 core-min | 79 core-min |
| load_step | 8 | 1.9 to 4.1 min | 23 core-min | 24 core-min |
| wakeup | 12 | 1.6 to 2.2 min | 23 core-min | 25 core-min |
| quiescent | 1 | 4.8 min: the loop 2.1 min, then three replays of the routed controller (927 cells) side by side, 1.8 to 2.7 min | about 9 core-min | about 37 core-min |
| power_down | 1 | 1.9 min | 2 core-min | 8 core-min |
| flow | 1 | 4.0 min | 4 core-min | 11 core-min |
| logic | 1 | 0.1 min | 0.1 core-min | 0.1 core-min |
| window block's configuration, reltol 1e-4 | 5 edge runs, DRC, LVS, extraction, four faults (the edge fault's 5 runs) | edge runs 1.6 to 2.1 min, the fault's 1.3 to 3.0 min | about 23 core-min | about 35 core-min |
| macro's faults | 4 step_band runs, one logic run | 3.1 to 3.4 min | about 13 core-min | about 16 core-min |

The macro's rows sum to about 182 core-min, and with the faults and the window block's
configuration some 218 core-min go through 8 cores. The quiescent bench starts 16.6 min into
the rows and ends at 21.4 min; the last wake-up runs end the rows at 22.9 min. Against run
26, the controller whose register is a count of units (927 routed cells in place of 3289)
shortened the quiescent, power-down and flow benches, and the window bench's ramp of 1 mV
per cycle halved the window runs (failure note Slow loop runs, section After sign-off run
27).

## Using it

You need the tools of the design machine: ngspice 45 with the ivlng co-simulation library,
Icarus Verilog, Yosys with read_slang, xschem, Magic, KLayout with its Python module,
Netgen, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, GNU make, Python 3 with
NumPy (and matplotlib for the plots, which CI does not draw), the IHP SG13G2 kit under
`PDK_ROOT`, and `signoff`,
the machine's sign-off command, which the project needs and does not contain. Only a last
line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every miss is
on the pending list, which CI prints.

```
make sim     # regulation bench at the typical corner, printing its figures
make layout  # draw the window block (build/layout/window.gds)
make rules   # LU.b and wide-line spacing of the drawn window
make logic   # controller testbench and reset test in Icarus
make flow    # controller through the OpenROAD flow, timed at slow and fast
make routed  # the flow, then the routed controller with its wire capacitance (committed)
make routed-power RUN=DIR  # OpenROAD's power report under a quiescent run's activity
make records # model records: limit-cycle mode and ripple against window width
make undershoot-parameters  # load step bench at every corner for the model (about 5 min)
make undershoot-phase       # undershoot over one drift period, model and transistors (about 4 min)
make comparator-noise       # input-referred noise of both comparator paths from .noise
make wake-light-loads       # wake-up at fast_hot at 10 uA, 50 uA and 0.2 mA on transistors (about 5 min)
make datasheet RUN="sign-off run N"  # datasheet table and curves from the last sign-off run
make test    # build, project tests, rule script, signoff run on every configuration in signoff/
```

`.ci/run` installs what the build needs and calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf schematics and symbols: ladder, tap_mux, bias, preamp, strongarm, power_slice |
| `cells/` | Hand-written levels (window, picoregulator), the generated power array and the generated routed controller |
| `rtl/` | Controller in SystemVerilog, and its co-simulation top |
| `model/` | Real-number SystemVerilog model of the loop, and its records |
| `flow/` | OpenROAD flow settings and constraints of the controller |
| `cosim/` | d_cosim view of the controller |
| `benches/` | ngspice decks of the benches, and the controller's testbenches in `benches/logic/` |
| `scripts/` | Array generator, gate-netlist writers (synthesized and routed), synthesis script, the command benches (quiescent, load step with the model, logic, flow), the routed controller's power report and the datasheet's figures |
| `layout/` | Magic script of the window block, its EXTBlock pass, its rule script and its picture |
| `signoff/` | Sign-off configurations (the macro, the drawn window block), the locked limits and the pending list |
| `crossings/` | Configuration and script of the crossing runs, outside CI |
| `tests/` | Tests of the project's own measurements |
| `doc/` | Datasheet, design review, block notes and notes on design failures |
