// Loop model of picoregulator
`timescale 1ns / 1ps

module regulator_model #(
    // supply, load and output
    parameter real VDD = 1.2,
    parameter real LOAD_LOW = 0.5e-3,
    parameter real LOAD_HIGH = 2e-3,
    parameter real STEP_AT_NS = 400.0,
    parameter real STEP_EDGE_NS = 1.0,
    parameter real START_VOLTAGE = 0.9,

    // window relay
    parameter real LOW_DOWN = 0.890,
    parameter real LOW_UP = 0.890,
    parameter real HIGH_UP = 0.910,
    parameter real HIGH_DOWN = 0.910,
    parameter real DECISION_NS = 2.0,
    parameter real INPUT_LAG_NS = 0.0,
    parameter real APPROACH = 0.840,
    parameter real TAP_LAG_NS = 0.0,

    // clock phases, controller view and array
    parameter real CMPCLK_DELAY_NS = 0.0,
    parameter real CORECLK_DELAY_NS = 0.0,
    parameter real CONTROLLER_DELAY_NS = 0.15,
    parameter real DRIVER_DELAY_NS = 0.1,
    parameter real UNIT_CONDUCTANCE = 525e-6,
    parameter real SATURATION_V = 0.0,
    parameter bit  RESISTIVE_LOAD = 1'b0,
    parameter real CAPACITANCE = 1e-9,
    parameter real SHUNT = 1e6,
    parameter real SUPPLY_RESISTANCE = 0.5,

    // pins and start sequence
    parameter int  GAIN = 4,
    parameter int  TCODE_START = 3,
    parameter real PD_END_NS = -1.0,
    parameter real TM_END_NS = 20.0,

    // run and record
    parameter real PERIOD_NS = 10.0,
    parameter real STEP_NS = 0.01,
    parameter real SAMPLE_NS = 0.1,
    parameter real STOP_NS = 800.0
) ();

    logic        clk;
    logic        pd;
    logic        tm;
    logic        cmpclk;
    logic        coreclk;
    logic        below;
    logic        above;
    logic [63:0] code;
    logic [63:0] code_driven;
    logic        below_pin;
    logic        above_pin;
    logic        regclk;
    logic        approach;
    real         vdd;
    real         load_current;
    real         vout;
    string       record_path;
    integer      record;

    // pins
    // CLK rises 5 ns into the run and every period after, as the benches
    // drive it. PD and TM fall at their 50 % points.
    // A negative PD_END_NS leaves PD low from the start.
    initial begin
        vdd = VDD;
        clk = 1'b0;
        pd = PD_END_NS >= 0.0;
        tm = 1'b1;
        if (PD_END_NS >= 0.0)
            #(PD_END_NS + 0.1) pd = 1'b0;
    end

    initial #(TM_END_NS + 0.1) tm = 1'b0;

    initial begin
        #(PERIOD_NS / 2.0 + 0.05);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0) clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // clock phases at the macro input
    always @(clk or pd) begin
        cmpclk <= #(CMPCLK_DELAY_NS) ~(clk | pd);
        coreclk <= #(CORECLK_DELAY_NS) clk & ~pd;
    end

    // dead-zone relay
    window_relay #(
        .LOW_DOWN   (LOW_DOWN),
        .LOW_UP     (LOW_UP),
        .HIGH_UP    (HIGH_UP),
        .HIGH_DOWN  (HIGH_DOWN),
        .DECISION_NS(DECISION_NS),
        .INPUT_LAG_NS(INPUT_LAG_NS),
        .APPROACH   (APPROACH),
        .TAP_LAG_NS (TAP_LAG_NS)
    ) relay (
        .cmpclk  (cmpclk),
        .pd      (pd),
        .approach(approach),
        .vout    (vout),
        .below (below),
        .above (above)
    );

    // integrator and hold: the product's controller
    controller core (
        .CLK      (coreclk),
        .PD       (pd),
        .BELOW    (below),
        .ABOVE    (above),
        .GAIN     (2'(GAIN - 1)),
        .TM       (tm),
        .TCODE    (7'(TCODE_START)),
        .CODE     (code),
        .BELOW_PIN(below_pin),
        .ABOVE_PIN(above_pin),
        .REGCLK   (regclk),
        .APPR     (approach)
    );

    // controller view delay, clock or decision to CODE
    always @(code)
        code_driven <= #(CONTROLLER_DELAY_NS) code;

    // load current with its edge
    // A resistive load draws its current at 0.9 V and scales with VOUT.
    always #(STEP_NS) begin
        if (RESISTIVE_LOAD)
            load_current = LOAD_LOW * vout / 0.9;
        else if ($realtime < STEP_AT_NS)
            load_current = LOAD_LOW;
        else if ($realtime < STEP_AT_NS + STEP_EDGE_NS)
            load_current = LOAD_LOW + (LOAD_HIGH - LOAD_LOW) * ($realtime - STEP_AT_NS) / STEP_EDGE_NS;
        else
            load_current = LOAD_HIGH;
    end

    initial load_current = LOAD_LOW;

    // triode array RC plant
    triode_plant #(
        .UNIT_CONDUCTANCE (UNIT_CONDUCTANCE),
        .CAPACITANCE      (CAPACITANCE),
        .SHUNT            (SHUNT),
        .SATURATION_V     (SATURATION_V),
        .SUPPLY_RESISTANCE(SUPPLY_RESISTANCE),
        .DRIVER_DELAY_NS  (DRIVER_DELAY_NS),
        .STEP_NS          (STEP_NS),
        .START_VOLTAGE    (START_VOLTAGE)
    ) plant (
        .vdd         (vdd),
        .code        (code_driven),
        .load_current(load_current),
        .vout        (vout)
    );

    // record VOUT, the units on and the decisions
    initial begin
        if (!$value$plusargs("record=%s", record_path))
            record_path = "model.txt";
        record = $fopen(record_path, "w");
        if (record == 0) begin
            $display("error: cannot open %s", record_path);
            $finish;
        end
        $fdisplay(record, "time_ns vout units below above regclk approach");
        forever begin
            $fdisplay(record, "%.3f %.6f %0d %0d %0d %0d %0d", $realtime, vout, $countones(code_driven),
                      below, above, regclk, approach);
            #(SAMPLE_NS);
        end
    end

    // stop half a sample late, so that the record holds STOP_NS
    initial begin
        #(STOP_NS + SAMPLE_NS / 2.0);
        $fclose(record);
        $display("model: done at %.1f ns", $realtime);
        $finish;
    end

endmodule
