# Hold repair on the decision paths

## What was seen

The first routed controller met timing with 0.192 ns of setup slack at the slow corner,
on the path from BELOW to the enable of the step flags' clock gate. Four delay cells
(sg13g2_dlygate4sd3_1) of 0.65 to 0.72 ns each sat on that path, put there by hold repair.
The clock pin of REGCLK's gate had seven buffers in series ahead of it that the clock tree
had added.

## Cause

The clock tree builder balances the latency of every gated branch. REGCLK's gate drives
only its output pin and has no flops behind it, so the builder padded its clock input to
match the branches that do. Its enable, which comes from the step flags and the decisions,
then saw a late clock and failed hold, and the repair delayed logic that the decision paths
share.

The option `-delay_buffer_derate 0` of `set_cts_config` did not help. The balancing
inserted 13 delay buffers with it, because the build on this machine stores that option
without using it.

## Fix

The tree is built with `-no_insertion_delay` (`CTS_ARGS` in `flow/controller/config.mk`),
which leaves the balancing out. The routed controller then has no delay buffers and no hold
cells, and setup slack at the slow corner rose to 0.227 ns with the same setup margin of
0.1 ns.
