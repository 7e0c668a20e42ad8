// Controller co-simulation top
`timescale 1ns / 1ps

// d_cosim maps each port leftmost bit first, in port order, so the ranges
// below run in the order of the bridge node lists in
// cosim/controller_cosim.spice. Icarus under d_cosim stalls at time zero on
// a port wider than 32 bits, so CODE leaves in two halves.
module controller_cosim (
    input  logic [0:13] inputs,
    output logic [0:3]  pins,
    output logic [0:31] code_low,
    output logic [0:31] code_high
);

    logic [63:0] code;

    controller core (
        .CLK      (inputs[0]),
        .PD       (inputs[1]),
        .BELOW    (inputs[2]),
        .ABOVE    (inputs[3]),
        .GAIN     (inputs[4:5]),
        .TM       (inputs[6]),
        .TCODE    (inputs[7:13]),
        .CODE     (code),
        .BELOW_PIN(pins[0]),
        .ABOVE_PIN(pins[1]),
        .REGCLK   (pins[2]),
        .APPR     (pins[3])
    );

    // list CODE from unit 0 up
    for (genvar unit = 0; unit < 32; unit++) begin : code_order
        assign code_low[unit] = code[unit];
        assign code_high[unit] = code[32 + unit];
    end

endmodule
