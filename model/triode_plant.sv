// Triode array plant
`timescale 1ns / 1ps

module triode_plant #(
    parameter real UNIT_CONDUCTANCE = 80e-6,  // S per unit, against VDD - VOUT, near 0.895 V
    parameter real SATURATION_V = 0.0,        // velocity saturation of a unit, 0 for none
    parameter real CAPACITANCE = 1e-9,
    parameter real SHUNT = 1e6,
    parameter real SUPPLY_RESISTANCE = 0.5,
    parameter real DRIVER_DELAY_NS = 0.1,     // CODE to unit current
    parameter real STEP_NS = 0.01,            // fixed integration step
    parameter real START_VOLTAGE = 0.0
) (
    input  real         vdd,           // source voltage behind SUPPLY_RESISTANCE
    input  logic [63:0] code,          // units on (thermometer or not, count the ones)
    input  real         load_current,  // A, drawn from VOUT
    output real         vout
);

    real units;
    real unit_conductance;
    real drop;
    real conductance;
    real settled;
    real time_constant;

    initial begin
        vout = START_VOLTAGE;
        units = 0.0;
    end

    // count the units on after the driver delay
    always @(code)
        units <= #(DRIVER_DELAY_NS) $countones(code);

    // advance VOUT by one step
    // The inputs hold over a step, so the step is solved exactly: the
    // supply resistance is folded into the array conductance, and VOUT
    // relaxes towards its settled level with the RC time constant.
    // A unit saturates as its drop grows. The conductance is scaled so that
    // it equals UNIT_CONDUCTANCE at VOUT = 0.895 V, where it was fitted, and
    // falls as 1 / (1 + drop / SATURATION_V) away from there.
    always #(STEP_NS) begin
        drop = vdd - vout;
        if (SATURATION_V > 0.0)
            unit_conductance = UNIT_CONDUCTANCE * (1.0 + (vdd - 0.895) / SATURATION_V)
                               / (1.0 + ((drop > 0.0) ? drop : 0.0) / SATURATION_V);
        else
            unit_conductance = UNIT_CONDUCTANCE;
        conductance = units * unit_conductance / (1.0 + units * unit_conductance * SUPPLY_RESISTANCE);
        settled = (conductance * vdd - load_current) / (conductance + 1.0 / SHUNT);
        time_constant = CAPACITANCE / (conductance + 1.0 / SHUNT) * 1e9;
        vout = settled + (vout - settled) * $exp(-STEP_NS / time_constant);
    end

endmodule
