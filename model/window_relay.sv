// Window relay
`timescale 1ns / 1ps

module window_relay #(
    parameter real LOW_DOWN = 0.890,   // BELOW is set when VOUT falls under this
    parameter real LOW_UP = 0.890,     // BELOW clears when VOUT rises over this
    parameter real HIGH_UP = 0.910,    // ABOVE is set when VOUT rises over this
    parameter real HIGH_DOWN = 0.910,  // ABOVE clears when VOUT falls under this
    parameter real DECISION_NS = 2.0,  // sample to decision
    parameter real INPUT_LAG_NS = 0.0, // first-order lag of the sensed VOUT, 0 for none
    parameter real APPROACH = 0.840,   // upper edge while approach is high
    parameter real TAP_LAG_NS = 0.0,   // first-order lag of the edges, 0 for none
    parameter real LAG_STEP_NS = 0.05
) (
    input  logic cmpclk,   // samples VOUT on its rising edge (the CLK falling edge)
    input  logic pd,       // taps held at 0 V
    input  logic approach, // upper comparator on the approach tap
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
    real  low_scale;
    real  high_level;
    real  high_target;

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

    // follow the taps
    // In power-down the ladder is open at its top and every tap sits at 0 V.
    // After the release the taps and the upper comparator's input charge
    // with TAP_LAG_NS, and so does a switch of that input to or from the
    // approach tap. The lower edges scale with the lower tap and the upper
    // edges are shifted with the upper input.
    initial low_scale = 1.0;

    generate
        if (TAP_LAG_NS > 0.0) begin : taps
            initial high_level = 0.0;

            always #(LAG_STEP_NS) begin
                high_target = approach ? APPROACH : 0.5 * (HighSet + HighClear);
                if (pd) begin
                    low_scale = 0.0;
                    high_level = 0.0;
                end else begin
                    low_scale = low_scale + (1.0 - low_scale) * (1.0 - $exp(-LAG_STEP_NS / TAP_LAG_NS));
                    high_level = high_level + (high_target - high_level)
                                 * (1.0 - $exp(-LAG_STEP_NS / TAP_LAG_NS));
                end
            end
        end else begin : fixed
            initial high_level = 0.5 * (HighSet + HighClear);

            always @(approach)
                high_level = approach ? APPROACH : 0.5 * (HighSet + HighClear);
        end
    endgenerate

    // sample, keep the previous decision's side, decide later
    always @(posedge cmpclk) begin
        below_state = below_state ? (sensed <= LowClear * low_scale) : (sensed < LowSet * low_scale);
        above_state = above_state
                      ? (sensed >= HighClear + high_level - 0.5 * (HighSet + HighClear))
                      : (sensed > HighSet + high_level - 0.5 * (HighSet + HighClear));
        below <= #(DECISION_NS) below_state;
        above <= #(DECISION_NS) above_state;
    end

endmodule
