// Window relay
`timescale 1ns / 1ps

module window_relay #(
    parameter real LOW_DOWN = 0.890,   // BELOW is set when VOUT falls under this
    parameter real LOW_UP = 0.890,     // BELOW clears when VOUT rises over this
    parameter real HIGH_UP = 0.910,    // ABOVE is set when VOUT rises over this
    parameter real HIGH_DOWN = 0.910,  // ABOVE clears when VOUT falls under this
    parameter real DECISION_NS = 2.0,  // sample to decision
    parameter real INPUT_LAG_NS = 0.0, // first-order lag of the sensed VOUT, 0 for none
    parameter real LAG_STEP_NS = 0.05
) (
    input  logic cmpclk,   // samples VOUT on its rising edge (the CLK falling edge)
    input  real  vout,
    output logic below,
    output logic above
);

    // Crossings measured on a coarse ramp can come out in the wrong order.
    // Such an edge is taken at the mean of its two crossings, because
    // negative hysteresis would toggle the decision on every sample.
    localparam real LowSet = (LOW_UP >= LOW_DOWN) ? LOW_DOWN : 0.5 * (LOW_UP + LOW_DOWN);
    localparam real LowClear = (LOW_UP >= LOW_DOWN) ? LOW_UP : 0.5 * (LOW_UP + LOW_DOWN);
    localparam real HighSet = (HIGH_UP >= HIGH_DOWN) ? HIGH_UP : 0.5 * (HIGH_UP + HIGH_DOWN);
    localparam real HighClear = (HIGH_UP >= HIGH_DOWN) ? HIGH_DOWN : 0.5 * (HIGH_UP + HIGH_DOWN);

    logic below_state;
    logic above_state;
    logic started;
    real  sensed;

    initial begin
        below = 1'b0;
        above = 1'b0;
        below_state = 1'b0;
        above_state = 1'b0;
        started = 1'b0;
    end

    // follow VOUT through the preamp's first-order lag
    generate
        if (INPUT_LAG_NS > 0.0) begin : lag
            always #(LAG_STEP_NS) begin
                if (!started)
                    sensed = vout;
                else
                    sensed = sensed + (vout - sensed) * (1.0 - $exp(-LAG_STEP_NS / INPUT_LAG_NS));
                started = 1'b1;
            end
        end else begin : direct
            always @(vout)
                sensed = vout;
        end
    endgenerate

    // sample, keep the previous decision's side, decide later
    always @(posedge cmpclk) begin
        below_state = below_state ? (sensed <= LowClear) : (sensed < LowSet);
        above_state = above_state ? (sensed >= HighClear) : (sensed > HighSet);
        below <= #(DECISION_NS) below_state;
        above <= #(DECISION_NS) above_state;
    end

endmodule
