# Controller

## Design

The controller is `rtl/controller.sv`, synthesized by Yosys on sg13g2_stdcell. It holds a
64-bit thermometer register behind a kit clock gate (sg13g2_lgcp_1). The gate opens for TM,
for the wake load, for one decision alone, or for a take-back, so the register is not
clocked while VOUT stays inside the window.

| Event | Register action |
|---|---|
| BELOW alone | Shift in GAIN+1 ones from the bottom |
| ABOVE alone | Shift out GAIN+1 units from the top |
| Both or neither | Hold |
| Re-entry into the window | Undo the last step once |
| TM | Load the thermometer code of TCODE, 64 and above saturate |
| PD | Clear asynchronously |

CODE is the register plus 8 boost units while BELOW alone is asserted, and the register less
8 units while ABOVE alone is asserted. The boost follows the comparator latch, so it acts
half a cycle before the register. It is off in TM and until the wake sequence has loaded
the preset.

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

Both views have the same subcircuit and ports. In the synthesis report that `make controller`
writes (`build/synth/controller.stat`, typical Liberty), Yosys maps the design to 1013 kit cells
(13045 um²), of which 76 are flip-flops and 2 are clock gates.
The d_cosim bridges add about 150 ps from CLK to CODE with 50 ps edges.
