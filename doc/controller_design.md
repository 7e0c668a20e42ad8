# Controller

## Design

The controller is `rtl/controller.sv`, synthesized by Yosys on sg13g2_stdcell. It holds a
64-bit thermometer register in eight groups of eight units, each behind its own kit clock
gate (sg13g2_lgcp_1). A ninth gate gives the step clock REGCLK, which clocks the two flops
that remember the last step and leaves the controller as an output for the benches to count.
REGCLK opens for TM, for the wake load, for one decision alone, or for a take-back, so
nothing is clocked while VOUT stays inside the window.

| Event | Register action |
|---|---|
| BELOW alone | Shift in GAIN+1 ones from the bottom |
| ABOVE alone | Shift out GAIN+1 units from the top |
| Both or neither | Hold |
| Re-entry into the window | Take back GAIN units of the last step, once, so the step leaves one unit |
| TM | Load the thermometer code of TCODE, 64 and above saturate |
| PD (CLEAR at the top) | Clear asynchronously |

### Damping: every excursion leaves one unit

The take-back removes all of the last step but one unit. Each excursion out of the window
therefore moves the register by one unit net, and the loop walks one unit per excursion to
the code whose level lies inside the window and rests there, or, where no code's level lies
inside (at 1 mA a unit moves VOUT by about 36 mV against the 20 mV window), alternates
between the two codes around the load while VOUT drifts between the edges at the RC rate.
The earlier take-back undid the whole step, so the register came back to the code it had
left and VOUT was kicked back from the lower edge every 55 ns (failure note Quiescent current
over the limit at 1 mA). A step is taken back only when it was whole: a step that saturated
at code 0 or 64 leaves nothing to take back (otherwise a take-back of 3 after a down step
from code 1 would end at code 3). At gain 1 the step is one unit and nothing is taken back.

### Clocking in groups

A step of at most four units changes a group only where the thermometer boundary lies within
four units of it. The gate of group g opens on TM and on the wake load, and on a register
step only where the boundary can move:

| Direction | Group g opens when |
|---|---|
| Up (BELOW, or take-back of a down step) | unit 8g+7 is off and unit 8g-4 is on (group 0: unit 7 off) |
| Down (ABOVE, or take-back of an up step) | unit 8g is on and unit 8g+11 is off (group 7: unit 56 on) |

At most two groups, 16 flops, are clocked on a step, against 64 before. An Icarus run of
3000 random decisions at each gain compared the grouped register, as RTL and as the Yosys
gate netlist, with a plain model of the register and found no difference.

CODE is the register plus 8 boost units while BELOW alone is asserted, and the register less
8 units while ABOVE alone is asserted. The boost follows the comparator latch, so it acts
half a cycle before the register. It is off in TM and until the wake sequence has loaded
the preset.

## Power-down

In power-down the controller is off VDD. The top (`cells/picoregulator.spice`) puts it on
its own rail VDDC behind a header, a sg13_lv PMOS of 40 um whose gate is PD. The pieces
that stay on VDD are one inverter for PDB (not PD), a NAND2 for the clear, and two AND2 that
hold the decision pins low while the controller is off.

| Part | What it does in power-down |
|---|---|
| Header, 40 um / 0.13 um | Off with VGS = 0; VDDC sinks until the controller's leakage meets the header's |
| Array drivers | Each slice driver is a NAND of CODE and PDB. PDB low opens its NMOS stack and holds the unit gate at VDD, so no driver passes crowbar current from a floating CODE line |
| CLEAR = NAND(PDB, VDDC) | High from PD until VDDC is back above the gate's threshold, so the register's asynchronous clear holds while the controller's rail comes up at every wake |
| BELOW, ABOVE pins | AND of the controller's pin output and PDB, so they are low and not floating |

The controller's port PD is driven by CLEAR, so both views keep their ports apart from
REGCLK.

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

Both views have the same subcircuit and ports, with the output REGCLK after ABOVE_PIN.
The regulation bench and the quiescent bench count the rising edges of REGCLK in their
measured part and print them as `clock_rate_per_us`, the clocked register cycles per
microsecond. In the synthesis report that `make controller`
writes (`build/synth/controller.stat`, typical Liberty), Yosys maps the design to 1096 kit cells
(16142 um²), of which 76 are flip-flops and 10 are clock gates (the sequencer's, REGCLK and
the eight groups'). The first controller had 1013 cells (13045 um²); the group enables and
the take-back of GAIN units add the rest.
The d_cosim bridges add about 150 ps from CLK to CODE with 50 ps edges.
