# Wake runs stop at slow_cold, and model_agreement at fast_hot

## What was seen

In sign-off run 22, the first with the wake-up by the approach tap and the ladder's PD switch
at its VREF end, the three wake runs at slow_cold (0.2 mA, 1 mA, and 4 mA at 1.1 V) stopped
with "Timestep too small" at 51.5 ns, 1.4 ns after the PD release, at reltol 1e-3. The runs
at the other three corners ended and met their rows. A design run at fast_hot, 1.1 V and
50 uA (`make wake-light-loads`, not a row) stopped the same way at 671 ns.

In the same run model_agreement gave 24.92 % at fast_hot against 15 %: the transistors'
undershoot fell from 44.63 mV (run 20) to 38.13 mV while the model stayed at 47.64 mV.

## Cause of the stop

A copy of the run-22 deck at slow_cold and 0.2 mA, run in plain ngspice with the kit's OSDI
models loaded from a start-up file in its folder, stopped at the same instant. A run of the
same deck to 51.6 ns with every node saved showed what moves there: CMPCLK rises with the
PD release while CLK is low, so both StrongARMs evaluate at once, and their tails and
internal nodes fall from 1.1 V to 0 V between 51.4 and 51.6 ns. At that instant VOUT and
every tap still sit at 0 V, so each comparator sees exactly equal inputs and its latch
resolves from a balance that only the extracted capacitances tilt. At slow_cold the latch
is slowest, and the solver's default step limit (0.2 ns, the bench's print step) lets it
step into that balance; the same deck run only to 51.6 ns, with other step choices, passed
the instant. The decision is masked by the controller (its first three cycles), so the
run's figures do not hang on it.

## Cause of the agreement miss

The undershoot of the 0.5 to 2 mA step is a sawtooth over the step's clock phase: it shrinks
as the step lands later, and jumps by about one period's drop (some 15 mV) where the first
decision after the step moves to the next clock edge. At 400 ns the fast_hot step met the
transistors 0.45 mV above the upper edge, one sample after they crossed it, while the model's
drift, 12 % slower over the 390 ns before the step (the drift is the small difference of two
units' current and the load, so a 0.6 % error in the unit current gives it), stood 1.3 mV
lower. A step at 100 ns, where both still stand within 0.2 mV, gave 0.84 % at fast_hot but
82.4 % at tt: there the first sample after the step fell 0.25 mV inside the lower edge on
the transistors and just outside it in the model (model 32.1 mV, transistors 17.6 mV). A
model sweep of the step over 10 ns from 100 ns showed the jump right at 100 ns at tt.

## Attempts and fix

| Attempt | Result |
|---|---|
| 1. The CI's slow_cold deck with reltol 1e-4, with xtrtol left out, and with a 0.5 ns step limit, each in plain ngspice (before run 22's stop was listed) | Not run to the end: the copies missed the start-up file that loads the kit's OSDI models |
| 2. The same deck with the OSDI start-up file: method trap, reltol 1e-4, a 0.05 ns step limit, gmin 1e-15, one run each | trap, reltol 1e-4 and the 0.05 ns limit ran to the end (settle 413.6 ns, peak 914 to 924 mV); gmin 1e-15 stopped at the same instant |
| 3. A step limit of 0.1 ns in the wake deck alone (`tran 0.2n tstop 0 0.1n`), `signoff sim ... wakeup --corner slow_cold` | The three slow_cold runs ended and met: wake_time 451.7 ns, wake_light 413.6 ns, wake_heavy 580.1 ns, peaks 911, 924 and 894 mV, about 2.2 min each |
| 4. The load step at 100 ns in place of 400 ns, every corner | fast_hot 0.84 %, slow_cold 3.98 %, slow_hot 3.63 %, tt 82.4 % (the jump above) |
| 6. In place of attempt 3: a 1 ns step limit over the run, and 0.1 ns held for 6 ns from the release by the 61 corners of an idle PWL source, each a breakpoint | The three slow_cold runs ended with the same figures (451.7, 413.4 and 580.5 ns) in 1.8 min side by side, against 2.3 min with attempt 3; in sign-off run 25 all twelve wake runs met, within 0.6 ns of run 24, at 28.8 core-min against 35.9 |
| 5. The step at the middle of the longest stretch without a jump of the model's sweep over one clock period from 100 ns, chosen in the bench | tt 0.97 % (step at 105 ns), fast_hot 0.69 % (108 ns), slow_cold 4.1 % (at 109 ns, by hand), slow_hot 4.18 % (105 ns), design runs |

Fixes kept: attempt 6 (attempt 3 until sign-off run 24) for the wake deck, and attempt 5 for the load-step bench, which now
picks the step instant itself (the Loop model document, section on the drift phase, and the
comment in `scripts/load_step.py`). An explicit `t_step_ns` still places the step exactly,
for the undershoot phase record.

Sign-off run 24 ran both fixes on every corner: the three slow_cold wake runs ended and met
(451.7, 413.6 and 580.1 ns), and model_agreement gave 0.69 to 4.26 % with the step at 105 to
108 ns.
