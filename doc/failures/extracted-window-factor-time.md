# Extracted window runs ten times slower than its schematic

## What was seen

The first `signoff run signoff/window.toml` on the drawn window ran the window bench at
every corner on the extracted netlist (Magic, capacitance only). Each run took more than
6 min of CPU, where the same bench on the schematic takes about 40 s. Both decks that
signoff wrote were then cut to 200 ns and run with plain ngspice and `rusage all`, one
thread each, at tt.

| Netlist | CPU | Transient iterations | Accepted points | Factor time |
|---|---|---|---|---|
| Schematic, estimated wire loads | 10.8 s | 8802 | 2132 | 0.85 s |
| Extracted, default sparse solver | 213 s | 8816 | 2153 | 203 s |
| Extracted, KLU | 13.9 s | 8992 | 2164 | 3.5 s |

## Cause

The extraction adds 3139 capacitors, many of them between signal nets, so the circuit
matrix gets many more off-diagonal terms. The time step and the iteration count stay the
same, but ngspice's default sparse solver orders that matrix badly and spends 95 % of the
run factoring it.

## Fix

Every configuration that simulates the extracted window sets the option `klu` in its
`[spice]` options, which selects the KLU solver with its fill-reducing ordering. The option
is known to break `.noise`, which no bench of the project uses. A loop bench cut to 400 ns
(regulation, tt, 0.2 mA, schematic window) took 49 s of CPU with KLU against 58 s without.
