// Plant charge test
`timescale 1ns / 1ps

module plant_rc #(
    parameter int  UNITS = 8,
    parameter real LOAD = 0.0
) ();

    logic [63:0] code;
    real vout;
    real vdd;
    real load;

    triode_plant #(
        .UNIT_CONDUCTANCE(500e-6),
        .DRIVER_DELAY_NS (0.5),
        .START_VOLTAGE   (0.0)
    ) plant (
        .vdd         (vdd),
        .code        (code),
        .load_current(load),
        .vout        (vout)
    );

    // turn the units on at 10 ns, scattered over the code
    initial begin
        vdd = 1.2;
        load = LOAD;
        code = '0;
        #10;
        for (int unit = 0; unit < UNITS; unit++)
            code[unit * 7 % 64] = 1'b1;
        repeat (2000) begin
            $display("%.3f %.6f", $realtime, vout);
            #1;
        end
        $finish;
    end

endmodule
