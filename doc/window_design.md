# Window comparator

## Design

The window block compares VOUT with the two edges of the regulation window. A ladder of 200
identical rppd units (2 um by 3.6 um, about 500 Ohm each) runs from a PMOS switch at VREF to
VSS, so each unit drops 5 mV and the taps sit at 0.880, 0.890, 0.895, 0.905, 0.910 and
0.920 V of a 1.0 V reference. Two tap_mux cells pick the lower and upper edge from WIN1 and
WIN0 through transmission gates, whose PMOS carries the tap at 0.9 V where the NMOS is weak.
A 1 pF cap_cmim holds each selected tap against coupling. A seventh tap at 0.840 V is the
approach level of the wake-up, which the upper comparator watches while APPR is high
(section Approach tap).

Each edge has a preamp and a StrongARM. The preamp is an NMOS pair of 16 um by 2 um per
device with 100 kOhm rppd loads and a tail mirrored from the bias block (7.2 uA at tt), so
it has a gain of about 5 to 6.5 over the corners. Its static inputs keep the StrongARM's kickback off the tap. The StrongARM
evaluates while CMPCLK is high. Its outputs ON and OP each drive one inverter of the same
size, and the inverters set a NOR latch that holds the decision through precharge, so BELOW
and ABOVE change just after CMPCLK rises and hold until the next decision.

The inverters are there because of hysteresis. A latch gate on ON or OP loads that node
with a capacitance that depends on the latch's state, so the node that held the previous
decision was the slower one in the next evaluation. With the NAND latch on ON and OP, this
moved every edge by 3.7 mV towards the previous decision at fast_hot. An inverter's input
sees the same bias in either state. Its PMOS is weak (1 um by 0.5 um) and its NMOS strong
(2 um by 0.13 um), so its threshold stays below the common-mode dip of ON and OP before the
latch regenerates, and the NOR latch never sees both inputs high.

The bias block sets about 2 uA through five 50 kOhm rppd segments from VREF into a diode
NMOS, mirrored 2.5 times into each preamp tail. In power-down the ladder and bias paths are
opened and the tails are pulled off. The ladder's switch sits at its VREF end, so in
power-down every tap rests at 0 V through the ladder, and after the release the taps rise
from below (section Power-down release).

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| VREF | input | Ladder and bias reference |
| VOUT | input | Regulated output, the other input of both preamps |
| CMPCLK | input | High: evaluate |
| PD | input | High: ladder, bias and tails off |
| WIN1, WIN0 | input | Window select |
| APPR | input | High: the upper comparator compares VOUT with the 0.840 V tap, whatever WIN1 and WIN0 select |
| BELOW | output | High while VOUT is below the lower edge |
| ABOVE | output | High while VOUT is above the upper edge |

## Devices

| Cell | Device | Type | W | L | ng | Drain, gate, source |
|---|---|---|---|---|---|---|
| ladder | MSW | lv_pmos | 80 um | 0.13 um | 16 | TOP, PD, VREF |
| tap_mux | MTN10 to MTNAP | lv_nmos | 0.5 um | 0.13 um | 1 | VTAP, select, tap |
| tap_mux | MTP10 to MTPAP | lv_pmos | 0.5 um | 0.13 um | 1 | VTAP, select inverted, tap |
| tap_mux | select logic | lv_nmos, lv_pmos | 0.5 and 1 um | 0.13 um | 1 | three inverters on WIN1, WIN0 and APPR, two NAND3 and a NAND2, each followed by an inverter |
| preamp | MT | lv_nmos | 5 um | 2 um | 5 | TAIL, NBIAS, VSS |
| preamp | M1 | lv_nmos | 16 um | 2 um | 2 | OUTN, INP, TAIL |
| preamp | M2 | lv_nmos | 16 um | 2 um | 2 | OUTP, INN, TAIL |
| preamp | RL1A, RL1B | rppd | 0.5 um | 97 um | | VDD to rl1, rl1 to OUTN |
| preamp | RL2A, RL2B | rppd | 0.5 um | 97 um | | VDD to rl2, rl2 to OUTP |
| strongarm | MT | lv_nmos | 2 um | 0.13 um | 1 | TAIL, CLK, VSS |
| strongarm | M1 | lv_nmos | 3 um | 0.5 um | 1 | X1, INP, TAIL |
| strongarm | M2 | lv_nmos | 3 um | 0.5 um | 1 | X2, INN, TAIL |
| strongarm | M3 | lv_nmos | 6 um | 0.13 um | 1 | ON, OP, X1 |
| strongarm | M4 | lv_nmos | 6 um | 0.13 um | 1 | OP, ON, X2 |
| strongarm | M5 | lv_pmos | 2 um | 0.13 um | 1 | ON, OP, VDD |
| strongarm | M6 | lv_pmos | 2 um | 0.13 um | 1 | OP, ON, VDD |
| strongarm | M7, M8 | lv_pmos | 0.5 um | 0.13 um | 1 | ON and OP, CLK, VDD |
| strongarm | M9, M10 | lv_pmos | 0.5 um | 0.13 um | 1 | X1 and X2, CLK, VDD |
| strongarm | MPIS | lv_pmos | 1 um | 0.5 um | 1 | S, ON, VDD |
| strongarm | MNIS | lv_nmos | 2 um | 0.13 um | 1 | S, ON, VSS |
| strongarm | MPIR | lv_pmos | 1 um | 0.5 um | 1 | R, OP, VDD |
| strongarm | MNIR | lv_nmos | 2 um | 0.13 um | 1 | R, OP, VSS |
| strongarm | MPAS | lv_pmos | 1 um | 0.13 um | 1 | midS, S, VDD |
| strongarm | MPBS | lv_pmos | 1 um | 0.13 um | 1 | QB, QI, midS |
| strongarm | MNAS | lv_nmos | 0.5 um | 0.13 um | 1 | QB, S, VSS |
| strongarm | MNBS | lv_nmos | 0.5 um | 0.13 um | 1 | QB, QI, VSS |
| strongarm | MPAR | lv_pmos | 1 um | 0.13 um | 1 | midR, R, VDD |
| strongarm | MPBR | lv_pmos | 1 um | 0.13 um | 1 | QI, QB, midR |
| strongarm | MNAR | lv_nmos | 0.5 um | 0.13 um | 1 | QI, R, VSS |
| strongarm | MNBR | lv_nmos | 0.5 um | 0.13 um | 1 | QI, QB, VSS |
| strongarm | MPO | lv_pmos | 2 um | 0.13 um | 1 | Q, QB, VDD |
| strongarm | MNO | lv_nmos | 1 um | 0.13 um | 1 | Q, QB, VSS |

Every bulk is on VSS (NMOS) or VDD (PMOS), and every rppd body on VSS.

## Measured at the typical corner

The window bench ramped VOUT up through both edges and back down at 0.5 mV per cycle from a
1 Ohm source with 1 nF, and took VOUT at the comparator edge that flipped each decision
(the section The bench's ramp gives its present form). The figures below come from the schematic with its estimated wire loads, by
`signoff sim signoff/picoregulator.toml window --corner tt --samples 0`.

| Figure | Value |
|---|---|
| Lower edge against 0.890 V, rising and falling | +0.21 mV, -0.71 mV |
| Upper edge against 0.910 V, rising and falling | +0.21 mV, -0.21 mV |
| Hysteresis | 0.92 mV |
| Decision after the CMPCLK edge | 1.10 ns |
| VREF current | 12.6 uA |
| VDD current | 25.3 uA |

The ramp moves 0.5 mV between samples, so a crossing is found to that step and about
0.5 to 1 mV of hysteresis is the bench's own. The block's own row
(`signoff sim signoff/window.toml window --corner tt --schematic`, LVS netlist without the
wire loads) gave an edge error of 0.71 mV and a decision time of 0.83 ns.

The VDD current was 19.5 uA with the earlier StrongARM and NAND latch. The preamp tails did
not change (7.18 uA per preamp at tt in an operating point of bias and preamp, against
7.15 uA before). The 5.8 uA more is the clocked charge of the larger StrongARM devices and
of the inverters.

## Mismatch

The edge spread of the earlier comparator (preamp pair 12 um by 1.5 um, StrongARM pair
1.5 um by 0.5 um, cross-coupled devices 1 um by 0.13 um, NAND latch on ON and OP) was split
by runs with mismatch on one part only. Each run is `signoff sim signoff/picoregulator.toml
window --corner fast_hot --samples 8` on a copy of the schematic netlist in which every
other device carries `mm_ok=0`. The sigma is that of one crossing over the samples, and the
bench finds a crossing to the ramp's 0.5 mV step.

| Part with mismatch | Edge sigma at fast_hot |
|---|---|
| Preamp pair M1, M2 | 1.15 to 1.35 mV |
| Preamp loads | 0.26 mV or less, below the ramp step |
| StrongARM, all devices | 2.6 to 2.8 mV |
| Everything (16 samples) | 2.9 to 3.2 mV |

The preamp pair matches its Pelgrom figure of 1.3 mV (3.9 mV um over 18 um², two devices).
Within the StrongARM, a 20 mV offset in series with one gate moved the lower edge of the
nominal block by 4.0 mV for M1, 2.25 mV for M3 and 1.25 mV for M5 (nominal runs of the same
deck at fast_hot). With the Pelgrom sigma of each pair that gives 1.3 mV from M1 and M2,
1.7 mV from the NMOS cross-coupled pair and 0.5 mV from the PMOS one. The preamp gain cannot
rise much, because at slow_hot and 1.1 V the pair already has only 0.17 V of drain-source
voltage, so the StrongARM devices were enlarged instead.

Without mismatch at fast_hot the earlier comparator set each edge 3.2 mV late on the rising
ramp and 4.2 mV late on the falling one (7.4 mV of hysteresis). The preamp outputs at the
sampling instant followed VOUT on both ramps to within 1 mV, which is 0.2 mV at the input,
so the kick does not last to the next sample. The inverters in front of the latch alone
brought the hysteresis down to 0.92 mV, which is what the ramp step leaves.

The comparator was then reworked as the section Design gives it. These figures come from
`signoff sim signoff/picoregulator.toml window --corner CORNER --samples 16 -j 3`, one
corner after the other, on the schematic with its estimated wire loads. The hysteresis is
the largest of the 16 samples.

| Corner | Worst edge error | Sample, edge | Edge sigma | Hysteresis | Decision | VDD current |
|---|---|---|---|---|---|---|
| tt | 3.71 mV | 12, lower, falling | 1.6 to 1.7 mV | 0.92 mV | 1.13 ns | 24.6 to 25.7 uA |
| slow_cold | 3.71 mV | 12, lower, falling | 1.4 to 1.5 mV | 0.93 mV | 1.68 ns | 19.9 to 21.0 uA |
| slow_hot | 5.71 mV | 12, lower, falling | 2.4 to 2.8 mV | 1.42 mV | 1.69 ns | 21.5 to 22.4 uA |
| fast_hot | 4.71 mV | 2, lower, rising | 2.1 to 2.4 mV | 0.92 mV | 0.79 ns | 30.4 to 31.5 uA |

Every corner is within 6 mV, which leaves 2.3 mV of the 8 mV limit for the extracted
layout. slow_hot has the least margin, because the preamp gain is lowest there (4.9 against
5.5 to 6.6 at the other corners, operating point of bias and preamp). The spread is still
larger than the Pelgrom figures of the new sizes give (about 1.8 mV at fast_hot), and it has
not been split again.

In the nominal runs at fast_hot, slow_hot and slow_cold, the node of ON and OP that loses
the decision dipped to 0.52 V at the lowest, and the lower of S and R never rose above
0.05 V, so the NOR latch was never set and reset at once.

## The bench's ramp

The window bench now ramps VOUT at 1 mV per cycle, which halves its runs (940 ns in place of
1740 ns), and takes each crossing as VOUT half a clock period before the comparator edge that
flipped the decision. On the ramp that is the midpoint of the sample that flipped and the one
before it, which did not, so a crossing is found to within 0.5 mV either way, as the earlier
ramp found it to within its 0.5 mV step on one side. A faster ramp also lets VOUT run further
past an edge within the comparator's lag, which moves a rising crossing up and a falling one
down, by the ramp's rate times that lag.

`signoff sim signoff/picoregulator.toml window --corner slow_hot --samples 16 -j 4` (extracted
window, design run, 2.3 min of wall time for the 16 runs) against the same samples of sign-off
run 27: rising crossings moved by -0.28 to +0.72 mV and falling ones by -0.72 to +0.29 mV,
the hysteresis by -0.57 to +0.43 mV (0.87 to 1.87 mV against at most 1.43 mV in run 27). The
worst edge error was 4.93 mV at sample 9 against 5.216 mV in run 27.

The decision time is read at the flipping sample, whose overdrive is now up to 1 mV in place
of 0.5 mV, so it reads shorter: over the 64 runs of sign-off run 28 it was at most 2.395 ns
against 2.851 ns in run 26. The bench's check that fails a run whose decision comes more
than 5 ns after the clock edge (design review R20) therefore sees the smallest overdrives
less often than it did; a decision near that limit at a small overdrive, like the 5.07 ns
of the failure note Late StrongARM decision at slow_cold, would now be found only where a
sample happens to land within a fraction of a millivolt of the edge.

## Drawn and extracted

The block is drawn as the document Window block layout describes, and every loop bench and
the window_edge row run on its extracted netlist (Magic, capacitance only). The figures of
the sections above come from the schematic with the StrongARM tail, inverters, NOR latch and
output stage at half their present width. On the first extraction of the reworked
comparator, 6 of the 16 samples at slow_hot gave no figure, because a decision flipped up
to 5.25 ns after the CMPCLK edge, later than the half cycle that the register allows. Each
slow decision was one where Q falls. R rose through the weak inverter PMOS, QI fell, QB rose
through two series PMOS and Q fell through the output NMOS, and precharge began before QB
had risen. The clocked tail, the inverters, the latch PMOS and the output stage were then
doubled in width, which gave the sizes in the table.

| Run | Netlist | Figure |
|---|---|---|
| `signoff sim signoff/picoregulator.toml window --corner tt --samples 0` | extracted | edges -0.27 and -1.23 mV (lower), -0.27 and -1.73 mV (upper), hysteresis 1.46 mV, decision 2.63 ns, VDD current 42.0 uA |
| `signoff sim signoff/picoregulator.toml window --corner slow_hot -j 4` (16 samples) | extracted | worst edge error 6.24 mV (sample 10), hysteresis 0.98 to 1.48 mV, every decision within 4.32 ns of the CMPCLK edge |

Both runs come from the comparator as it was before the change that the next paragraphs
describe.

At slow_cold one decision of the reworked comparator still came 5.07 ns after the CMPCLK
edge (sample 4 in sign-off run 8). ON and OP then hung near 0.52 V, where both
cross-coupled pairs sit close to threshold, with 27.5 fF of wiring each (failure note Late
StrongARM decision at slow_cold). The cross-coupled NMOS are now 6 um and the PMOS 2 um, the
StrongARM spines stand within their own nets' spans, and the CMPCLK, BELOW and ABOVE buses
end at the comparators. The window bench also drives CMPCLK from the macro's own
`sg13g2_nor2_2`. With these, `signoff sim signoff/picoregulator.toml window --corner C -j 3`
on the extracted window gave, over the 16 samples of each corner (ramp margin 11 mV and
200 ns settling, before the bench's present 10 mV and 100 ns):

| Corner | Worst edge error | Hysteresis | Decision | VDD current |
|---|---|---|---|---|
| tt | 4.71 mV (sample 4) | 1.42 mV | 1.40 to 1.73 ns | 38.4 to 39.5 uA |
| slow_cold | 4.72 mV (sample 4) | 1.43 to 1.93 mV | 2.24 to 2.79 ns | 32.1 to 33.2 uA |
| slow_hot | 5.22 mV (sample 4) | 0.93 to 1.43 mV | 2.35 to 2.77 ns | 34.1 to 35.0 uA |
| fast_hot | 4.21 mV (sample 4) | 0.92 to 1.42 mV | 1.08 to 1.27 ns | 46.4 to 47.5 uA |

With the present bench, `signoff sim signoff/picoregulator.toml window --corner tt --samples 0`
gave edges of +0.21 and -1.21 mV (lower) and -0.79 and -1.71 mV (upper), hysteresis 1.42 mV,
a decision 1.49 ns after the clock edge and 39.0 uA from VDD, against 2.63 ns and 42.0 uA
before.

The VDD current of the block rose from 25.3 uA on the schematic to 42.0 uA, because the
StrongARM nets carry their wiring and the clocked devices are wider. The wiring of the
StrongARM decides the edges as much as its devices do. The failure note Window edges moved
outward by the drawn StrongARM wiring gives the case and the rules that the layout keeps.

At fast transistors and passives, 85 C and 1.1 V, a crossing of the specification's ranges,
the preamp pairs run in triode and pass the StrongARM's kick to the taps. The schematic then
puts every edge 6 to 9 mV high (crossing run at commit 19f1a4e, nominal devices), and the extracted block only 1.71 mV (`signoff sim
signoff/window.toml window --corner fast_hot_low`). Taps of 2 and 4 pF kept the schematic
within 4.21 and 1.71 mV but moved the loop's figures, so the taps stay at 1 pF (failure note
Window edges high at fast, hot and low supply).

## Approach tap

During the wake-up the upper comparator is idle, because VOUT is below the window. While
APPR is high, its tap multiplexer passes the 0.840 V tap (T840, 168 of the 200 units above
VSS) to VHI, so ABOVE tells whether VOUT has reached a level 50 mV under the lower edge.
Each multiplexer gates its three window selections with APPR low (two NAND3 and a NAND2)
and adds a fourth transmission gate on APPR. The lower multiplexer is the same cell with
its APPR tied to VSS and its approach input on T840, so the two edges keep the same
devices and loads. With APPR low the block selects exactly as before. APPR is a static
logic level, so the select logic uses minimum devices, and two selections may overlap for
a few gate delays when APPR switches.

| Figure | tt | slow_cold |
|---|---|---|
| Approach crossing, VOUT rising, APPR high | 839.21 mV | 839.22 mV |
| Against 0.840 × VREF | -0.79 mV | -0.78 mV |
| Decision after the CMPCLK edge | 1.16 ns | 1.95 ns |
| VHI within 1 mV of T910 after APPR falls | 105 ns | 125 ns |

These come from the extracted block, by `signoff sim signoff/window.toml window_approach
--corner C -j 1`. The bench releases PD with APPR high and VOUT at 834 mV, waits 500 ns,
ramps VOUT up through the approach tap at 0.5 mV per cycle, and then drops APPR with VOUT
at 846 mV, where ABOVE must clear. The crossing is taken as the window bench takes an edge,
so it carries the ramp's 0.5 mV step. It lies within 0.2 mV of T840 as read at the
comparator's sampling instants (839.19 mV at tt, 839.04 mV at slow_cold), so the approach
path adds no offset of its own. No window row reads this bench, so the sign-off runs do
not pay for it.

## Power-down release

The ladder's switch is an 80 um PMOS (16 fingers of 5 um) between VREF and the top of the
ladder, with its gate on PD and its NWell on VDD. In power-down it is off with its gate
0.1 to 0.3 V above its source, the ladder draws nothing, and every tap sits at 0 V through
the ladder to VSS. The earlier switch at the VSS end let every tap float up to VREF, so
after the release the taps came down from above and the first ABOVE came late.

At the top of the ladder the switch's resistance divides every tap, so its width is set
by the edge it moves. The figures below are the drop of each tap at an operating point of
the block's schematic netlist (`build/spice/window.spice`, PD low, VREF through 100 Ohm),
against the same netlist with the switch replaced by 1 mOhm, at each corner of
`signoff/window.toml`.

| Corner | T840 | T890 | T910 |
|---|---|---|---|
| tt | 0.29 mV | 0.31 mV | 0.31 mV |
| slow_cold | 0.30 mV | 0.32 mV | 0.32 mV |
| slow_hot | 0.32 mV | 0.34 mV | 0.35 mV |
| fast_hot | 0.27 mV | 0.29 mV | 0.29 mV |
| fast_hot_low | 0.25 mV | 0.27 mV | 0.27 mV |

After the release the taps rise from 0 V. The time below is from PD crossing half the
supply at the block's pin to the first comparator clock edge from which the level, read
50 ps before that edge, stays within 1 mV of its settled level. The comparators kick the
taps by about 1 mV at each clock edge, so a level is read where it is sampled, and the
times fall on the 10 ns clock grid. With APPR high, VHI carries T840 and VLO carries T890,
and T910 has no hold capacitor on it.

| Node | tt | slow_cold |
|---|---|---|
| T840 | 255 ns | 345 ns |
| T890 | 245 ns | 335 ns |
| T910 | 235 ns | 325 ns |
| VLO (T890 through the lower multiplexer) | 255 ns | 345 ns |
| VHI (T840 through the upper multiplexer) | 265 ns | 355 ns |

These come from the same runs as the approach crossing (extracted, `signoff sim
signoff/window.toml window_approach --corner C -j 1`). The settling has one slow mode of
about 40 ns at tt, in which the error fell by 3.3 to 3.6 times every 50 ns from 100 to
250 ns after the release (waveforms of the same bench at tt). Both 1 pF hold capacitors,
the preamp inputs and some 1.2 pF of tap buses charge through the upper part of the
ladder. A tap that has not settled is low, so an early VHI sets ABOVE early and an early
VLO clears BELOW early. The controller must mask the decisions for these times, which are
far longer than the 20 ns that the picoregulator architecture assumes (section Wake-up at
every load).

With the switch's gate on PD, the ripple that the comparator clock's NOR gate puts on PD
reaches VREF through the switch's gate capacitance. The taps hardly see it, because the
comparators' kick dominates there. From 200 to 300 ns of the window bench at tt (extracted,
`signoff sim signoff/window.toml window --corner tt`, before the change at commit aa12faf),
peak to peak:

| Node | Before the change | With the approach tap |
|---|---|---|
| PD | 32.6 mV | 23.0 mV |
| VREF pin | 0.35 mV | 2.28 mV |
| T890 | 1.38 mV | 1.23 mV |
| VLO | 2.41 mV | 2.34 mV |
| T910 | 1.26 mV | 1.23 mV |
| VHI | 2.68 mV | 2.61 mV |

## Edges with the approach tap

Extracted block, APPR low, `signoff sim signoff/window.toml window --corner C -j 1`, one
corner at a time:

| Corner | Lower rising | Lower falling | Upper rising | Upper falling | Worst | Decision | VDD current |
|---|---|---|---|---|---|---|---|
| tt | -0.29 mV | -1.71 mV | -0.79 mV | -2.21 mV | 2.21 mV | 1.47 ns | 39.0 uA |
| slow_cold | -0.28 mV | -1.72 mV | -0.78 mV | -2.22 mV | 2.22 mV | 2.40 ns | 32.7 uA |
| slow_hot | -0.28 mV | -1.72 mV | -0.78 mV | -2.22 mV | 2.22 mV | 2.44 ns | 34.6 uA |
| fast_hot | -0.29 mV | -1.71 mV | -0.79 mV | -2.21 mV | 2.21 mV | 1.14 ns | 47.0 uA |
| fast_hot_low | +1.21 mV | +0.29 mV | +0.71 mV | -0.21 mV | 1.21 mV | 1.60 ns | 43.0 uA |

The same run at tt before the change gave +0.21, -1.21, -0.79 and -1.71 mV. The switch
lowers the taps by 0.3 mV, which moves two of the four crossings by one 0.5 mV step of the
ramp. The schematic (`signoff sim signoff/window.toml window --corner tt --schematic`)
gives an edge error of 0.71 mV, as before. The whole `signoff run signoff/window.toml -j 2`
on the block with the approach tap gave the same edges at every corner (worst 2.22 mV at
slow_hot), passed DRC, LVS, extraction and its four planted faults, and ended
`SIGNOFF PASS` in 16.2 min.

## Noise

The window edges also move with the comparators' own noise. This is an estimate from
ngspice's `.noise` on the small-signal operating point of the schematic window
(`build/spice/window.spice`, with its estimated wire loads), made by `make comparator-noise`
at commit 08ac9a0 (six runs, about 3 s in all). The bench `benches/comparator_noise.sp`
holds CMPCLK low, so each StrongARM is in precharge and loads its preamp as it does while the
preamp tracks VOUT, selects the 20 mV window and sets VOUT on the edge of the path under
test, so that its preamp is balanced. VOUT, VREF and VDD come from ideal sources, so every
noise source is inside the block. The output is the preamp's differential output, and the
input-referred figure is its RMS noise divided by the gain from VOUT at 1 kHz.

The noise is integrated from 1 kHz to 10 GHz. The preamp's output pole (85 to 109 MHz) sets
the bandwidth, and the band runs two decades past it. The StrongARM samples that output at
100 MHz, so all of the preamp's output noise folds into each decision and no part of the band
above the pole can be left out. Below 100 kHz there is almost nothing: the part from 100 kHz
up is within 0.1 % of the whole at every corner, so the lower limit does not matter.

| Corner | Path | Gain | Bandwidth | Input noise, RMS | 3 sigma | Preamp pair | rppd resistors |
|---|---|---|---|---|---|---|---|
| tt | lower | 6.09 | 90.7 MHz | 0.285 mV | 0.85 mV | 83 % | 12 % |
| tt | upper | 6.08 | 91.2 MHz | 0.285 mV | 0.86 mV | 83 % | 12 % |
| fast_hot | lower | 5.08 | 105 MHz | 0.341 mV | 1.02 mV | 84 % | 12 % |
| fast_hot | upper | 4.60 | 109 MHz | 0.347 mV | 1.04 mV | 84 % | 12 % |
| slow_hot | lower | 5.15 | 84.9 MHz | 0.355 mV | 1.07 mV | 84 % | 12 % |
| slow_hot | upper | 5.14 | 85.5 MHz | 0.355 mV | 1.07 mV | 84 % | 12 % |

The last two columns are shares of the output noise power. The preamp loads carry about 10 %
and the ladder with its tap_mux about 5 %. The bias, the preamp tails and the StrongARM in
precharge each carry less than 0.5 %. The table is `doc/records/comparator_noise.csv`.

The worst edge spread from noise, 1.07 mV at three sigma at slow_hot, is a fifth of the
worst mismatch error of the window_edge row (5.72 mV at slow_hot, sample 4, extracted window,
sign-off run 20), and a noise sigma of 0.36 mV is small beside the edge sigma of 2.4 to
2.8 mV that mismatch gives at slow_hot (section Mismatch).

The rppd resistors are compiled models, and their noise was checked twice. One preamp load
segment alone (0.5 by 97 um, 49.4 kOhm at tt) gives 28.62 nV/sqrt(Hz) in `.noise`, which is
sqrt(4kTR) at 27 C (a test in `tests/test_comparator_noise.py`), and the same deck with KLU
gives no noise output at all, so the bench runs with the default solver. In the block, every
run fails unless the ladder, bias and load resistors appear among the noise sources with
noise above zero, and their share is printed (12 % above).

ngspice has no periodic noise analysis, so this estimate holds the preamp at a fixed
operating point. The StrongARM's own noise while it samples and regenerates, and the kT/C
noise of its integration nodes, are not analysed. The supply, the reference and the power
array's noise on VOUT are left out as well.
