# d_cosim stalls on a port wider than 32 bits

## What was seen

The first regulation run at tt did not finish. A 200 ns run of the d_cosim controller alone,
driven by ideal sources, was still at time zero after 10 minutes of CPU. A three-bit counter
under d_cosim ran in 0.1 s. The same counter with one 33-bit output port stalled, and with
32 bits it ran.

## Cause

Icarus under ngspice's d_cosim (ivlng) does not return from time zero when a module port is
wider than 32 bits. The co-simulation top had put CODE and the two decision pins into one
66-bit output port.

## Fix

`rtl/controller_cosim.sv` now has three output ports: the two pins, then CODE0 to CODE31,
then CODE32 to CODE63. d_cosim maps the bits leftmost first and in port order, which a 66-bit
counter split the same way confirmed, so the node list in `cosim/controller_cosim.spice` is
unchanged. The same 200 ns run then took 0.2 s.
