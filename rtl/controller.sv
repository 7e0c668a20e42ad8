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
    output logic        ABOVE_PIN,
    output logic        REGCLK,
    output logic        APPR
);

    localparam logic [6:0] Units = 7'd64;
    localparam logic [6:0] PresetUnits = 7'd8;
    localparam logic [6:0] MaskCycles = 7'd3;
    localparam logic [6:0] FastCycles = 7'd38;
    localparam logic [6:0] WakeLimit = 7'd100;
    localparam logic [2:0] Cuts = 3'd2;
    localparam logic [6:0] Boost = 7'd8;

    logic [1:0]  release_sync;
    logic        preset_done;
    logic [6:0]  wake_count;
    logic        wake_done;
    logic        wake_load;
    logic        waking;
    logic        settled;
    logic        approach_last;
    logic        climbing;
    logic [2:0]  cut_count;
    logic        cutting;
    logic        cut_ready;
    logic [6:0]  wake_cut_units;
    logic [6:0]  wake_units;
    logic        cut_pending;
    logic        cut_shown;
    logic [2:0]  move;
    logic [2:0]  step_index;
    logic        cut_now;
    logic        wake_end;
    logic        loop_step;
    logic        sequence_enable;
    logic        sequence_clock;
    logic        register_enable;
    logic        flag_enable;
    logic        flag_clock;
    logic [6:0]  test_units;
    logic [6:0]  up_units [1:4];
    logic [6:0]  down_units [1:4];
    logic [6:0]  next_units;
    logic [6:0]  units;
    logic        running;
    logic        last_up;
    logic        last_down;
    logic [1:0]  run;
    logic [1:0]  run_next;
    logic [2:0]  back;
    logic        continuing;
    logic        in_window;
    logic        take_back;
    logic        up_whole;
    logic        down_whole;
    logic        going_up;
    logic        show_cut;
    logic        show_up;
    logic        show_down;
    logic        show_cut_wide;
    logic        show_lower;
    logic        show_count;
    logic [9:0]  over_count;
    logic [9:0]  at_count;
    logic [7:0]  rest_over;
    logic [7:0]  over_code;
    logic [7:0]  at_code;
    logic        master_enable;
    logic        master_clock;

    // units added to or taken from a count, held between 0 and Units
    function automatic logic [6:0] added(logic [6:0] value, logic [6:0] step);
        logic [7:0] sum;
        sum = {1'b0, value} + {1'b0, step};
        return (sum > {1'b0, Units}) ? Units : sum[6:0];
    endfunction

    function automatic logic [6:0] taken(logic [6:0] value, logic [6:0] step);
        return (value < step) ? 7'd0 : value - step;
    endfunction

    // decision pins
    assign BELOW_PIN = TM & BELOW;
    assign ABOVE_PIN = TM & ABOVE;

    // wake sequence state
    // During the wake-up the upper comparator watches the approach tap (APPR
    // high), so ABOVE there means VOUT above the approach level. Decisions in
    // the first MaskCycles after the preset come from taps and preamps that
    // are still settling from 0 V and are ignored.
    assign wake_load = release_sync[1] & ~preset_done;
    assign waking = preset_done & ~wake_done;
    assign settled = wake_count >= MaskCycles;
    assign cutting = waking & ABOVE & cut_ready;
    assign cut_shown = waking & cut_pending;
    assign wake_end = waking & settled & (~BELOW | (wake_count >= WakeLimit));
    assign APPR = ~wake_done & ~TM;

    // Below the approach tap the code climbs one unit every second cycle,
    // then two a cycle once FastCycles have passed, until the first crossing.
    // The first two upward crossings take back 16 and then 8 units, so a
    // light load, which crosses early and fast, enters the window with few
    // units, and a heavy load climbs back. Above the approach tap the code
    // climbs one unit every second cycle, under it after a cut one a cycle.
    // A crossing shows in CODE at once and reaches the register one edge
    // later, so the register's wake-up code comes from the registers alone.
    assign cut_ready = settled & ~approach_last & ~cut_pending & (cut_count != Cuts);
    assign wake_cut_units = (cut_count == 3'd0) ? taken(units, 7'd16) : taken(units, 7'd8);

    always_comb begin
        if (!settled)
            wake_units = units;
        else if (cut_pending)
            wake_units = wake_cut_units;
        else if (approach_last)
            wake_units = wake_count[0] ? added(units, 7'd1) : units;
        else if (climbing)
            wake_units = added(units, 7'd1);
        else if (wake_count >= FastCycles)
            wake_units = added(units, 7'd2);
        else
            wake_units = wake_count[0] ? added(units, 7'd1) : units;
    end

    // Stop the sequencer clock once the wake-up is over, because these flops
    // would otherwise take clock power on every cycle in regulation.
    assign sequence_enable = TM | ~wake_done;

    sg13g2_lgcp_1 sequence_gate (
        .GCLK(sequence_clock),
        .CLK (master_clock),
        .GATE(sequence_enable)
    );

    // synchronize release, load preset, run the wake-up
    // Test mode completes the sequence, so the loop runs as soon as TM falls.
    always_ff @(posedge sequence_clock or posedge PD) begin
        if (PD) begin
            release_sync  <= 2'b00;
            preset_done   <= 1'b0;
            wake_done     <= 1'b0;
            wake_count    <= 7'd0;
            approach_last <= 1'b0;
            cut_pending   <= 1'b0;
            climbing      <= 1'b0;
            cut_count     <= 3'd0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            if (TM) begin
                preset_done <= 1'b1;
                wake_done   <= 1'b1;
            end else if (wake_load) begin
                preset_done <= 1'b1;
            end else if (waking) begin
                if (wake_count != 7'h7f)
                    wake_count <= wake_count + 7'd1;
                approach_last <= settled & ABOVE;
                cut_pending   <= cutting;
                if (cut_pending) begin
                    cut_count <= cut_count + 3'd1;
                    climbing  <= 1'b1;
                end
                if (wake_end)
                    wake_done <= 1'b1;
            end
        end
    end

    // register clock gate
    // REGCLK clocks the register in every cycle in which it may move, and
    // the benches count its pulses as the register clock rate. The step
    // flags have their own gate, which also opens on the re-entry after a
    // single step to clear them while the register holds.
    assign running = wake_done & ~TM;
    assign in_window = ~BELOW & ~ABOVE;
    assign loop_step = wake_done & (BELOW ^ ABOVE);
    assign continuing = (BELOW & last_up) | (ABOVE & last_down);
    assign take_back = running & in_window & run[1] & (GAIN != 2'd0);
    assign register_enable = TM | wake_load | waking | loop_step | take_back;
    assign flag_enable = register_enable | (running & in_window & (last_up | last_down));

    sg13g2_lgcp_1 register_gate (
        .GCLK(REGCLK),
        .CLK (master_clock),
        .GATE(register_enable)
    );

    sg13g2_lgcp_1 flag_gate (
        .GCLK(flag_clock),
        .CLK (master_clock),
        .GATE(flag_enable)
    );

    // master clock gate
    // Every other gate and flop is clocked through this one, so that the
    // free-running clock drives a single latch while the loop rests. Its
    // enable is the OR of the inner enables, so each inner gate opens in the
    // same cycles as with CLK. A term added to an inner enable must be ORed
    // in here too, or that gate sees no edge in the cycles it adds.
    assign master_enable = sequence_enable | register_enable | flag_enable;

    sg13g2_lgcp_1 master_gate (
        .GCLK(master_clock),
        .CLK (CLK),
        .GATE(master_enable)
    );

    // test code, as a count of units
    assign test_units = (TCODE > Units) ? Units : TCODE;

    // step one unit, then GAIN + 1 units while the decision stands
    // The first cycle of a decision moves the register by one unit and
    // leaves the kick to the boost, so an excursion that the boost ends
    // alone costs one register cycle and no take-back. On re-entry after two
    // steps the second comes back whole, so the excursion leaves one unit.
    // Three steps or more follow a load change, and only the last one comes
    // back, less one unit.
    assign back = (run == 2'd2) ? {1'b0, GAIN} + 3'd1 : {1'b0, GAIN};
    assign move = take_back ? back : continuing ? {1'b0, GAIN} + 3'd1 : 3'd1;

    // Each step's result comes from the register alone, and the step, which
    // the late decisions set, picks one last.
    for (genvar step = 1; step <= 4; step++) begin : step_candidates
        assign up_units[step] = added(units, 7'(step));
        assign down_units[step] = taken(units, 7'(step));
    end

    // move is 1 to 4: GAIN + 1 is at most 4, and a take-back runs only with
    // GAIN above 0.
    assign step_index = (move == 3'd0 || move > 3'd4) ? 3'd4 : move;

    // A step is whole when the register does not saturate on it, and only
    // a whole step is taken back.
    assign up_whole = ({1'b0, units} + 8'(move)) <= {1'b0, Units};
    assign down_whole = units >= 7'(move);

    // select the next count
    // REGCLK stays shut where the register holds, so a loop move that is not
    // up (BELOW, or the take-back of a step down) is down.
    assign going_up = (loop_step & BELOW) | (take_back & last_down);

    always_comb begin
        if (TM)
            next_units = test_units;
        else if (wake_load)
            next_units = PresetUnits;
        else if (waking)
            next_units = wake_units;
        else if (going_up)
            next_units = up_units[step_index];
        else
            next_units = down_units[step_index];
    end

    // the register, a count of units from 0 to 64
    // A count in place of 64 thermometer flops keeps the register to seven
    // flops, and the decoder below gives each unit its line of CODE.
    always_ff @(posedge REGCLK or posedge PD) begin
        if (PD)
            units <= 7'd0;
        else
            units <= next_units;
    end

    // remember the last step
    // run counts the whole steps of the excursion in one direction, up to
    // three. Only whole steps are counted, so a saturated step ends the run.
    always_comb begin
        if (continuing)
            run_next = (run == 2'd3) ? 2'd3 : run + 2'd1;
        else
            run_next = 2'd1;
    end

    always_ff @(posedge flag_clock or posedge PD) begin
        if (PD) begin
            last_up   <= 1'b0;
            last_down <= 1'b0;
            run       <= 2'd0;
        end else begin
            last_up   <= running & loop_step & BELOW & up_whole;
            last_down <= running & loop_step & ABOVE & down_whole;
            run       <= (running & loop_step & ((BELOW & up_whole) | (ABOVE & down_whole)))
                         ? run_next : 2'd0;
        end
    end

    // add the boost while a decision stands
    // Boost units follow the comparators within half a cycle, ahead of the
    // register, and give the loop its proportional part. A cut of the
    // wake-up takes effect in the same way, ahead of the register.
    // During the wake-up ABOVE is the approach decision, which stands with
    // BELOW between the approach tap and the lower edge. A cut shows from
    // the crossing until the register has taken it.
    assign cut_now = cut_shown | (waking & cut_ready);
    assign show_cut = ABOVE ? cut_now : cut_shown;
    assign show_up = ~show_cut & running & BELOW & ~ABOVE;
    assign show_down = ~show_cut & running & ~BELOW & ABOVE;
    assign show_cut_wide = show_cut & (cut_count == 3'd0);
    assign show_lower = show_down | (show_cut & (cut_count != 3'd0));
    assign show_count = ~show_cut & ~show_up & ~show_down;

    // thermometer decoder
    // Unit 8a + b is on when the count's eights exceed a, or equal a with its
    // remainder above b. The register's eights are decoded from the
    // register alone. The boost and the cuts move whole eights, 8 or 16
    // units, so their decodes are the register's shifted by one or two
    // eights, with 0 and 64 held, and the decisions pick one for each eight:
    // a decision switches 16 select inputs and the few lines around the
    // boundary, not a select line to every unit.
    for (genvar eights = 0; eights < 10; eights++) begin : register_eights
        assign over_count[eights] = units[6:3] > 4'(eights);
        assign at_count[eights] = units[6:3] == 4'(eights);
    end

    for (genvar rest = 0; rest < 8; rest++) begin : register_rest
        assign rest_over[rest] = units[2:0] > 3'(rest);
    end

    for (genvar eights = 0; eights < 8; eights++) begin : code_eights
        logic over_up;
        logic at_up;
        if (eights == 0) begin : lowest
            assign over_up = 1'b1;
            assign at_up = 1'b0;
        end else begin : higher
            assign over_up = over_count[eights - 1];
            assign at_up = at_count[eights - 1];
        end
        assign over_code[eights] = (show_count & over_count[eights]) | (show_up & over_up)
                                   | (show_lower & over_count[eights + 1])
                                   | (show_cut_wide & over_count[eights + 2]);
        assign at_code[eights] = (show_count & at_count[eights]) | (show_up & at_up)
                                 | (show_lower & at_count[eights + 1])
                                 | (show_cut_wide & at_count[eights + 2]);
        for (genvar rest = 0; rest < 8; rest++) begin : code_unit
            assign CODE[8 * eights + rest] = over_code[eights] | (at_code[eights] & rest_over[rest]);
        end
    end

endmodule
