// Controller self-checking bench
`timescale 1ns / 1ps

module controller_bench;

    localparam int Units = 64;
    localparam int Preset = 8;
    localparam int MaskCycles = 3;
    localparam int FastCycles = 38;
    localparam int WakeLimit = 100;
    localparam int Cuts = 2;
    localparam int Boost = 8;
    localparam real Deep = 0.800;
    localparam real Below = 0.850;
    localparam real Inside = 0.900;
    localparam real Above = 0.950;

    // clock expectations
    localparam int Free = 0;
    localparam int Clocked = 1;
    localparam int Quiet = 2;

    // coverage events
    localparam int WakeEndedInWindow = 0;
    localparam int WakeEndedByLimit = 1;
    localparam int FirstStepUp = 2;
    localparam int FirstStepDown = 3;
    localparam int LaterStepGain1 = 4;
    localparam int LaterStepGain2 = 5;
    localparam int LaterStepGain3 = 6;
    localparam int LaterStepGain4 = 7;
    localparam int ReentryAfterOne = 8;
    localparam int TakeBackAfterTwoUp = 9;
    localparam int TakeBackAfterTwoDown = 10;
    localparam int TakeBackAfterThreeUp = 11;
    localparam int TakeBackAfterThreeDown = 12;
    localparam int NoTakeBackAtGain1 = 13;
    localparam int BothHeld = 14;
    localparam int WholeStepToTop = 15;
    localparam int WholeStepToBottom = 16;
    localparam int SaturatedAtTop = 17;
    localparam int SaturatedAtBottom = 18;
    localparam int BoostUp = 19;
    localparam int BoostDown = 20;
    localparam int TestLoadInside = 21;
    localparam int TestLoadSaturated = 22;
    localparam int BelowPinInTest = 23;
    localparam int AbovePinInTest = 24;
    localparam int PinsLowOutsideTest = 25;
    localparam int ClearedMidRun = 26;
    localparam int WakeMasked = 27;
    localparam int WakeRamp = 28;
    localparam int WakeFastRamp = 29;
    localparam int WakeCut = 30;
    localparam int WakeCutsSpent = 31;
    localparam int WakeCreep = 32;
    localparam int WakeClimbAfterCut = 33;
    localparam int WakeEndedByTest = 34;
    localparam int Events = 35;

    logic        clk;
    logic        pd;
    logic [1:0]  gain;
    logic        tm;
    logic [6:0]  tcode;
    logic [63:0] code;
    logic        below_pin;
    logic        above_pin;
    logic        regclk;
    logic        appr;
    logic        core_clock;
    logic        comparator_clock;

    real  vdd;
    real  load_current;
    real  plant_vout;
    real  forced_vout;
    real  relay_vout;
    logic forcing;
    logic collapsed;
    logic window_below;
    logic window_above;
    logic collapsed_below;
    logic collapsed_above;
    logic below;
    logic above;

    // TCODE steps in test mode
    logic [6:0] test_codes [14] = '{7'd0, 7'd1, 7'd7, 7'd8, 7'd9, 7'd24, 7'd33, 7'd63,
                                    7'd64, 7'd65, 7'd100, 7'd127, 7'd40, 7'd0};

    string view;
    string case_name;
    int    cycle;
    int    checks;
    int    failures;
    int    events [Events];

    // reference state
    int expected_register;
    int sync_edges;
    bit preset_loaded;
    bit wake_done;
    int wake_count;
    bit approach_last;
    bit cut_pending;
    bit climbing;
    int cut_count;
    int run_direction;
    int run_steps;
    int clock_expectation;

    // clock phases of the macro input
    assign core_clock = clk & ~pd;
    assign comparator_clock = ~(clk | pd);

    // array plant
    // The unit conductance gives about 75 uA a unit at 0.21 V across, as in
    // the array budget, so 64 units carry the 4 mA load at 1.1 V.
    triode_plant #(
        .UNIT_CONDUCTANCE(350e-6)
    ) plant (
        .vdd(vdd),
        .code(code),
        .load_current(load_current),
        .vout(plant_vout)
    );

    // comparators
    // Cases that need a decision the loop would not make force VOUT at
    // the relay input.
    assign relay_vout = forcing ? forced_vout : plant_vout;

    window_relay window (
        .cmpclk(comparator_clock),
        .pd(pd),
        .approach(appr),
        .vout(relay_vout),
        .below(window_below),
        .above(window_above)
    );

    // Both decisions come only from a collapsed window, so this second
    // relay has its lower edge above its upper edge.
    window_relay #(
        .LOW_DOWN(0.905),
        .LOW_UP(0.905),
        .HIGH_UP(0.895),
        .HIGH_DOWN(0.895)
    ) collapsed_window (
        .cmpclk(comparator_clock),
        .pd(pd),
        .approach(appr),
        .vout(relay_vout),
        .below(collapsed_below),
        .above(collapsed_above)
    );

    assign below = collapsed ? collapsed_below : window_below;
    assign above = collapsed ? collapsed_above : window_above;

    controller dut (
        .CLK(core_clock),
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

    initial begin
        clk = 1'b0;
        forever #5 clk = ~clk;
    end

    function automatic string event_name(int index);
        case (index)
            WakeEndedInWindow:      return "wake_ended_in_window";
            WakeEndedByLimit:       return "wake_ended_by_limit";
            FirstStepUp:            return "first_step_up";
            FirstStepDown:          return "first_step_down";
            LaterStepGain1:         return "later_step_gain_1";
            LaterStepGain2:         return "later_step_gain_2";
            LaterStepGain3:         return "later_step_gain_3";
            LaterStepGain4:         return "later_step_gain_4";
            ReentryAfterOne:        return "reentry_after_one";
            TakeBackAfterTwoUp:     return "take_back_after_two_up";
            TakeBackAfterTwoDown:   return "take_back_after_two_down";
            TakeBackAfterThreeUp:   return "take_back_after_three_up";
            TakeBackAfterThreeDown: return "take_back_after_three_down";
            NoTakeBackAtGain1:      return "no_take_back_at_gain_1";
            BothHeld:               return "both_held";
            WholeStepToTop:         return "whole_step_to_top";
            WholeStepToBottom:      return "whole_step_to_bottom";
            SaturatedAtTop:         return "saturated_at_top";
            SaturatedAtBottom:      return "saturated_at_bottom";
            BoostUp:                return "boost_up";
            BoostDown:              return "boost_down";
            TestLoadInside:         return "test_load_inside";
            TestLoadSaturated:      return "test_load_saturated";
            BelowPinInTest:         return "below_pin_in_test";
            AbovePinInTest:         return "above_pin_in_test";
            PinsLowOutsideTest:     return "pins_low_outside_test";
            ClearedMidRun:          return "cleared_mid_run";
            WakeMasked:             return "wake_masked";
            WakeRamp:               return "wake_ramp";
            WakeFastRamp:           return "wake_fast_ramp";
            WakeCut:                return "wake_cut";
            WakeCutsSpent:          return "wake_cuts_spent";
            WakeCreep:              return "wake_creep";
            WakeClimbAfterCut:      return "wake_climb_after_cut";
            WakeEndedByTest:        return "wake_ended_by_test";
            default:                return "unnamed";
        endcase
    endfunction

    function automatic logic [63:0] thermometer(int units);
        return (units >= Units) ? '1 : ((64'd1 << units) - 64'd1);
    endfunction

    function automatic int limit(int units);
        return (units > Units) ? Units : (units < 0) ? 0 : units;
    endfunction

    // show a code as its unit count, or in hex if it is not a thermometer code
    function automatic string code_text(logic [63:0] value);
        for (int units = 0; units <= Units; units++)
            if (value === thermometer(units))
                return $sformatf("%0d", units);
        return $sformatf("0x%h", value);
    endfunction

    // reset the reference
    // PD clears the register and the sequence at once, whatever the clock.
    task automatic clear_reference();
        expected_register = 0;
        sync_edges = 0;
        preset_loaded = 0;
        wake_done = 0;
        wake_count = 0;
        approach_last = 0;
        cut_pending = 0;
        climbing = 0;
        cut_count = 0;
        run_direction = 0;
        run_steps = 0;
    endtask

    always @(posedge pd)
        clear_reference();

    // cut of the wake-up in CODE, from the crossing of the approach tap
    // until the register has taken it one edge later
    function automatic int wake_cut();
        if (!preset_loaded || wake_done)
            return 0;
        if (cut_pending)
            return 16 >> cut_count;
        if (wake_count >= MaskCycles && above && !approach_last && cut_count < Cuts)
            return 16 >> cut_count;
        return 0;
    endfunction

    // step the wake-up at a register clock edge
    // ABOVE is the approach decision here. The register acts on the
    // decisions of the edge before, and is clocked on every edge of the
    // wake-up, also where it does not move.
    task automatic wake_edge();
        bit settled;
        bit crossing;
        bit cutting;
        int move;

        settled = wake_count >= MaskCycles;
        crossing = settled && above && !approach_last;
        cutting = crossing && !cut_pending && cut_count < Cuts;
        if (!settled) begin
            move = 0;
            if (above)
                events[WakeMasked]++;
        end else if (cut_pending) begin
            move = -(16 >> cut_count);
            events[WakeCut]++;
        end else if (approach_last) begin
            move = wake_count % 2;
            events[WakeCreep]++;
        end else if (climbing) begin
            move = 1;
            events[WakeClimbAfterCut]++;
        end else if (wake_count >= FastCycles) begin
            move = 2;
            events[WakeFastRamp]++;
        end else begin
            move = wake_count % 2;
            events[WakeRamp]++;
        end
        expected_register = limit(expected_register + move);
        if (crossing && cut_count == Cuts && !cut_pending)
            events[WakeCutsSpent]++;

        if (cut_pending) begin
            cut_count++;
            climbing = 1;
        end
        cut_pending = cutting;
        approach_last = settled && above;
        if (settled && (!below || wake_count >= WakeLimit)) begin
            wake_done = 1;
            events[below ? WakeEndedByLimit : WakeEndedInWindow]++;
        end
        if (wake_count < 127)
            wake_count++;
        clock_expectation = Clocked;
    endtask

    // step the reference at a register clock edge
    // The expected code follows the behaviour table of the controller's
    // design document, in units and not in register bits.
    task automatic reference_edge();
        int previous;
        int units_per_step;
        int direction;
        int size;
        int target;
        int taken;

        previous = expected_register;
        units_per_step = gain + 1;
        clock_expectation = Free;

        if (tm) begin
            expected_register = limit(tcode);
            if (preset_loaded && !wake_done)
                events[WakeEndedByTest]++;
            preset_loaded = 1;
            wake_done = 1;
            run_direction = 0;
            run_steps = 0;
            clock_expectation = Clocked;
            if (!below && !above)
                events[TestLoadInside]++;
            if (tcode > Units)
                events[TestLoadSaturated]++;
        end else if (!preset_loaded) begin
            if (sync_edges < 2) begin
                sync_edges++;
            end else begin
                expected_register = Preset;
                preset_loaded = 1;
                wake_count = 0;
                clock_expectation = Clocked;
            end
        end else if (!wake_done) begin
            wake_edge();
        end else begin
            if (below && above) begin
                events[BothHeld]++;
                clock_expectation = Quiet;
            end else if (!below && !above) begin
                clock_expectation = Quiet;
                if (run_steps >= 2 && gain != 0) begin
                    taken = (run_steps == 2) ? units_per_step : units_per_step - 1;
                    expected_register -= run_direction * taken;
                    clock_expectation = Clocked;
                    if (run_steps == 2)
                        events[run_direction > 0 ? TakeBackAfterTwoUp : TakeBackAfterTwoDown]++;
                    else
                        events[run_direction > 0 ? TakeBackAfterThreeUp : TakeBackAfterThreeDown]++;
                end else if (run_steps == 1) begin
                    events[ReentryAfterOne]++;
                end else if (run_steps >= 2) begin
                    events[NoTakeBackAtGain1]++;
                end
                run_direction = 0;
                run_steps = 0;
            end else begin
                direction = below ? 1 : -1;
                if (direction == run_direction && run_steps > 0) begin
                    size = units_per_step;
                    events[LaterStepGain1 + gain]++;
                end else begin
                    size = 1;
                    events[direction > 0 ? FirstStepUp : FirstStepDown]++;
                end
                target = expected_register + direction * size;

                // a saturated step is short, so it ends the run and is never taken back
                if (target > Units || target < 0) begin
                    expected_register = limit(target);
                    run_direction = 0;
                    run_steps = 0;
                    events[direction > 0 ? SaturatedAtTop : SaturatedAtBottom]++;
                end else begin
                    expected_register = target;
                    if (direction == run_direction) begin
                        run_steps++;
                    end else begin
                        run_direction = direction;
                        run_steps = 1;
                    end
                    if (target == Units)
                        events[WholeStepToTop]++;
                    if (target == 0)
                        events[WholeStepToBottom]++;
                end
            end
        end

        if (expected_register != previous)
            clock_expectation = Clocked;
    endtask

    // expected CODE: the register with the boost of a lone decision, or
    // with the cut of the wake-up
    function automatic int expected_code();
        if (pd)
            return 0;
        if (wake_cut() > 0)
            return limit(expected_register - wake_cut());
        if (wake_done && !tm && below && !above)
            return limit(expected_register + Boost);
        if (wake_done && !tm && above && !below)
            return limit(expected_register - Boost);
        return expected_register;
    endfunction

    task automatic fail(string signal, string expected, string seen);
        failures++;
        $display("FAIL case=%s cycle=%0d signal=%s expected=%s seen=%s",
                 case_name, cycle, signal, expected, seen);
    endtask

    task automatic check_code();
        int units;
        units = expected_code();
        checks++;
        if (code !== thermometer(units))
            fail("CODE", $sformatf("%0d", units), code_text(code));
        if (units > expected_register)
            events[BoostUp]++;
        if (units < expected_register)
            events[BoostDown]++;
    endtask

    task automatic check_pins();
        logic expected_below;
        logic expected_above;
        logic expected_appr;
        if (pd)
            return;
        expected_below = tm & below;
        expected_above = tm & above;
        expected_appr = !wake_done && !tm;
        checks += 3;
        if (appr !== expected_appr)
            fail("APPR", $sformatf("%b", expected_appr), $sformatf("%b", appr));
        if (below_pin !== expected_below)
            fail("BELOW_PIN", $sformatf("%b", expected_below), $sformatf("%b", below_pin));
        if (above_pin !== expected_above)
            fail("ABOVE_PIN", $sformatf("%b", expected_above), $sformatf("%b", above_pin));
        if (tm && below)
            events[BelowPinInTest]++;
        if (tm && above)
            events[AbovePinInTest]++;
        if (!tm && (below || above))
            events[PinsLowOutsideTest]++;
    endtask

    task automatic check_clock();
        if (clock_expectation == Free)
            return;
        checks++;
        if (clock_expectation == Clocked && regclk !== 1'b1)
            fail("REGCLK", "1", $sformatf("%b", regclk));
        if (clock_expectation == Quiet && regclk !== 1'b0)
            fail("REGCLK", "0", $sformatf("%b", regclk));
    endtask

    // step the reference on the controller's own clock
    // PD released while CLK is high gives CORECLK an edge at the release,
    // as the gate at the macro input does, and the synchronizer counts it.
    always @(posedge core_clock)
        reference_edge();

    // check every cycle
    // CODE is checked after the edge with the decisions of that edge, and
    // again before the next edge with the new decisions, so the boost is
    // seen in both states.
    initial begin
        cycle = 0;
        forever begin
            @(posedge clk);
            cycle++;
            #1;
            check_code();
            check_pins();
            check_clock();
            clock_expectation = Quiet;
            #8.5;
            check_code();
            check_pins();
        end
    end

    // stimulus steps
    // Inputs change 2 ns after the rising edge, clear of both clock edges.
    task automatic next_cycles(int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    task automatic start_case(string name);
        case_name = name;
        $display("CASE name=%s cycle=%0d", name, cycle);
    endtask

    task automatic force_vout(real level);
        forcing = 1'b1;
        forced_vout = level;
    endtask

    // hold VOUT outside for a number of decisions, then inside
    task automatic excursion(real level, int decisions, int settle);
        force_vout(level);
        next_cycles(decisions);
        force_vout(Inside);
        next_cycles(settle);
    endtask

    // load a code in test mode with VOUT inside, then open the loop again
    task automatic load_code(int units);
        force_vout(Inside);
        tm = 1'b1;
        tcode = 7'(units);
        next_cycles(2);
        tm = 1'b0;
        next_cycles(1);
    endtask

    task automatic check_cleared_at_once();
        #0.05;
        checks++;
        if (code !== '0)
            fail("CODE", "0", code_text(code));
        else
            events[ClearedMidRun]++;
    endtask

    initial begin
        if (!$value$plusargs("view=%s", view))
            view = "unnamed";
        for (int index = 0; index < Events; index++)
            events[index] = 0;
        checks = 0;
        failures = 0;
        clear_reference();
        start_case("power_up");
        pd = 1'b1;
        tm = 1'b0;
        tcode = 7'd0;
        gain = 2'd3;
        vdd = 1.2;
        load_current = 0.0;
        forcing = 1'b0;
        forced_vout = Inside;
        collapsed = 1'b0;

        // wake from 0 V at 1 mA, PD released while CLK is low
        next_cycles(5);
        start_case("wake_early");
        load_current = 1e-3;
        #4 pd = 1'b0;
        next_cycles(160);

        // wake-up step by step with VOUT forced: an approach decision in the
        // mask, the ramp and its faster part, two cuts with a climb under the
        // approach tap after each, a crossing after the last cut, and the end
        // in the window
        start_case("wake_sequence");
        #1.3 pd = 1'b1;
        force_vout(Deep);
        next_cycles(3);
        pd = 1'b0;
        next_cycles(3);
        force_vout(Below);
        next_cycles(2);
        force_vout(Deep);
        next_cycles(45);
        for (int crossing = 0; crossing <= Cuts; crossing++) begin
            force_vout(Below);
            next_cycles(3);
            force_vout(Deep);
            next_cycles(3);
        end
        force_vout(Below);
        next_cycles(4);
        force_vout(Inside);
        next_cycles(6);

        // test mode during the wake-up ends it
        start_case("wake_test_mode");
        #1.3 pd = 1'b1;
        force_vout(Deep);
        next_cycles(3);
        pd = 1'b0;
        next_cycles(10);
        tm = 1'b1;
        tcode = 7'd20;
        force_vout(Inside);
        next_cycles(3);
        tm = 1'b0;
        next_cycles(3);

        // test mode with VOUT inside the window
        start_case("test_mode_inside");
        force_vout(Inside);
        next_cycles(2);
        tm = 1'b1;
        foreach (test_codes[index]) begin
            tcode = test_codes[index];
            next_cycles(1);
        end
        next_cycles(1);

        // decision pins follow the decisions only in test mode
        start_case("test_mode_pins");
        tcode = 7'd30;
        excursion(Below, 3, 1);
        excursion(Above, 3, 1);
        collapsed = 1'b1;
        next_cycles(3);
        collapsed = 1'b0;
        tm = 1'b0;
        next_cycles(2);

        // first step of one unit, later steps of GAIN + 1
        for (int setting = 0; setting < 4; setting++) begin
            start_case($sformatf("steps_gain_%0d", setting + 1));
            gain = 2'(setting);
            load_code(32);
            excursion(Below, 5, 3);
            excursion(Above, 5, 3);
        end

        // boost and take-back after one, two, three and four decisions
        for (int setting = 0; setting < 4; setting++) begin
            start_case($sformatf("take_back_gain_%0d", setting + 1));
            gain = 2'(setting);
            load_code(32);
            for (int decisions = 1; decisions <= 4; decisions++) begin
                excursion(Below, decisions, 2);
                excursion(Above, decisions, 2);
            end

            // reverse without passing through the window
            force_vout(Below);
            next_cycles(2);
            excursion(Above, 2, 2);
        end

        // both decisions from a collapsed window hold the register
        start_case("both_decisions");
        gain = 2'd3;
        load_code(32);
        collapsed = 1'b1;
        next_cycles(4);
        collapsed = 1'b0;
        force_vout(Below);
        next_cycles(2);
        collapsed = 1'b1;
        force_vout(Inside);
        next_cycles(2);
        collapsed = 1'b0;
        force_vout(Below);
        next_cycles(1);
        force_vout(Inside);
        next_cycles(3);

        // whole steps onto the ends and steps that saturate there
        start_case("saturation_top");
        load_code(59);
        excursion(Below, 2, 2);
        load_code(61);
        excursion(Below, 2, 2);
        excursion(Below, 4, 2);
        load_code(64);
        excursion(Below, 3, 2);

        start_case("saturation_bottom");
        load_code(5);
        excursion(Above, 2, 2);
        load_code(3);
        excursion(Above, 2, 2);
        excursion(Above, 4, 2);
        load_code(0);
        excursion(Above, 3, 2);

        // closed loop through load steps
        start_case("closed_loop");
        load_current = 1e-3;
        force_vout(Inside);
        tm = 1'b1;
        tcode = 7'd10;
        next_cycles(40);
        forcing = 1'b0;
        tm = 1'b0;
        next_cycles(150);
        load_current = 4e-3;
        next_cycles(200);
        load_current = 0.2e-3;
        next_cycles(200);
        load_current = 1e-3;
        next_cycles(100);

        // PD in mid-run clears at once
        start_case("power_down");
        #1.3 pd = 1'b1;
        check_cleared_at_once();
        next_cycles(85);

        // wake at 4 mA and 1.1 V, PD released while CLK is high
        start_case("wake_heavy");
        vdd = 1.1;
        load_current = 4e-3;
        #1 pd = 1'b0;
        next_cycles(250);

        // VOUT held under the approach tap ends the wake-up at its limit
        start_case("wake_limit");
        #1.3 pd = 1'b1;
        force_vout(Deep);
        next_cycles(3);
        pd = 1'b0;
        next_cycles(WakeLimit + 10);
        force_vout(Inside);
        next_cycles(5);

        // every case has made its event
        start_case("coverage");
        for (int index = 0; index < Events; index++) begin
            checks++;
            if (events[index] == 0)
                fail(event_name(index), "1", "0");
        end

        $display("END controller_bench view=%s checks=%0d failures=%0d", view, checks, failures);
        $finish(0);
    end

endmodule
