// Controller reset test
`timescale 1ns / 1ps

module reset_bench;

    logic        clk;
    logic        pd;
    logic        below;
    logic        above;
    logic [1:0]  gain;
    logic        tm;
    logic [6:0]  tcode;
    logic [63:0] code;
    logic        below_pin;
    logic        above_pin;
    logic        regclk;
    logic        appr;

    string view;
    string phase;
    int    cycle;
    int    checks;
    int    unknown;

    controller dut (
        .CLK(clk),
        .PD(pd),
        .BELOW(below),
        .ABOVE(above),
        .GAIN(gain),
        .TM(tm),
        .TCODE(tcode),
        .CODE(code),
        .BELOW_PIN(below_pin),
        .ABOVE_PIN(above_pin),
        .REGCLK(regclk),
        .APPR(appr)
    );

    // drive every input from time zero
    // PD is high and CLK runs into the controller itself, with no gate in
    // front, so the clock gates see every edge in power-down.
    initial begin
        pd = 1'b1;
        below = 1'b0;
        above = 1'b0;
        gain = 2'd3;
        tm = 1'b0;
        tcode = 7'd0;
        clk = 1'b0;
        forever #5 clk = ~clk;
    end

    task automatic check_bit(string name, logic value);
        checks++;
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown++;
            $display("UNKNOWN view=%s phase=%s cycle=%0d output=%s value=%b",
                     view, phase, cycle, name, value);
        end
    endtask

    task automatic check_outputs();
        for (int unit = 0; unit < 64; unit++)
            check_bit($sformatf("CODE[%0d]", unit), code[unit]);
        check_bit("BELOW_PIN", below_pin);
        check_bit("ABOVE_PIN", above_pin);
        check_bit("REGCLK", regclk);
        check_bit("APPR", appr);
    endtask

    // check both clock phases of a number of cycles
    task automatic check_cycles(int count);
        repeat (count) begin
            @(posedge clk);
            cycle++;
            #1 check_outputs();
            #5 check_outputs();
        end
    endtask

    initial begin
        if (!$value$plusargs("view=%s", view))
            view = "unnamed";
        cycle = 0;
        checks = 0;
        unknown = 0;

        // let PD stand for three cycles, then check three
        phase = "power_down";
        repeat (3) @(posedge clk);
        cycle = 3;
        check_cycles(3);

        // release PD while CLK is low, then check through the synchronizer and the preset
        phase = "release";
        #2 pd = 1'b0;
        check_cycles(6);

        $display("END reset_bench view=%s checks=%0d unknown=%0d", view, checks, unknown);
        $finish(0);
    end

endmodule
