# Power array

## Design

The power array supplies the load current of picoregulator. It contains 64 power slices in parallel between VDD and VOUT, one for each bit of the thermometer code. Each slice is a minimum inverter that drives the gate of one sg13_lv PMOS unit. A high CODE bit pulls the gate to VSS and turns the unit on. At the operating point the units run in triode with VSD of 0.2 to 0.4 V, so the array behaves as n unit conductances between VDD and VOUT.

The unit is 1.3 um wide at L = 0.13 um, drawn as two 0.65 um fingers that share the drain. The shared drain keeps the diffusion on VOUT small. The width is set by the drive at slow_hot. There, 64 units must deliver 4.8 mA into VOUT at 0.89 V from 1.1 V, which is 75 uA per unit, and the unit gives 83 uA. A wider unit would make the code step coarser than the 4 to 7 mV that the 20 mV window needs at gain 1.

The inverter uses minimum devices (0.15 um / 0.13 um) because its load is only the unit gate and about 3 fF of wire. The gate wire is modelled by Cw1, which the LVS netlist leaves out.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | Unit source and bulk, inverter supply |
| VSS | supply | Inverter ground |
| VOUT | output | Unit drains |
| CODE | input | High turns the unit on. The array names these CODE0 to CODE63 |

## Building the netlists

The slice is the xschem leaf xschem/power_slice.sch. The array netlist cells/power_array.spice is written by scripts/gen_power_array.py, with one instance line for each unit and no multiplier, so every unit gets its own mismatch draw. Do not edit the array file by hand. Change the script and rerun it:

```
python3 scripts/gen_power_array.py
make build/spice/power_slice.spice build/lvs/power_slice.spice
```

A deck that uses the array must include build/spice/power_slice.spice as well as the array file.

## Measured performance

The figures below come from plain ngspice with the kit corner models and no mismatch. VOUT is held by a voltage source unless a load is given. Edges are measured with a CODE input of 100 ps edges from an ideal source.

| Figure | Condition | Value |
|---|---|---|
| Unit on-current | tt, 1.2 V, 27 C, VOUT 0.9 V | 158.6 uA |
| Unit on-current | slow_hot (ss, 1.1 V, 85 C), VOUT 0.89 V | 83.0 uA |
| Unit on-current | slow_cold (ss, 1.1 V, -20 C), VOUT 0.89 V | 89.2 uA |
| Unit on-current | fast_hot (ff, 1.3 V, 85 C), VOUT 0.9 V | 266.3 uA |
| Array drive, 64 units on | slow_hot, VOUT 0.89 V | 5.31 mA |
| Array off-leakage into VOUT | fast_hot, VOUT 0 V / 0.9 V | 0.38 uA / 0.20 uA |
| Array off-current from VDD, drivers included | fast_hot, VOUT 0 V / 0.9 V | 0.42 uA / 0.23 uA |
| Gate fall / rise time, 10 to 90 % | tt | 78 ps / 134 ps |
| Gate fall / rise time, 10 to 90 % | slow_hot | 112 ps / 216 ps |
| CODE to gate delay, unit on / off | tt | 63 ps / 99 ps |
| CODE to 90 % unit current | tt / slow_hot | 121 ps / 176 ps |
| Driver energy per on and off cycle | tt / slow_hot / fast_hot | 7.3 fJ / 6.0 fJ / 8.8 fJ |
| CODE input capacitance | tt | 0.61 fF |
| Code step near 0.9 V, 4 mA, VDD 1.1 V | tt, 225 ohm / current sink | 5.2 mV / 6.8 mV |
| Code step near 0.9 V, 4 mA, VDD 1.1 V | slow_hot, 225 ohm / current sink | 4.3 mV / 5.6 mV |

At 4 mA and 1.1 V the loop settles near code 40 at tt and code 50 at slow_hot.

Note that the typical models are optimistic at the slow corner. At 1.1 V, 85 C and VOUT 0.89 V they give 101.4 uA per unit (6.49 mA for the array), 22 % more than the ss models. Size the array against the slow models.

The off-leakage budget for the array in power-down is 1 uA at fast_hot with VSD up to 1.3 V, and the array uses 0.42 uA of it.

## Simulation cost

A 2 us transient of the whole array at tt takes 84 s of CPU on one thread. That run has 32 units on into 1 nF and 225 ohm, VDD through 0.5 ohm, and a 100 ps step limit, which gives 22,405 time points. VOUT settles at 0.962 V with 4.27 mA. With four units toggling at 100 MHz the same run takes 124 s. Evaluation of the 192 PSP devices takes over 90 % of the time, so allow about 2 min of CPU for the array in each 2 us loop run.
