# Loop model

## Design

The loop model is a real-number SystemVerilog model of picoregulator that runs in Icarus. It
holds the dead-zone relay of the two comparators, the loop delay, the thermometer register as
integrator and zero-order hold, and the triode array driving the 1 nF. The integrator and the
hold are the product's own controller (`rtl/controller.sv`), so the model keeps the boost,
the first step of one unit and the take-back exactly as the transistor loop has them. Every
other part takes its parameters from block simulations at the same corner, which the load-step
bench makes before it runs the model.

| Equation | Module | File |
|---|---|---|
| BELOW = 1 while the sensed VOUT < LOW_DOWN, and it clears once the sensed VOUT > LOW_UP. ABOVE likewise with HIGH_UP and HIGH_DOWN | `window_relay` | `model/window_relay.sv` |
| Sensed VOUT: dV/dt = (VOUT - V) / INPUT_LAG, sampled at each rising CMPCLK, decided DECISION_NS later | `window_relay` | `model/window_relay.sv` |
| CMPCLK = NOR(CLK, PD) and CORECLK = CLK and not PD, each behind its own gate delay | `regulator_model` | `model/regulator_model.sv` |
| Register: GAIN+1 units per cycle after a first step of one unit, take-back on re-entry, boost of 8 units while a decision stands, held between CORECLK edges | `controller` | `rtl/controller.sv` |
| CODE reaches the array CONTROLLER_DELAY after its cause, and each unit's current DRIVER_DELAY after that | `regulator_model`, `triode_plant` | both files |
| I = n G (VDD_array - VOUT), VDD_array = VDD - R_supply I | `triode_plant` | `model/triode_plant.sv` |
| With SATURATION_V set: G = G_0.895 (1 + d_0 / V_s) / (1 + d / V_s), d = VDD - VOUT, d_0 = VDD - 0.895 V | `triode_plant` | `model/triode_plant.sv` |
| While APPR is high the upper edge is APPROACH. With TAP_LAG_NS set, the taps sit at 0 V in PD and both edges follow their taps with that time constant | `window_relay` | `model/window_relay.sv` |
| With RESISTIVE_LOAD set: I_load = LOAD_LOW VOUT / 0.9 V | `regulator_model` | `model/regulator_model.sv` |
| C dVOUT/dt = I - I_load - VOUT / R_shunt | `triode_plant` | `model/triode_plant.sv` |

The plant solves each fixed step of 10 ps exactly, because n, VDD and the load hold over a
step. With the supply resistance folded into the array conductance, VOUT relaxes towards
(G_n VDD - I_load) / (G_n + 1/R_shunt) with the time constant C / (G_n + 1/R_shunt), where
G_n = nG / (1 + nG R_supply).

The loop delay is the circuit's own sample-to-code latency. The register acts on the CORECLK
edge half a period after the sample, so a register step reaches the array
T/2 - CMPCLK delay + CORECLK delay + controller delay + driver delay after the sample
(5.19 ns at tt). The boost acts on the decision itself, DECISION_NS + controller delay +
driver delay after the sample (1.81 ns at tt). The input lag of the relay comes on top of
both, and it is the largest single delay of the loop.

## Parameters

The load-step bench (`scripts/load_step.py`) runs three block simulations at the corner that
signoff gives it, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so in CI the window block
is its extracted layout. They run side by side with the transistor load step.

| Parameter | Block run | How it is taken |
|---|---|---|
| LOW_DOWN, LOW_UP, HIGH_UP, HIGH_DOWN | `benches/window.sp` at 1 mV per cycle | The four crossings of the window bench, which takes each midway between the sample that flipped the decision and the one before, each moved back by the lag's shift on the bench's ramp (rate times INPUT_LAG) |
| DECISION_NS | `benches/window.sp` | decision_ns, the latest decision after the CMPCLK edge |
| INPUT_LAG_NS | `benches/window_dynamics.sp` | The preamp outputs at each sample, at two VOUT levels for gain and offset and on a 0.5 mV/ns fall through the lower edge. The input that they stand for trails VOUT less the tap before the ramp, and a first-order lag behind a ramp gives the time constant |
| UNIT_CONDUCTANCE | `benches/array_unit.sp` | Pin current of the array with unit 0 on less with it off, on the same sweep of VOUT, fitted through the origin against VDD - VOUT at 0.89 and 0.90 V |
| CMPCLK_DELAY_NS, CORECLK_DELAY_NS | `benches/array_unit.sp` | CLK to the outputs of the macro's own sg13g2_nor2_2 and sg13g2_nor2b_1. The CMPCLK load is an estimate of 30 fF |
| CONTROLLER_DELAY_NS | `benches/array_unit.sp` | CORECLK to CODE0 of the d_cosim controller view, mean of a rising and a falling CODE |
| DRIVER_DELAY_NS | `benches/array_unit.sp` | CODE0 to half the unit current, mean of turn-on and turn-off |
| VDD, supply resistance, 1 nF, 1 MOhm, load | the corner and the deck | As the transistor deck drives the macro |

The window's lag is taken on the lower comparator, and the relay applies it to both edges.

## Load step

The bench runs the transistor deck `benches/load_step.sp` and the model on the same sequence:
PD low from the start, TM loading the code nearest the pre-step load until 20 ns (printed as
start_code, from the regulation bench's estimate of the unit current), VOUT started at 0.9 V,
0.5 mA, then a step to 2 mA with a 1 ns edge at the matched phase below, gain 4 and the 20 mV window. The model's undershoot
is taken as the deck takes it, from VOUT at the step to the minimum after it, with the same
checks that the loop had settled in the 35 mV band before the step and that VOUT had turned
by the end. The bench prints these figures:

| Figure | Meaning |
|---|---|
| undershoot_mv, prestep_mv | Transistors, as the deck prints them |
| settled_error_mv | Transistors, for steps to more than 3 mA only |
| start_code | Code loaded in TM, in both |
| model_undershoot_mv, model_prestep_mv | Model |
| model_error_pct | 100 · abs(model - transistors) / transistors, on the undershoot |
| model_low_down_mv to model_high_down_mv, model_hysteresis_low_mv, model_hysteresis_high_mv | Relay crossings and their differences |
| model_decision_ns, model_input_lag_ns, model_unit_conductance_us | Relay and plant |
| model_cmpclk_delay_ns, model_coreclk_delay_ns, model_controller_delay_ns, model_driver_delay_ns | Path delays |
| model_latency_ns, model_boost_latency_ns | Sample to register step and sample to boost at the array |

A negative hysteresis can come out where the ramp's step and the lag correction exceed the
comparator's own. The relay then takes that edge at the mean of its two crossings.

The block runs and the model serve only the 0.5 to 2 mA step, so the 1 to 4 mA step of the
row step_band runs the transistors alone, with its step at 100 ns, beside the array unit
bench, whose unit conductance it prints too. A 1 to 4 mA run whose VOUT never turns prints
its settled error alone.

### Matched phase of the step

The undershoot is a sawtooth over the clock phase of the step: it shrinks as the step lands
later and jumps by about one period's drop, some 15 mV at 1.5 mV/ns, where the first decision
after the step moves to the next clock edge. Near such a jump a sub-millivolt difference
between the model's sensed VOUT and the transistors' moves that decision by one edge. The
bench therefore places the step itself. After the block runs it runs the model with the step
at 100, 101, ... 110 ns (`step_ns` and `phase N ns: M mV` in its log), where the model and the
transistors still stand within 0.2 mV of each other, and takes the middle of the longest
stretch of that sweep in which the undershoot changes from one instant to the next by its
usual amount (within 1 mV of the median change). The transistors and the model then run
with the step there, so both meet it on the same decisions, a few ns from either jump. An
explicit `t_step_ns` places the step exactly, as the undershoot phase record does. A sweep
instant at which the model's run fails its own measure (VOUT still at its minimum at the
end, as at 9 of the 108 instants of the fast_hot phase record) fails the bench; no sweep
instant did in sign-off runs 24 to 27. The failure
note Wake runs stop at slow_cold, and model_agreement at fast_hot gives the runs behind this.

## Agreement with the transistors

Sign-off run 24 (document Sign-off runs; schematic power array, extracted window), with the
step where the bench chose it:

| Corner | Step | Transistors | Model | Error | Unit conductance |
|---|---|---|---|---|---|
| tt | 105 ns | 24.63 mV | 24.87 mV | 0.97 % | 525.5 uS |
| fast_hot | 108 ns | 32.93 mV | 33.16 mV | 0.69 % | 662.7 uS |
| slow_cold | 107 ns | 34.05 mV | 32.60 mV | 4.26 % | 427.9 uS |
| slow_hot | 105 ns | 25.35 mV | 24.29 mV | 4.18 % | 397.9 uS |

The table below is older, from the bench with its step at 400 ns, before the wake-up by the
approach tap. Each corner was run with `signoff sim signoff/picoregulator.toml load_step --corner CORNER -j 1`
on the bench as it was then committed, with the window block extracted (Magic, capacitance only) and
the power array schematic, as in every loop bench. The undershoot figures come from the
transistors and from the model, the parameters from the block runs of the same command.

| Corner | Start code | Transistors | Model | Error | Pre-step level, transistors and model | Unit conductance | Input lag | Decision |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 17.12 mV | 17.61 mV | 2.88 % | 889.9 and 890.2 mV | 525.5 uS | 7.73 ns | 1.57 ns |
| slow_cold | 5 | 40.82 mV | 39.25 mV | 3.87 % | 900.2 and 899.5 mV | 427.9 uS | 8.27 ns | 2.22 ns |
| slow_hot | 5 | 29.73 mV | 28.76 mV | 3.27 % | 892.2 and 892.5 mV | 397.9 uS | 7.15 ns | 2.25 ns |
| fast_hot | 2 | 44.57 mV | 47.45 mV | 6.48 % | 908.7 and 907.3 mV | 662.7 uS | 7.14 ns | 1.17 ns |

The sample-to-code latency was 5.19 to 5.21 ns at every corner, and the boost latency 1.39 to
2.54 ns. The relay crossings lay within 1.2 mV of their nominal edges.

The undershoot depends on where VOUT is in its drift between the edges when the load steps.
At 0.5 mA no code holds VOUT still, so the loop drifts on one code, crosses an edge, steps
one unit and drifts back. A step that meets VOUT just above the lower edge is caught a cycle
earlier than one that meets it near the upper edge. The model agrees with the transistors
only where it reproduces that drift to the cycle, which is why the bench starts the loop in
TM near its settled code with PD low, and why the conductance is fitted where the loop
drifts. The failure note Model undershoot far from the transistors at tt gives the
attempts that led there.

## Records

The records run the model alone, outside CI, with the parameters of load-step runs at tt.
`make model-parameters` runs the bench at tt at 1.2 V and at 1.1 V
(`signoff sim signoff/picoregulator.toml load_step --corner tt --at ilow=0.0005 --at ihigh=0.002 --at vdd=1.2,1.1 -j 1`)
and writes the model figures of both runs to `doc/records/model_parameters_tt.csv`. Those
runs also gave the model's agreement at 1.1 V: 36.77 mV against 37.27 mV on the transistors
(1.34 %). `make records` then runs the sweeps in Icarus (about 30 s) and writes their tables
and plots to `doc/records/`. Every figure of this section comes from the model.

### Limit cycles with the window closed

With all four crossings at 0.9 V the relay always asserts one decision, so the register moves
in every cycle, as in the baseline loop of the reference paper (On Limit Cycle Oscillations
in Discrete-Time Digital Linear Regulators, Section III). The record runs 1 mA at 1.2 V and
sweeps the decoupling capacitance from 0.05 to 10 nF, so that the plant's time constant
tau = C / (n G) moves against the clock period T. The ratio is the paper's Fs/Fl, with Fl
taken as 1/tau. The mode is half the period, in cycles, of the repeating pattern of decisions
over the last 4 us of a 6 us run, and 0 where none repeats within 200 cycles.

The describing-function condition of the paper's Section III, with its loop delay of one
whole cycle replaced by this loop's latency D, gives the range of tau/T in which mode n can
exist. At the ripple frequency omega = pi / (nT) the relay leads by 90/n degrees less phi
(0 < phi < 180/n), the integrator lags 90 degrees, the delay omega D, and the plant
atan(omega tau). The phase condition gives

    atan(pi tau / (n T)) = 90 + (90 - 180 D/T) / n - phi

which with D = T is the paper's own result (0 < tau/T < 1.65 for mode 3). The record takes
D = 0.52 T, the latency of 5.19 ns at tt. The analysis takes the register as a plain
integrator of one unit per cycle, the relay as ideal and the plant as linear, and it gives a
necessary range only. The model keeps the boost of 8 units, the first step of one unit, the
GAIN+1 steps after it and the input lag of the comparators.

![Limit-cycle mode against tau/T](records/limit_cycles.png)

| Gain | tau/T | Mode | Ripple | Range of that mode, this loop's delay | Range, one-cycle delay |
|---|---|---|---|---|---|
| 1 | 1.6 to 6.3 | 2 | 400 to 100 mV | 0 to 21.9 | 0 to 0.64 |
| 1 | 15.9 and 31.7 | 3 | 60 and 30 mV | 0.53 to 49.3 | 0 to 1.65 |
| 1 | 63 | 59 | 15.6 mV | 346 and more | 235 to 705 |
| 4 | 6.3 | 11 | 158 mV | 11.7 to 663 | 7.7 to 24.4 |
| 4 | 15.9 | 7.5 | 90 mV | 5.3 to 308 | 3.3 to 11.2 |
| 4 | 31.7 | 18 | 47 mV | 31.9 to 1774 | 21.4 to 65.5 |

At gain 1 the modes stay within the range of this loop's delay, and lie well outside the
ranges of a one-cycle delay, which the shorter latency moves to far longer time constants.
At gain 4 and with long periods the model parts from both ranges: mode 11 at tau/T of 6.3 lies
under its range, and the slow modes at tau/T of 63 (59 at gain 1, 39 at gain 4) lie far
under theirs. There the boost and the steps of several units carry VOUT further per decision
than one unit per cycle would, which the describing function does not hold. At tau/T of 158
and more (5 and 10 nF) no pattern repeated within 200 cycles, except mode 10.5 at gain 4
and 10 nF. The tables are `doc/records/limit_cycles.csv` (model runs) and
`doc/records/limit_cycles_df.csv` (ranges up to mode 40).

### Ripple against window width

The record runs the loop at 4 mA and 1.1 V and at 1 mA and 1.2 V, at gains 1 and 4, over
windows of 10, 15, 20, 25, 30 and 40 mV, from TM on the code nearest the load. Each crossing
keeps the offset from its nominal edge that the 20 mV window gave at tt. Ripple is the
peak-to-peak VOUT over the last 1 us of 3 us. The 4 mA runs use the parameters of the 1.1 V
run and the 1 mA runs those of the 1.2 V run.

![Ripple against window width](records/ripple.png)

| Condition | 10 mV | 15 mV | 20 mV | 25 mV | 30 mV | 40 mV |
|---|---|---|---|---|---|---|
| 4 mA, 1.1 V, gain 1 and 4 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 mA, 1.2 V, gain 1 | 28.1 mV | 16.3 mV | 21.0 mV | 25.5 mV | 30.4 mV | 0.02 mV |
| 1 mA, 1.2 V, gain 4 | 14.0 mV | 16.3 mV | 21.0 mV | 25.5 mV | 30.4 mV | 0.02 mV |

At 4 mA and 1.1 V one unit moves VOUT by less than the narrowest window, so the loop settles
on one code and the model, which has no comparator kick or clock feedthrough, shows no
ripple at all. The transistor ripple there comes from the kick of the comparators on the
1 nF. At 1 mA and 1.2 V one unit moves VOUT by some 36 mV, so no code
lies inside a window of 30 mV or less, and VOUT drifts between the edges. The ripple then
follows the window width, because the register steps one unit per excursion at both gains.
In the 40 mV window one code (882 mV) lies inside and the loop holds it. In the 10 mV window
the ripple at gain 1 is twice that at gain 4, which was not looked into. The table is
`doc/records/ripple.csv`.

### Undershoot against the drift phase

This record was made when the undershoot row stepped the load at one instant, 400 ns into
the run; the row now steps at the matched phase (section Matched phase of the step), and the
record keeps 400 ns as its reference instant. It moves the 0.5 to 2 mA step over one whole drift period at every
corner. `make undershoot-parameters` runs the load-step bench once at each corner
(`signoff sim signoff/picoregulator.toml load_step --corner CORNER --at ilow=0.0005 --at ihigh=0.002 --at window_mv=20 --at t_step_ns=400 -j 1`)
and writes its model and transistor figures to `doc/records/model_parameters_corners.csv`.
`make undershoot-phase` then runs the model in Icarus with those parameters:

1. The loop runs 600 cycles past the 400 ns step without a step. The drift period is the
   mean length, in whole cycles rounded up, of the repeating sequence of register states over
   the last 300 cycles. A loop that holds one code has a period of one cycle.
2. The sweep starts at the 400 ns step, or where VOUT is still settling, at the first cycle
   from which VOUT stays within the span of its last period widened by 0.5 mV.
3. The step is placed at 4 instants per clock cycle over one period, and each run is measured
   as the bench measures the row.
4. The load-step bench runs the transistors at tt and fast_hot with the step at the model's
   worst instant (`--at t_step_ns=567.5` at tt and `--at t_step_ns=460` at fast_hot, with the
   other settings of step 1).

The table `doc/records/undershoot_phase.csv` and the plot below come from
`make undershoot-phase` at commit b0fb45d (the plot was redrawn from that table with its
legend moved). The whole target took 4.3 min, of which the model sweep took under 2 min and
each transistor run about 1 min. The transistor points are schematic power array, extracted
window.

![Undershoot against the step instant](records/undershoot_phase.png)

| Corner | Drift period | Sweep start after the 400 ns step | Model at the 400 ns step | Model, least to worst | Worst instant | Transistors at the 400 ns step | Transistors at the model's worst instant |
|---|---|---|---|---|---|---|---|
| tt | 92 cycles | 0 | 17.41 mV | 2.93 to 53.44 mV | 567.5 ns (phase 67 of 368) | 17.12 mV | 35.96 mV |
| fast_hot | 27 cycles | 0 | 47.59 mV | 11.18 to 48.11 mV | 460 ns (phase 24 of 108) | 44.63 mV | 35.74 mV |
| slow_cold | 1 cycle | 85 cycles | 39.38 mV | 37.13 to 46.14 mV | 1255 ns (phase 2 of 4) | 40.88 mV | not run |
| slow_hot | 1 cycle | 68 cycles | 28.69 mV | 22.05 to 31.48 mV | 1087.5 ns (phase 3 of 4) | 29.74 mV | not run |

The worst undershoot found is 53.44 mV, from the model at tt with the step at 567.5 ns. The
worst transistor figure is still the row's own, 44.63 mV at fast_hot. Both lie well under
the 120 mV limit.

At tt and at 0.5 mA the loop passes through a long cycle of 92 clock periods, in which it
holds code 3 for some 54 cycles and then makes a burst of excursions through both edges for some 38
cycles. A step during that burst, while the register holds no unit just after an ABOVE
decision, meets the array with too little drive, and the undershoot rises to three times the
row's. The first burst after the start, which the sweep covers, holds one excursion more
than the later ones (the register then settles into the 92-cycle pattern). The worst state
recurs in every later cycle, and model runs with the step 103 and 195 cycles later gave
53.44 mV again. At
fast_hot the loop drifts between the edges every 26 to 27 cycles, and the 400 ns step already
falls near its worst. At slow_cold and slow_hot the loop settles on one code (6 units) inside
the window, so only the step's instant within the clock cycle matters, and the spread of
9 mV at slow_cold comes from that alone. At those two corners VOUT is still settling at the
400 ns step (900.2 mV at slow_cold, against 904.7 mV settled), so the settled loop gives
the larger undershoot.

The transistors do not follow the model far past the matched start. At tt, 167.5 ns after the
400 ns step, the pre-step levels still agree (903.5 mV on the transistors, 903.1 mV in the
model), yet the transistors undershoot by 35.96 mV against the model's 53.44 mV, 48.6 %
apart. At fast_hot, 60 ns after the 400 ns step, the pre-step levels are already 11 mV apart
(897.4 and 908.4 mV), so the transistors meet the step at another point of their drift. The
transistors' own worst instant was not searched, and their figures at the model's worst
instants are not worsts. The agreement row is judged at the matched phase only (section
Matched phase of the step).

At 9 of the 108 instants at fast_hot the model loop still swings 400 ns after the step, in
a cycle of about 6 clock periods between 876 and 916 mV at 2 mA. The bench would refuse
these runs, and the table keeps their figure over the 400 ns window with `turned` at 0
(crosses in the plot). Whether the transistors swing after the step at those instants was
not run.

When this record was made the undershoot row stepped at 400 ns, where the model then agreed
with the transistors to within 6.65 % at every corner; after the wake-up by the approach tap
it no longer did at fast_hot, and the row moved to the matched phase. For the datasheet:

> The undershoot row is measured with the load step at one point of the loop's drift between
> the window edges, chosen so that the loop model and the transistor simulation meet the step
> in the same state, which the model agreement row needs. Over one whole drift period, the
> loop model gives undershoots from 2.9 to 53.4 mV, the worst at tt, against 17.1 to 44.6 mV
> with the step at 400 ns on transistors. A transistor simulation with the step at the model's
> worst instant gave 36.0 mV at tt and 35.7 mV at fast_hot. Every figure lies below the
> 120 mV limit.

### Wake-up at every load

`make wake-model` runs the model from power-down with VOUT at 0 V, at every corner, at 1.1
and 1.3 V, and at 10 uA and 0.2, 0.5, 1, 2, 3 and 4 mA with a resistive load, 20 mV window
and gain 4. The wake-up needs the units' current far from 0.9 V, where the loop's fitted
conductance does not hold, so the plant saturates: a DC sweep of one power slice at each
corner and supply (`benches/unit_iv.sp`, schematic) gives G at 0.895 V and the saturation
voltage V_s from the current at 0 V (for example 663 uS and 0.469 V at fast_hot and 1.3 V).
The window takes the tt parameters at 1.1 V of the load-step runs, the approach tap at
0.840 V, and a tap lag of 40 ns, the slow part of the taps' rise after the release on the
extracted window. The run writes `doc/records/wake.csv` and `doc/records/wake.png`.

The committed record (controller of the wake-up by the approach tap, 56 runs in 35 s) puts
every load back inside 0.9 V +/- 35 mV within 753 ns of the release (slow_hot, 1.3 V,
3 mA), with a peak VOUT of at most 946 mV (fast_hot, 1.3 V, 3 mA). The peak exceeds the
aim of 935 mV there, where the loop at gain 4 rings for a few hundred ns after the entry.
Every other load and corner stays below 935 mV in the model.

