// Thermometer controller
`timescale 1ns / 1ps

module controller (
    input  logic        CLK,
    input  logic        PD,
    input  logic        BELOW,
    input  logic        ABOVE,
    input  logic [1:0]  GAIN,
    input  logic        TM,
    input  logic [6:0]  TCODE,
    output logic [63:0] CODE,
    output logic        BELOW_PIN,
    output logic        ABOVE_PIN
);

    localparam logic [63:0] PresetCode = 64'hFF_FFFF;
    localparam logic [6:0] HoldLimit = 7'd96;
    localparam int Boost = 8;

    logic [1:0]  release_sync;
    logic        preset_done;
    logic [6:0]  hold_count;
    logic        hold_done;
    logic        wake_load;
    logic        holding;
    logic        loop_step;
    logic        sequence_enable;
    logic        sequence_clock;
    logic        register_enable;
    logic        register_clock;
    logic [2:0]  step;
    logic [63:0] test_code;
    logic [63:0] up_code;
    logic [63:0] down_code;
    logic [63:0] next_code;
    logic [63:0] count;
    logic        running;
    logic        last_up;
    logic        last_down;
    logic        in_window;
    logic        take_back;

    // decision pins
    assign BELOW_PIN = TM & BELOW;
    assign ABOVE_PIN = TM & ABOVE;

    // wake sequence state
    assign hold_done = hold_count >= HoldLimit;
    assign wake_load = release_sync[1] & ~preset_done;
    assign holding = preset_done & ~hold_done & BELOW;

    // Stop the sequencer clock once the hold is over, because these flops
    // would otherwise take clock power on every cycle in regulation.
    assign sequence_enable = TM | ~hold_done;

    sg13g2_lgcp_1 sequence_gate (
        .GCLK(sequence_clock),
        .CLK (CLK),
        .GATE(sequence_enable)
    );

    // synchronize release, load preset, count hold
    // Test mode completes the sequence, so the loop runs as soon as TM falls.
    always_ff @(posedge sequence_clock or posedge PD) begin
        if (PD) begin
            release_sync <= 2'b00;
            preset_done  <= 1'b0;
            hold_count   <= 7'd0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            if (TM) begin
                preset_done <= 1'b1;
                hold_count  <= HoldLimit;
            end else if (wake_load) begin
                preset_done <= 1'b1;
            end else if (preset_done && !hold_done) begin
                hold_count <= BELOW ? hold_count + 7'd1 : HoldLimit;
            end
        end
    end

    // register clock gate
    assign running = preset_done & ~TM;
    assign in_window = ~BELOW & ~ABOVE;
    assign loop_step = preset_done & ~holding & (BELOW ^ ABOVE);
    assign take_back = running & in_window & (last_up | last_down);
    assign register_enable = TM | wake_load | loop_step | take_back;

    sg13g2_lgcp_1 register_gate (
        .GCLK(register_clock),
        .CLK (CLK),
        .GATE(register_enable)
    );

    // decode test code
    always_comb begin
        for (int unit = 0; unit < 64; unit++)
            test_code[unit] = TCODE > 7'(unit);
    end

    // shift by GAIN + 1 units
    // Inverting around the left shift fills the bottom with ones.
    assign step = {1'b0, GAIN} + 3'd1;
    assign up_code = ~(~count << step);
    assign down_code = count >> step;

    // select next code
    // Re-entry into the window undoes the last step, which damps the loop
    // (the register alone and the 1 nF make a double integrator).
    always_comb begin
        if (TM)
            next_code = test_code;
        else if (wake_load)
            next_code = PresetCode;
        else if (take_back)
            next_code = last_up ? down_code : up_code;
        else if (BELOW)
            next_code = up_code;
        else
            next_code = down_code;
    end

    // thermometer register and its last step
    always_ff @(posedge register_clock or posedge PD) begin
        if (PD) begin
            count     <= '0;
            last_up   <= 1'b0;
            last_down <= 1'b0;
        end else begin
            count     <= next_code;
            last_up   <= running & ~take_back & loop_step & BELOW;
            last_down <= running & ~take_back & loop_step & ABOVE;
        end
    end

    // add the boost while a decision stands
    // Boost units follow the comparators within half a cycle, ahead of the
    // register, and give the loop its proportional part.
    always_comb begin
        CODE = count;
        if (running && BELOW && !ABOVE)
            CODE = ~(~count << Boost);
        else if (running && ABOVE && !BELOW)
            CODE = count >> Boost;
    end

endmodule
