// Triode array plant
`timescale 1ns / 1ps

module triode_plant #(
    parameter real UNIT_CONDUCTANCE = 80e-6,  // S per unit, against VDD - VOUT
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
    always #(STEP_NS) begin
        conductance = units * UNIT_CONDUCTANCE / (1.0 + units * UNIT_CONDUCTANCE * SUPPLY_RESISTANCE);
        settled = (conductance * vdd - load_current) / (conductance + 1.0 / SHUNT);
        time_constant = CAPACITANCE / (conductance + 1.0 / SHUNT) * 1e9;
        vout = settled + (vout - settled) * $exp(-STEP_NS / time_constant);
    end

endmodule
