// Relay ramp test
`timescale 1ns / 1ps

module relay_ramp;

    logic cmpclk;
    logic below;
    logic above;
    real vout;

    window_relay #(
        .LOW_DOWN   (0.889),
        .LOW_UP     (0.891),
        .HIGH_UP    (0.912),
        .HIGH_DOWN  (0.908),
        .DECISION_NS(1.5)
    ) relay (
        .cmpclk(cmpclk),
        .vout  (vout),
        .below (below),
        .above (above)
    );

    // ramp 0.1 mV per 10 ns cycle from 880 to 920 mV and back
    initial begin
        cmpclk = 1'b0;
        vout = 0.880;
        forever begin
            #5 cmpclk = 1'b1;
            #5 cmpclk = 1'b0;
        end
    end

    always #1 vout = ($realtime < 4000.0) ? 0.880 + 0.01e-3 * $realtime
                                          : 0.920 - 0.01e-3 * ($realtime - 4000.0);

    // print the sampled VOUT and the time of each flip
    real sampled;
    real sampled_at;

    always @(posedge cmpclk) begin
        sampled = vout;
        sampled_at = $realtime;
    end

    always @(below or above)
        if ($realtime > 0)
            $display("flip %.3f below %0d above %0d sample %.6f at %.3f", $realtime, below, above,
                     sampled, sampled_at);

    initial #8020 $finish;

endmodule
