# Controller flow

The controller is taken from its RTL to a routed layout by the kit's stock
OpenROAD-flow-scripts (ORFS, platform ihp-sg13g2). `scripts/flow.py` runs the ORFS steps
on the design files in `flow/controller/` (synthesis with Yosys and its slang front end,
floorplan, placement, clock tree, global and detailed routing, fill, final GDS). It then
times the routed result itself, once at the slow and once at the fast Liberty corner, and
prints the figures that the flow rows of the specification judge. It works in
`build/flow/` and writes nothing under `$FLOW_HOME`. The flow's own `make lvs` fails as
installed and is not run.

```
make flow                         # run the flow and the timing, print the figures
make doc/controller_layout.png    # picture of the routed controller
```

In the sign-off run the same script is the command bench `flow`, on one thread. You can
run it alone with `signoff sim signoff/picoregulator.toml flow --out DIR`.

## Constraints

The constraints are in `flow/controller/constraint.sdc`. The flow repairs against them and
the timing run reads them again on the routed result.

| Constraint | Value | Reason |
|---|---|---|
| Clock coreclk on CLK | 10 ns | 100 MHz. In the macro CLK is CORECLK, CLK gated by PD in a sg13g2_nor2b_1, which is the driving cell given for CLK |
| Derate | 0.95 early, 1.05 late, cell and net delays, data and clock paths | On-chip variation of 5 % |
| BELOW, ABOVE input delay | 1.1 ns (min) and 2.8 ns (max) after the CLK falling edge | The comparators' SR latches change in this range at every corner (window bench decision times of sign-off run 10, extracted window) and hold through the next rising edge |
| CODE, BELOW_PIN, ABOVE_PIN output delay | 0 ns to the CLK rising edge, 10 fF load | The boost path from the decisions to CODE must settle within the half period before the next rising edge |
| Clock gate enables | Liberty setup and hold of sg13g2_lgcp_1 | Checked against the CLK pin of each of the twelve gates, the master gate's at CLK itself |
| PD | false path | Asynchronous clear. Its release passes a two-flop synchronizer and the register's clock stays gated until the wake load two cycles later |
| TM, TCODE, GAIN | false path | Static pins |
| REGCLK | no check | The step clock that the benches count. It drives no register in the macro |

The decision times count from the macro's CLK, and CORECLK reaches the controller one gate
delay later, so counting them from the controller's CLK pin leaves the setup budget short
by that delay.

## Flow settings

`flow/controller/config.mk` holds the settings. Those that differ from the platform's
defaults are listed below.

| Setting | Value | Reason |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | Repair at both corners, not only at the typical one |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.15 ns, 0.1 ns | Margin against the change from estimated to extracted parasitics. At 0.4 ns repair upsized the buffers on the decision paths, which charge with every decision: OpenROAD's power report under the loop's activity gave 56.7 uA at 0.4 ns and 50.7 uA at 0.15 ns, with the extracted setup slack at 0.355 and 0.420 ns |
| ABC_AREA | 1 | Fewer cells to route. Repair still closes both corners |
| DONT_USE_CELLS | adds sg13g2_buf_8, _buf_16, _inv_8 and _inv_16 | The select nets of the boost and the shifters fan out to all 64 units, and their buffer trees charge with every decision. With these cells repair built the trees of sg13g2_buf_8 and _16. Without them OpenROAD's power report under the loop's activity fell from 58.6 to 56.7 uA at a setup margin of 0.4 ns, and the smaller cells close both corners as well |
| DONT_USE_CELLS | adds sg13g2_dlygate4sd1_1, _sd2_1 and _sd3_1 | Port buffering took sg13g2_dlygate4sd3_1 for the decision inputs and the CODE outputs, 0.7 ns each on the half cycle from a decision to CODE, and the setup slack after clock tree synthesis was -0.84 ns. Repair finds no hold violation to mend with delay cells |
| CORE_UTILIZATION, PLACE_DENSITY | 45 %, 0.55 | With the wake-up the controller grew to some 3300 cells, and at 30 % the paths from the decisions to the CODE pins on the far side of the core carried chains of repeaters (failure note Controller timing after the wake-up). The padded cells still leave the detailed router few conflicts |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1, 1 | Same reason |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | The platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | Shorter routing on this platform (not measured here) |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | The Liberty fanout limit of 8 binds the clock tree too |
| CTS_BUF_CELL | sg13g2_buf_2 | Root, tree and sink buffers. The gated trees drive at most 11 clock pins each, and the sg13g2_buf_8 and _16 that clock tree synthesis chose by itself charge far more on each opening |
| CTS_ARGS | the settings above, `-no_insertion_delay` and `-dont_use_dummy_load` | Latency balancing delayed REGCLK's gate and drew hold repair into the decision paths (failure note Hold repair on the decision paths). Dummy loads would only add charge on the gated trees |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `post_cts.tcl` | Repair runs after the constraints are read again with the built tree and propagated clocks |
| FILL_CELLS, PRE_DETAIL_ROUTE_TCL | sg13g2_fill_1 and sg13g2_fill_2, `pre_route.tcl` | No decaps. Fill is placed before detailed routing, so the router sees it |

The power figures in the table come from `make routed-power` on the loop record of run A
(document Controller, section Quiescent results), each on the routed result of its own flow
run.

## Clock tree

CLK has one sink, the master clock gate, so clock tree synthesis leaves it as it is (CTS-0041,
"has 1 sinks. Skipping") and the free-running side is a single net from the CLK pin to the
gate, with no buffer. Behind the master gate it builds one tree for each gated clock, a root
and sink buffers of sg13g2_buf_2: on the master clock, which reaches the three inner gates,
and on the clocks of the sequencer, the step flags and the register (REGCLK, which also
leaves as an output pin). The quiescent replay runs this netlist on
transistors (document Controller, section Quiescent replay).

## Timing run

`flow/controller/timing.tcl` runs in its own OpenROAD session for each corner. It reads the
Liberty of that corner alone, the final database (`6_final.odb`), the constraints and the
parasitics that the flow's OpenRCX wrote (`6_final.spef`). The platform has one set of
extraction rules, so both corners use the same nominal parasitics, and the 5 % derate
covers the nets as well as the cells.

The script reads the figures from the session's log and from the constraints that the
session wrote back. The derate is the smallest margin among the early and late factors on
cell and net delays of data and clock paths, as applied. The period is that of the one
clock that the session reports. The script stops with an error, and prints no figure,
when a step or a report is missing or cannot be read, when a driver other than a clock-tree
dummy load has no parasitics, when an endpoint other than REGCLK has no timing check, or
when a register has no clock.

| Figure | Definition |
|---|---|
| setup_slack_ns | Worst setup slack of both corners, including the enable checks of the clock gates and the output paths |
| hold_slack_ns | Worst hold slack of both corners, including the paths from CORECLK through the clock gates to the register |
| violations | Final detailed-route DRC count, plus antenna nets of `check_antennas`, plus the max slew, max capacitance and max fanout violations, each at its worse corner |
| derate_pct | Derate applied by the timing run |
| clock_period_ns | Period of the clock in the timing run |

The KLayout DRC deck of the platform is not run, so the violations count only what the
detailed router and the antenna checker see.

## Results

These figures come from `make routed` on the controller whose register is a count of units
(document Controller, section The register as a count), with the settings above, timed on
the extracted layout (OpenRCX parasitics of the routed controller) by `scripts/flow.py`.
The flow ran on one thread in 212 s. The flow rows of the sign-off run judge the flow
bench's own run of the same script (document Sign-off runs).

| Figure | Slow corner | Fast corner |
|---|---|---|
| Setup slack, worst | 0.295 ns (BELOW to CODE[5]) | 1.400 ns (BELOW to CODE[4]) |
| Hold slack, worst | 0.301 ns | 0.127 ns (between the two flops of the release synchronizer) |

| Result | Value |
|---|---|
| Route DRC violations after the last pass | 0 |
| Cells after routing, without fill | 927, of which 192 buffers |
| Wire capacitance | 3.66 pF in all, the sum of the OpenRCX net totals |

The netlist of sign-off run 28, from the same RTL with one unused signal more, which Yosys
removed, synthesized to 543 cells in place of 541 and routed to 886 cells and 3.72 pF, with
setup slack 0.215 ns (ABOVE to CODE[14]) and hold slack 0.123 ns; its flow took 172 s.

A first version of the count, which selected each unit of CODE among the shifted lines of
the register's decoder, routed to 1115 cells and 4.79 pF with setup slack 0.292 ns; a second,
which decoded CODE from a pick of four counts, missed setup by 0.482 ns at the slow corner
(the pick ahead of the whole decoder) and was not kept (document Controller, section
Quiescent results).

The controller before it, whose register was 64 thermometer flops in eight clock-gated
groups, had 3289 cells after routing (673 buffers) and 19.0 pF of wire, with setup slack
0.221 ns (BELOW to CODE[36]) and hold slack 0.117 ns; its flow took 579 s (commit e1c7ddf).
Before the wake-up by the approach tap the routed controller had 1789 cells and 9.92 pF of
wire, with a setup slack of 0.420 ns (run on commit 6145616).
