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

    localparam logic [63:0] PresetCode = 64'hFF;
    localparam logic [6:0] MaskCycles = 7'd3;
    localparam logic [6:0] FastCycles = 7'd38;
    localparam logic [6:0] WakeLimit = 7'd100;
    localparam logic [2:0] Cuts = 3'd2;
    localparam int Boost = 8;
    localparam int Groups = 8;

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
    logic [63:0] wake_up_one;
    logic [63:0] wake_up_two;
    logic [63:0] wake_cut_code;
    logic [63:0] wake_code;
    logic        cut_pending;
    logic        cut_shown;
    logic [2:0]  move;
    logic [63:0] boost_up_code;
    logic [63:0] boost_down_code;
    logic        cut_now;
    logic        wake_end;
    logic        loop_step;
    logic        sequence_enable;
    logic        sequence_clock;
    logic        register_enable;
    logic        flag_enable;
    logic        flag_clock;
    logic [63:0] test_code;
    logic [63:0] up_code;
    logic [63:0] down_code;
    logic [63:0] next_code;
    logic [63:0] count;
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
    logic        going_down;
    logic [Groups-1:0] up_moves;
    logic [Groups-1:0] down_moves;
    logic [Groups-1:0] group_enable;
    logic [Groups-1:0] group_clock;
    logic        master_enable;
    logic        master_clock;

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
    assign wake_up_one = ~(~count << 1);
    assign wake_up_two = ~(~count << 2);

    assign wake_cut_code = (cut_count == 3'd0) ? count >> 16 : count >> 8;

    always_comb begin
        if (!settled)
            wake_code = count;
        else if (cut_pending)
            wake_code = wake_cut_code;
        else if (approach_last)
            wake_code = wake_count[0] ? wake_up_one : count;
        else if (climbing)
            wake_code = wake_up_one;
        else if (wake_count >= FastCycles)
            wake_code = wake_up_two;
        else
            wake_code = wake_count[0] ? wake_up_one : count;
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

    // register clock gates
    // REGCLK opens in every cycle in which the register moves, and the
    // benches count its pulses as the register clock rate. The step flags
    // have their own gate, which also opens on the re-entry after a single
    // step to clear them while the register holds.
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
    assign master_enable = sequence_enable | register_enable | flag_enable | (|group_enable);

    sg13g2_lgcp_1 master_gate (
        .GCLK(master_clock),
        .CLK (CLK),
        .GATE(master_enable)
    );

    // decode test code
    always_comb begin
        for (int unit = 0; unit < 64; unit++)
            test_code[unit] = TCODE > 7'(unit);
    end

    // step one unit, then GAIN + 1 units while the decision stands
    // The first cycle of a decision moves the register by one unit and
    // leaves the kick to the boost, so an excursion that the boost ends
    // alone costs one register cycle and no take-back. On re-entry after two
    // steps the second comes back whole, so the excursion leaves one unit.
    // Three steps or more follow a load change, and only the last one comes
    // back, less one unit.
    assign back = (run == 2'd2) ? {1'b0, GAIN} + 3'd1 : {1'b0, GAIN};
    assign move = take_back ? back : continuing ? {1'b0, GAIN} + 3'd1 : 3'd1;
    assign up_code = ~(~count << move);
    assign down_code = count >> move;

    // A step is whole when the register does not saturate on it, and only
    // a whole step is taken back.
    assign up_whole = ~count[7'd64 - 7'(move)];
    assign down_whole = count[move - 3'd1];

    // select next code
    // Groups that do not open keep their units, so the hold case needs no
    // term here. The wake-up's code comes from the registers alone, so the
    // decisions, which arrive late in the cycle, reach only the loop's step.
    assign going_up = (loop_step & BELOW) | (take_back & last_down);
    assign going_down = (loop_step & ABOVE) | (take_back & last_up);

    always_comb begin
        if (TM)
            next_code = test_code;
        else if (wake_load)
            next_code = PresetCode;
        else if (waking)
            next_code = wake_code;
        else if (going_up)
            next_code = up_code;
        else
            next_code = down_code;
    end

    // clock the register in groups of eight units
    // A move of at most 4 units changes a group only where the thermometer
    // boundary lies within 4 units of it, so each group gate opens only
    // there (at most two groups for a move).
    for (genvar group = 0; group < Groups; group++) begin : register_group
        if (group == 0)
            assign up_moves[group] = ~count[7];
        else
            assign up_moves[group] = ~count[8 * group + 7] & count[8 * group - 4];
        if (group == Groups - 1)
            assign down_moves[group] = count[8 * group];
        else
            assign down_moves[group] = count[8 * group] & ~count[8 * group + 11];
        assign group_enable[group] = TM | wake_load | waking | (going_up & up_moves[group])
                                     | (going_down & down_moves[group]);

        sg13g2_lgcp_1 group_gate (
            .GCLK(group_clock[group]),
            .CLK (master_clock),
            .GATE(group_enable[group])
        );

        always_ff @(posedge group_clock[group] or posedge PD) begin
            if (PD)
                count[8 * group +: 8] <= '0;
            else
                count[8 * group +: 8] <= next_code[8 * group +: 8];
        end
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
    // the crossing until the register has taken it. Each candidate comes
    // from the registers, and the decisions pick one in the last stage.
    assign cut_now = cut_shown | (waking & cut_ready);
    assign boost_up_code = running ? ~(~count << Boost) : count;
    assign boost_down_code = running ? count >> Boost : count;

    always_comb begin
        case ({BELOW, ABOVE})
            2'b10:   CODE = cut_shown ? wake_cut_code : boost_up_code;
            2'b01:   CODE = cut_now ? wake_cut_code : boost_down_code;
            2'b11:   CODE = cut_now ? wake_cut_code : count;
            default: CODE = cut_shown ? wake_cut_code : count;
        endcase
    end

endmodule
