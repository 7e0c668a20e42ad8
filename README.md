# picoregulator

picoregulator is a clocked digital LDO macro on IHP SG13G2 for the duty-cycled baseband
domain of a low-power radio. It regulates VOUT to 0.9 V from a 1.1 to 1.3 V rail, for loads
up to 4 mA on the domain's 1 nF decoupling capacitor, and wakes from power-down within 1 us,
from -20 to 85 C. Its controller works in a dead zone. Two StrongARM comparators behind
preamps compare VOUT with the two edges of a window taken from a resistor ladder on the
1.0 V reference. While VOUT is outside the window, a thermometer register switches PMOS
units of a 64-unit array on or off, GAIN+1 units per 100 MHz cycle. While VOUT is inside,
the register's clock is gated and the code holds.

## Block diagram

```
VREF ──┬─ ladder (200 rppd units, PD switch) ── taps 0.880 0.890 0.895 | 0.905 0.910 0.920
       │    tap_mux lo (WIN) ─ VLO ─► preamp ─► strongarm ─► BELOW ─┐
       │    tap_mux hi (WIN) ─ VHI ─► preamp ─► strongarm ─► ABOVE ─┤
       └─ bias (rppd into a diode NMOS, off in PD) ─► preamp tails    │
VOUT ─────────────────────────────────► other input of both preamps  │
CLK ─┬─ NOR(CLK, PD) = CMPCLK: comparators evaluate while CLK is low   ▼
     └─ CLK and not PD = CORECLK ─► controller: clock gate, thermometer register,
                                    gain 1 to 4, boost, wake preset, TM ─► CODE[63:0]
CODE[63:0] ─► 64 × power_slice (NAND of CODE and PDB ─► sg13_lv PMOS unit, VDD to VOUT)
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.1 to 1.3 V rail and ground |
| VREF | input | 1.0 V reference, about 12.6 uA at tt |
| VOUT | output | Regulated 0.9 V |
| CLK | input | 100 MHz clock |
| PD | input | High: power-down. Units off, ladder and bias open, comparators in precharge, clock stopped |
| WIN1, WIN0 | input | Window: 0 is 10 mV, 1 is 20 mV, 2 and 3 are 40 mV |
| GAIN1, GAIN0 | input | GAIN + 1 units per cycle |
| TM | input | Test mode: loop open, CODE loaded from TCODE every cycle |
| TCODE6 to TCODE0 | input | Units on in test mode, 64 and above saturate |
| BELOW, ABOVE | output | Comparator decisions in test mode, low otherwise |

While a decision stands, 8 boost units follow it half a cycle ahead of the register. When
VOUT re-enters the window, the register takes back all of the excursion but one unit, so
each excursion leaves a net step of one unit. Both damp the loop, which the register and
the 1 nF would otherwise make a double integrator (failure notes Lasting oscillation at
gain 4 and Take-back that defeats the dead zone). The register is clocked in eight groups
of eight units, each behind its own clock gate, and only where the thermometer boundary can
move. In power-down a PMOS header takes the controller off VDD.

## Results

Every figure below comes from the schematic: xschem leaves with estimated wire loads under
the hand-written SPICE levels, with the d_cosim controller in the loop benches and the
synthesized controller on transistors in the quiescent and power-down benches. They come from
sign-off run 3 of the project (the document Sign-off runs lists them), made by `.ci/run` in a
clean clone with an empty HOME on the design machine, which ended `SIGNOFF OPEN`. The two
load-step rows come from run 7, which also ended `SIGNOFF OPEN`. Worst
means the worst of every condition and corner that the row runs. The status is the one that
the sign-off table gave. The window is not drawn yet, so no figure comes from an extracted
layout.

| Row | Condition | Worst | Limit | Status |
|---|---|---|---|---|
| vout_band | 0.2, 1 and 4 mA, 20 mV window, gain 4, four corners | 16.0 mV (fast_hot, 0.2 mA) | 35 mV | met |
| ripple | 4 mA, 20 mV window, 1.1 V, gain 1, four corners | 0.0083 mV p-p (fast_hot) | 8 mV | met |
| vout_band_6ma | 6 mA, 1.2 V, four corners (stretch) | 13.9 mV (tt) | 35 mV | met |
| regulates_typical | 1 mA, every window, gains 1 and 4, tt | 24.7 mV (40 mV window, gain 4) | 35 mV | met |
| regulates | 1 mA, 20 mV window, gain 4, four corners | 16.0 mV (tt) | 35 mV | met |
| window_edge | 20 mV window, 16 mismatch samples, four corners | 8.21 mV (fast_hot) | 8 mV | missed, pending |
| undershoot | 0.5 to 2 mA in 1 ns, gain 4, four corners | 47.4 mV (slow_hot, run 7) | 120 mV | met |
| step_band (own row) | 1 to 4 mA in 1 ns, gain 4, 20 mV window, last 1 us of 2 us after the step, four corners | 14.0 mV (fast_hot, run 7) | 35 mV | met |
| wake_time | 1 mA, gain 4, four corners | 256 ns (slow_hot) | 1000 ns | met |
| quiescent | 1 mA, tt | 184.8 uA | 120 uA | missed, pending |
| power_down | fast_hot, clock running | 7.67 uA | 5 uA | missed, pending |
| model_agreement | | not built | 15 % | pending |
| logic and flow rows | | not built | | pending |

The row step_band is the project's own, beside the rows of the specification. The load-step
bench first loaded VOUT with an ideal current sink, which pulled VOUT to -6 to -10 V at the
operating point (failure note Load-step bench started from a negative VOUT). Its sink now
folds back smoothly around 0.1 V, and the load-step figures in the table come from sign-off
run 7, made with that sink. There step_band gave 13.6, 14.0, 6.2 and 7.7 mV at tt, fast_hot,
slow_cold and slow_hot.

The misses and every part not built yet are listed with their reasons in
`signoff/pending`, which `make test` prints. The notes in `doc/failures/` give the cause of
each miss. The ripple row met once the regulation bench declared its figure as printed in
mV (failure note Ripple figure taken for a unit slip): at 4 mA and 1.1 V the loop settles on one code and
VOUT moves only by the comparators' kick on 1 nF.

In sign-off run 3, with eight single-thread ngspice runs at a time on 8 cores, one
regulation run on the schematic took 152 to 254 s of wall time for most conditions (2 us,
or 3 us at 0.2 mA), 440 and 449 s at slow_hot and 4 mA, and 736 to 1150 s at 1 mA at tt
and slow_cold, where the simulator takes steps of about 50 ps. The wake-up runs (3 us) took
up to 1424 s. The decks keep ngspice's truncation-error factor at 7 (`xtrtol=7`), which ngspice
otherwise cuts to 1 in a circuit with XSPICE devices; in a plain ngspice run of 1.2 us at
tt, 1 mA, this halved the wall time (14.4 to 7.4 min) with VOUT within 0.032 mV of the run
before (failure note Small time steps while the loop holds a code).

The whole CI run, in sign-off run 3, took 51.6 min of wall time and 272 min of CPU
on 8 cores, over the aim of 45 min. The quiescent bench (a 2 us loop run, then a replay of
110 ns of the controller on transistors, 29 min together) and the wake-up runs at tt and
slow_cold set that time. The first two sign-off runs, before `xtrtol=7`, took 75 and 74 min
and ended `SIGNOFF FAIL` on the ripple figure. Sign-off run 4, a fresh clone of the same circuits with only the shared folder
beside it, gave the same figures in 60.6 min. Sign-off run 7, with the step_band row and the mended load-step
sink, took 65.9 min.

## Using it

You need the tools of the design machine: ngspice 45 with the ivlng co-simulation library,
Icarus Verilog, Yosys with read_slang, xschem, Magic, KLayout with its Python module,
Netgen, GNU make, Python 3 with NumPy, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`,
the machine's sign-off command, which the project needs and does not contain. Only a last
line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every miss is
on the pending list, which CI prints.

```
make sim     # regulation bench at the typical corner, printing its figures
make layout  # draw the window block (build/layout/window.gds)
make rules   # LU.b and wide-line spacing of the drawn window
make test    # build, project tests, rule script, signoff run on every configuration in signoff/
```

`.ci/run` installs what the build needs and calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf schematics and symbols: ladder, tap_mux, bias, preamp, strongarm, power_slice |
| `cells/` | Hand-written levels (window, picoregulator) and the generated power array |
| `rtl/` | Controller in SystemVerilog, and its co-simulation top |
| `cosim/` | d_cosim view of the controller |
| `benches/` | ngspice decks of the benches |
| `scripts/` | Array generator, gate-netlist writer, synthesis script, quiescent bench |
| `layout/` | Magic script of the window block, its EXTBlock pass, its rule script and its picture |
| `signoff/` | Sign-off configurations (the macro, the drawn window block), the locked limits and the pending list |
| `crossings/` | Configuration and script of the crossing runs, outside CI |
| `tests/` | Tests of the project's own measurements |
| `doc/` | Design review, block notes and notes on design failures |
