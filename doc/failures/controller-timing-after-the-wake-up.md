# Controller timing after the wake-up

## What was seen

The first controller with the wake-up by the approach tap took the wake-up's moves through
the loop's two shifters, with a move of up to 16 units, and put the cut into CODE as a
third late choice beside the two boosts. The flow's own timing of the routed controller
(`make routed`, slow corner) gave a setup slack of -1.207 ns, with 3619 routed cells against
1789 before. A second version computed every wake-up code from the registers and let
ABOVE pick one: -0.273 ns, on the path from ABOVE through a chain of eleven sg13g2_buf_1
inserted by repair to count[17], and -0.253 ns to CODE[49]. A third version made every
candidate of the next code and of CODE from the registers and the static pins and let the
two decisions pick one in the last stage: +0.036 ns, but with 4038 routed cells and
30.1 pF of wire, and the quiescent replay of that netlist ran for more than 14 min.

## Cause

The decisions arrive up to 2.8 ns after the CLK falling edge, so the register and CODE have
2.2 ns left. A shift of up to 16 units adds two stages of 64 multiplexers behind them, and
each 64-bit choice that a decision makes must be buffered to 64 bits. Candidates for every
decision state quadrupled the multiplexers of the next code.

## Fix

The register takes a cut one edge after the crossing, from a flag that the crossing sets,
and chooses between the climb and the creep from the decision of the edge before, so its
wake-up code comes from the registers alone and the decisions reach only the loop's step,
as before the wake-up. CODE shows the cut from the crossing on, so the array sees it as
early as before. The loop model with this controller (`make wake-model`) keeps every load
back in the band within 753 ns and the peak at 946 mV at worst (fast_hot, 1.3 V, 3 mA).
