# picoregulator datasheet

picoregulator is a clocked digital LDO macro on IHP SG13G2. It regulates VOUT to 0.9 V from
a 1.1 to 1.3 V rail for loads up to 4 mA on a 1 nF decoupling capacitor, wakes from
power-down within 1 us, and works from -20 to 85 C. It is meant for a duty-cycled digital
domain that sleeps most of the time and must be up again within a microsecond.

## Function

A resistor ladder on the 1.0 V reference gives the two edges of a window around 0.9 V. Two
StrongARM comparators behind static preamps compare VOUT with the edges once every clock
cycle, while CLK is low. While VOUT is below the window, a thermometer register turns on
units of a 64-unit PMOS array between VDD and VOUT, and while it is above, it turns them off.
The register steps one unit in the first cycle of a decision and GAIN + 1 units in each
later cycle, and 8 boost units follow each decision half a cycle ahead of the register.
While VOUT is inside the window, the register's clock is gated and the code holds. Where one
unit moves VOUT by more than the window (light load, high supply), VOUT drifts slowly
between the two edges instead.

After PD is released, the register loads a preset of 24 units and holds it while VOUT
charges towards the window, for at most 96 cycles, and then the loop runs at the pin-set
gain.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.1 to 1.3 V rail and ground |
| VREF | input | 1.0 V reference |
| VOUT | output | Regulated 0.9 V |
| CLK | input | 100 MHz clock |
| PD | input | High: power-down. Every unit is off, the ladder and bias are open, the comparators sit in precharge and the clock is stopped at the macro input |
| WIN1, WIN0 | input | Window width: 0 is 10 mV, 1 is 20 mV, 2 and 3 are 40 mV |
| GAIN1, GAIN0 | input | The register steps GAIN + 1 units per cycle after the first cycle of a decision |
| TM | input | Test mode: the loop is open and CODE is loaded from TCODE every cycle |
| TCODE6 to TCODE0 | input | Units on in test mode, 64 and above saturate at 64 |
| BELOW, ABOVE | output | Comparator decisions in test mode, held low otherwise |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.1 | 1.2 | 1.3 | V |
| VREF | | 1.0 | | V |
| VREF source resistance | | | 100 | Ohm |
| CLK frequency | | 100 | | MHz |
| Load current | 0 | | 4 | mA |
| Decoupling capacitance on VOUT | | 1 | | nF |
| Junction temperature | -20 | | 85 | C |

The characteristics below were simulated with VDD through 0.5 Ohm, VREF through 100 Ohm, CLK
from a 50 Ohm source with 100 ps edges, and the control pins through 1 kOhm with 200 ps
edges. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.1 V, -20 C), slow_hot (ss,
1.1 V, 85 C) and fast_hot (ff, 1.3 V, 85 C), with the resistor and capacitor corners that go
with each. Unless a row says otherwise, the window is 20 mV and the gain setting is 4.

## Electrical characteristics

Min and max are taken over the four corners, and over the 16 mismatch samples of each corner
for the window edges. Typ is the tt corner. Every loop figure comes from the whole macro on
transistors, with the drawn window block extracted (Magic, capacitance only), the power
array as schematic, and the controller as its RTL in co-simulation. The quiescent figure
adds the synthesized controller on transistors, replayed under the loop's own clock and
decisions. The model rows come from the real-number model at the same corner.

<!-- characteristics table: begin -->
<!-- characteristics table: end -->

The 6 mA case is outside the operating conditions. At 1.2 V it stays within 35 mV of 0.9 V
at every corner (regulation bench, row vout_band_6ma of the same sign-off run).

Noise is not characterised. ngspice has no periodic noise analysis and its devices are
silent in transient, so the ripple above is the loop's own limit cycle and the comparators'
kick, not noise.

## Curves

The curves are drawn by `scripts/datasheet_figures.py` from the bench runs of the same
sign-off run (`make datasheet`), except for the records of the model, which `make records`
draws.

![VOUT against load current](datasheet/vout_load.png)

VOUT against load current at each corner, gain 4: the mean over the last 1 us of each
regulation run, with bars to its least and greatest value. The dashed lines are the 35 mV
band.

![Load step](datasheet/load_step.png)

VOUT for a 0.5 to 2 mA step with a 1 ns edge at 400 ns, gain 4, on transistors (solid) and
in the model (dotted) at each corner.

![Wake-up](datasheet/wakeup.png)

VOUT after PD is released at 50 ns with VOUT at 0 V and 1 mA of resistive load, at each
corner.

![Window edges](datasheet/window_edges.png)

The four crossings of the two window edges, from nominal, for the 16 mismatch samples of
each corner (extracted window).

## Drawn window

![Window block layout](window_layout.png)

The window block (ladder, both tap multiplexers, bias, both preamps and both StrongARM
comparators) is drawn in Magic from a Tcl script and extracted for every loop simulation.
The document Window block layout describes it.

## Tester procedure

Test mode opens the loop, so that a tester can measure the array code by code and find each
window edge with a forced VOUT. Keep PD low, CLK running and VREF at 1.0 V throughout.

### Current of each code

1. Drive VOUT from a voltage source at 0.900 V that can sink the array's current, 7 mA or more.
2. Raise TM. From the next CLK rising edge, the register loads the thermometer code of TCODE
   in every cycle, and the boost is off.
3. Set TCODE to 0 and wait at least 10 clock cycles. Measure the VDD current. This is the
   macro's own current with every unit off.
4. Step TCODE from 1 to 64. After each step, wait at least 10 cycles and measure the VDD
   current. The current of code n less that of code 0 is the current of n units at the
   forced VOUT. One unit carries about 160 uA at tt and 1.2 V (document Power array).
5. Repeat at 0.890 and 0.910 V to find the unit conductance around the set point.

### Window edges

1. Set WIN for the window to be measured, raise TM, set TCODE to 0, and drive VOUT from a
   low-impedance source with at least 1 nF on the pin.
2. Start with VOUT 10 mV below the lower edge. BELOW must be high and ABOVE low.
3. Ramp VOUT up at no more than 0.5 mV per clock cycle to 10 mV above the upper edge, and
   then back down at the same rate.
4. Read BELOW and ABOVE at each CLK rising edge. The decisions change within 5 ns of the CLK
   falling edge and hold until the next one, so the rising edge reads a settled decision.
5. Each edge is the VOUT at the CLK falling edge before the first cycle whose decision has
   flipped: BELOW falling on the way up (lower edge, rising), ABOVE rising on the way up
   (upper edge, rising), ABOVE falling on the way down (upper edge, falling), and BELOW
   rising on the way down (lower edge, falling).
6. The difference between the rising and falling crossings of one edge is its hysteresis.

The window bench of the sign-off runs follows exactly these steps on the extracted window
block.

## Limits of this datasheet

Every figure is a simulation. None was measured on silicon. The model rows are model
figures, and the table says so. The quiescent figure replays only the first drift
period of the settled loop on the synthesized controller, and only the cycles near a
decision, and gives each cycle left out the mean charge of the idle cycles it replayed
(`scripts/quiescent.py`). The limit-cycle and ripple records are model runs and are not
checked against the transistors except through the load-step agreement.
