// Testbench of the clkctrl RTL on the functional cell models.
`timescale 1ns/1ps

module clkctrl_tb;

    localparam real HALF_A = 5.0;
    localparam real HALF_B = 6.85;
    localparam integer HALF_A_PS = 5000;
    localparam integer HALF_B_PS = 6850;
    localparam real SETTLE_TIMEOUT = 1000.0;
    localparam real RESET_HOLD = 300.0;        // longer than a drain and clear at ratio 8
    localparam integer PERIODS = 8;            // periods checked at each setting

    reg clk_a, clk_b, rst_n, sel;
    reg [1:0] div;
    wire clk_out;

    integer seed;

    // DESIGN OR KNOWN WAVEFORM
`ifdef KNOWN
    reg known_out, known_en_a, known_en_b, known_clear_n;
    wire watch_out = known_out;
    wire watch_en_a = known_en_a;
    wire watch_en_b = known_en_b;
    wire watch_clear_n = known_clear_n;
    assign clk_out = known_out;
`else
    clkctrl dut (
        .clk_a(clk_a), .clk_b(clk_b), .rst_n(rst_n), .div(div), .sel(sel), .clk_out(clk_out)
    );

    wire watch_out = clk_out;
    wire watch_en_a = dut.a2;
    wire watch_en_b = dut.b2;
    wire watch_clear_n = dut.clear_n;
    wire clk_div = dut.clk_div;
    wire a1 = dut.a1;
    wire a2 = dut.a2;
    wire b1 = dut.b1;
    wire b2 = dut.b2;
    wire req_a = dut.req_a;
    wire req_b = dut.req_b;
`endif

    // CLOCKS
    // Each clock falls at its scheduled time. A case can move the next fall
    // of an idle side's clock to place an edge exactly where it needs it.
    realtime fall_a, fall_b;
    event move_a, move_b;

    initial begin
        clk_a = 0;
        fall_a = 10.0;
        forever begin
            fork
                begin
                    if (fall_a - HALF_A > $realtime) #(fall_a - HALF_A - $realtime);
                    clk_a = 1;
                    #(fall_a - $realtime);
                    clk_a = 0;
                    fall_a = fall_a + 2 * HALF_A;
                end
                @(move_a);
            join_any
            disable fork;
        end
    end

    initial begin
        clk_b = 0;
        fall_b = 11.3;
        forever begin
            fork
                begin
                    if (fall_b - HALF_B > $realtime) #(fall_b - HALF_B - $realtime);
                    clk_b = 1;
                    #(fall_b - $realtime);
                    clk_b = 0;
                    fall_b = fall_b + 2 * HALF_B;
                end
                @(move_b);
            join_any
            disable fork;
        end
    end

    // MEASUREMENT
    integer entry_ratio;       // smallest ratio of A in the entry
    integer limit_ps;          // shorter source half-period
    reg armed;                 // first rising edge after reset seen
    reg waiting;               // reset released, rising edge not yet seen
    realtime last_edge, last_rise;
    integer width_ps, shortest_ps, pulses, timeouts;
    realtime shortest_at;
    reg overlap, clear_while_enabled, unknown;
    reg both_high;
    realtime overlap_since, overlap_ns;
    reg watching;              // enable checks active
    integer expected_period_ps, periods, period_errors;
    reg have_rise;
    integer passed, failed;

    function integer to_ps(input realtime span);
        to_ps = $rtoi(span * 1000.0 + 0.5);
    endfunction

    always @(posedge rst_n) begin
        armed = 0;
        waiting = 1;
    end

    always @(watch_out)
        if (watch_out !== 1'b0 && watch_out !== 1'b1) begin
            if (armed) unknown = 1;
        end else if (armed) begin
            width_ps = to_ps($realtime - last_edge);
            pulses = pulses + 1;
            if (width_ps < shortest_ps) begin
                shortest_ps = width_ps;
                shortest_at = $realtime;
            end
            last_edge = $realtime;
        end else if (waiting && watch_out === 1'b1) begin
            armed = 1;
            waiting = 0;
            last_edge = $realtime;
        end

    always @(posedge watch_out)
        if (watch_out === 1'b1 && expected_period_ps > 0) begin
            if (have_rise) begin
                periods = periods + 1;
                if (to_ps($realtime - last_rise) != expected_period_ps)
                    period_errors = period_errors + 1;
            end
            have_rise = 1;
            last_rise = $realtime;
        end

    always @(watch_en_a or watch_en_b) begin
        if (both_high) overlap_ns = overlap_ns + ($realtime - overlap_since);
        both_high = watching && watch_en_a === 1'b1 && watch_en_b === 1'b1;
        if (both_high) begin
            overlap = 1;
            overlap_since = $realtime;
        end
    end

    always @(watch_clear_n or watch_en_a or watch_en_b)
        if (watching && watch_clear_n === 1'b0 && (watch_en_a === 1'b1 || watch_en_b === 1'b1))
            clear_while_enabled = 1;

    task begin_entry(input integer ratio);
        begin
            entry_ratio = ratio;
            limit_ps = ratio * HALF_A_PS < HALF_B_PS ? ratio * HALF_A_PS : HALF_B_PS;
            both_high = 0;
            armed = 0;
            waiting = 0;
            shortest_ps = 1 << 30;
            shortest_at = 0.0;
            pulses = 0;
            timeouts = 0;
            overlap = 0;
            overlap_ns = 0.0;
            overlap_since = $realtime;
            clear_while_enabled = 0;
            unknown = 0;
            expected_period_ps = 0;
            periods = 0;
            period_errors = 0;
        end
    endtask

    task end_entry(input string name);
        reg ok;
        real ratio;
        begin
            if (both_high) begin
                overlap_ns = overlap_ns + ($realtime - overlap_since);
                overlap_since = $realtime;
            end
            ratio = pulses > 0 ? 1.0 * shortest_ps / limit_ps : 0.0;
            ok = pulses > 0 && shortest_ps >= limit_ps && !overlap && !clear_while_enabled && !unknown
                && timeouts == 0 && period_errors == 0;
            $display("RESULT %0s ratio %0d min_ratio %.4f shortest_ns %.3f at_ns %.3f pulses %0d overlap %0d overlap_ns %.3f clear_while_enabled %0d unknown %0d timeouts %0d periods %0d period_errors %0d %0s",
                     name, entry_ratio, ratio, pulses > 0 ? shortest_ps / 1000.0 : 0.0, shortest_at, pulses,
                     overlap, overlap_ns, clear_while_enabled, unknown, timeouts, periods, period_errors,
                     ok ? "PASS" : "FAIL");
            if (ok) passed = passed + 1;
            else failed = failed + 1;
        end
    endtask

    // Random offset below span, from the fixed seed
    function real jitter(input real span);
        jitter = span * $dist_uniform(seed, 0, 999) / 1000.0;
    endfunction

`ifndef KNOWN
    // STIMULUS HELPERS
    reg found;

    function [1:0] div_code(input integer ratio);
        case (ratio)
            1: div_code = 2'd0;
            2: div_code = 2'd1;
            4: div_code = 2'd2;
            default: div_code = 2'd3;
        endcase
    endfunction

    // Resets between runs of an entry are not under test, so measurement
    // stops before rst_n falls and starts again at the release.
    task reset_hold(input value, input integer ratio);
        begin
            watching = 0;
            armed = 0;
            waiting = 0;
            rst_n = 0;
            sel = value;
            div = div_code(ratio);
            #(RESET_HOLD);
        end
    endtask

    task release_reset;
        begin
            @(posedge clk_a);
            #1.3;
            watching = 1;
            rst_n = 1;
        end
    endtask

    task start_entry(input value, input integer ratio);
        begin
            reset_hold(value, ratio);
            begin_entry(ratio);
            release_reset;
        end
    endtask

    task wait_capture_a;
        begin
            found = 0;
            while (!found) begin
                @(negedge clk_div);
                found = req_a === 1'b1 && a1 === 1'b0;
            end
        end
    endtask

    task wait_capture_b;
        begin
            found = 0;
            while (!found) begin
                @(negedge clk_b);
                found = req_b === 1'b1 && b1 === 1'b0;
            end
        end
    endtask

    task wait_settled;
        begin
            fork
                wait (sel ? (b1 & b2 & !a1 & !a2) === 1'b1 : (a1 & a2 & !b1 & !b2) === 1'b1);
                begin
                    #(SETTLE_TIMEOUT);
                    timeouts = timeouts + 1;
                end
            join_any
            disable fork;
            #30;
        end
    endtask

    // Waits for the first stage of the side that sel now points at, or gives up
    task wait_new_capture;
        begin
            fork
                if (sel) @(posedge b1); else @(posedge a1);
                #(SETTLE_TIMEOUT);
            join_any
            disable fork;
        end
    endtask

    task check_periods(input integer period_ps);
        integer target;
        begin
            expected_period_ps = period_ps;
            have_rise = 0;
            target = periods + PERIODS;
            fork
                wait (periods >= target);
                begin
                    #(SETTLE_TIMEOUT);
                    timeouts = timeouts + 1;
                end
            join_any
            disable fork;
            expected_period_ps = 0;
        end
    endtask

    task check_selected_periods;
        check_periods(sel ? 2 * HALF_B_PS : 2 * entry_ratio * HALF_A_PS);
    endtask

    task toggle_at_phase(input integer phase);
        begin
            @(negedge clk_b);
            #(phase * 2 * HALF_B / 16 + jitter(0.5));
            sel = !sel;
        end
    endtask

    // Waits for a rising edge of the selected clock and returns its period
    task rise_of_selected(output real period);
        begin
            if (sel) begin
                @(posedge clk_b);
                period = 2 * HALF_B;
            end else begin
                @(posedge clk_div);
                period = 2 * HALF_A * entry_ratio;
            end
        end
    endtask

    task reset_pulse(input integer k);
        real low, period;
        begin
            case (k % 5)
                0: low = 0.5;
                1: low = 2.0;
                2: low = 7.0;
                3: low = 30.0;
                default: low = RESET_HOLD;
            endcase
            rise_of_selected(period);
            #(0.2 + (k / 4) * (period - 0.4) / 16 + jitter(0.2));
            rst_n = 0;
            #(low);
            rst_n = 1;
        end
    endtask

    // ENTRIES
    integer k, step, capture_falls;
    realtime start, capture;

    // Every ratio's period on A, then on B, then on A again
    task entry_periods(input integer ratio);
        begin
            start_entry(0, ratio);
            wait_settled;
            check_selected_periods;
            sel = 1;
            wait_settled;
            check_selected_periods;
            sel = 0;
            wait_settled;
            check_selected_periods;
            end_entry($sformatf("periods_ratio_%0d", ratio));
        end
    endtask

    // Toggles that wait for the switch, at 16 phases of clk_b in each direction
    task entry_toggle(input integer ratio, input integer count);
        begin
            start_entry(0, ratio);
            wait_settled;
            for (k = 0; k < count; k = k + 1) begin
                toggle_at_phase((k / 2) % 16);
                wait_settled;
                #(jitter(20.0));
            end
            check_selected_periods;
            end_entry($sformatf("toggle_ratio_%0d", ratio));
        end
    endtask

    // Flip-backs, timed from the toggle or from the new side's capture
    task entry_flipback(input integer ratio, input integer count);
        begin
            start_entry(0, ratio);
            wait_settled;
            for (k = 0; k < count; k = k + 1) begin
                toggle_at_phase((k / 2) % 16);
                if (k % 2 == 0) begin
                    #(0.3 + (k / 2) * 2.0 * ratio + jitter(1.0));
                end else begin
                    wait_new_capture;
                    #(((k / 2) % 16) * 2 * HALF_B / 16 + jitter(0.5));
                end
                sel = !sel;
                wait_settled;
                sel = !sel;
                wait_settled;
                #(jitter(20.0));
            end
            end_entry($sformatf("flipback_ratio_%0d", ratio));
        end
    endtask

    // rst_n falls 1 ns after the selected clock rises, then the block restarts
    task entry_reset_high(input value, input integer ratio);
        real period;
        begin
            start_entry(value, ratio);
            wait_settled;
            rise_of_selected(period);
            #1 rst_n = 0;
            #(RESET_HOLD);
            release_reset;
            wait_settled;
            check_selected_periods;
            end_entry($sformatf("reset_%0s_high_ratio_%0d", value ? "b" : "a", ratio));
        end
    endtask

    // div changes as rst_n falls while A is enabled and its clock is high
    task entry_reset_new_div(input integer from, input integer to);
        real period;
        begin
            reset_hold(0, from);
            begin_entry(from < to ? from : to);
            release_reset;
            wait_settled;
            rise_of_selected(period);
            #1 rst_n = 0;
            div = div_code(to);
            #(RESET_HOLD);
            release_reset;
            wait_settled;
            check_periods(2 * to * HALF_A_PS);
            end_entry($sformatf("reset_div_%0d_to_%0d", from, to));
        end
    endtask

    // Resets at phases of the selected clock, steady and in mid-switch
    task entry_sweep_reset(input integer ratio, input integer count);
        begin
            start_entry(0, ratio);
            wait_settled;
            for (k = 0; k < count; k = k + 1) begin
                if (k % 4 >= 2) begin
                    sel = !sel;
                    #(3.0 + (k / 4) * 4.0 * ratio + jitter(1.0));
                end
                reset_pulse(k);
                wait_settled;
                if (k % 2 == 1) begin
                    sel = !sel;
                    wait_settled;
                end
            end
            check_selected_periods;
            end_entry($sformatf("sweep_reset_ratio_%0d", ratio));
        end
    endtask

    initial begin
        seed = 12;
        passed = 0;
        failed = 0;
        div = 2'd3;
        rst_n = 0;
        sel = 0;
        watching = 0;
        begin_entry(8);

        // power-up at ratio 8, where side A's clock needs the counter
        #(RESET_HOLD);
        if (^{dut.count, dut.ratio, dut.bypass, a1, a2, b1, b2, dut.sel_held, dut.run, dut.clearing} === 1'bx)
            unknown = 1;
        release_reset;
        wait_settled;
        check_selected_periods;
        end_entry("startup");

        entry_periods(1);
        entry_periods(2);
        entry_periods(4);
        entry_periods(8);

        entry_toggle(1, 64);
        entry_toggle(2, 32);
        entry_toggle(4, 32);
        entry_toggle(8, 32);

        entry_flipback(1, 64);
        entry_flipback(4, 32);

        // case 1: sel rises just after the clk_a fall that captures A's request
        start_entry(0, 1);
        wait_capture_a;
        start = $realtime;
        fall_b = start + 0.5;
        -> move_b;
        #0.1 sel = 1;
        wait_settled;
        end_entry("case1_sel_after_a_capture");

        // case 2: sel returns to 0 after B's capture, clk_a falls in the handover
        start_entry(1, 1);
        wait_capture_b;
        start = $realtime;
        fall_a = start + 2 * HALF_B + 0.8;
        -> move_a;
        #5 sel = 0;
        wait_settled;
        end_entry("case2_flip_back_in_handover");

        entry_reset_high(0, 1);
        entry_reset_high(0, 2);
        entry_reset_high(0, 4);
        entry_reset_high(0, 8);
        entry_reset_high(1, 1);
        entry_reset_high(1, 8);

        entry_reset_new_div(8, 1);
        entry_reset_new_div(1, 8);

        // rst_n falls as B's request opens, with clk_b and then clk_a falling
        // before the request is removed
        start_entry(0, 1);
        wait_settled;
        sel = 1;
        wait (req_b === 1'b1);
        start = $realtime;
        rst_n = 0;
        fall_b = start + 0.3;
        -> move_b;
        fall_a = start + 0.5;
        -> move_a;
        #(RESET_HOLD);
        end_entry("reset_at_b_capture");

        entry_sweep_reset(1, 64);
        entry_sweep_reset(8, 32);

        // case 1 window: sel from three clk_a periods before A's capture to
        // just after it, against clk_b falls up to 2 ns after the capture
        start_entry(0, 1);
        capture_falls = 0;
        found = 0;
        while (!found) begin
            @(negedge clk_a);
            capture_falls = capture_falls + 1;
            found = req_a === 1'b1 && a1 === 1'b0;
        end
        for (k = 0; k < 32 * 9; k = k + 1) begin
            reset_hold(0, 1);
            release_reset;
            capture = fall_a + (capture_falls - 1) * 2 * HALF_A;
            fall_b = capture + (k % 9) * 0.25;
            -> move_b;
            if (capture + (k / 9) - 30.0 > $realtime) #(capture + (k / 9) - 30.0 - $realtime);
            sel = 1;
            wait_settled;
        end
        end_entry("sweep_case1_window");

        // case 2 window: clk_a falls from 1 ns before to 3 ns after the clk_b
        // fall that follows B's capture, with sel back to 0 in between
        start_entry(1, 1);
        for (step = 0; step < 41; step = step + 1) begin
            reset_hold(1, 1);
            release_reset;
            wait_capture_b;
            start = $realtime;
            fall_a = start + 2 * HALF_B - 1.0 + step * 0.1;
            -> move_a;
            #5 sel = 0;
            wait_settled;
        end
        end_entry("sweep_case2_window");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end
`else
    // MEASUREMENT CHECK ON HAND-MADE WAVEFORMS
    task release_known(input integer ratio);
        begin
            rst_n = 0;
            known_out = 0;
            known_en_a = 0;
            known_en_b = 0;
            known_clear_n = 1;
            #20;
            begin_entry(ratio);
            rst_n = 1;
            #2;
        end
    endtask

    task level(input value, input real time_ns);
        begin
            known_out = value;
            #(time_ns);
        end
    endtask

    task square(input integer count, input real high_ns, input real low_ns);
        integer n;
        for (n = 0; n < count; n = n + 1) begin
            level(1, high_ns);
            level(0, low_ns);
        end
    endtask

    initial begin
        seed = 12;
        passed = 0;
        failed = 0;
        div = 2'd0;
        rst_n = 0;
        sel = 0;
        watching = 1;
        begin_entry(1);

        release_known(1);
        level(1, 5.0); level(0, 5.0); level(1, 5.0); level(0, 20.0);
        end_entry("known_at_limit");

        release_known(1);
        level(1, 5.0); level(0, 4.999); level(1, 5.0); level(0, 20.0);
        end_entry("known_just_under");

        release_known(2);
        level(1, 10.0); level(0, 6.85); level(1, 10.0); level(0, 20.0);
        end_entry("known_ratio_2_at_limit");

        release_known(2);
        level(1, 10.0); level(0, 6.849); level(1, 10.0); level(0, 20.0);
        end_entry("known_ratio_2_just_under");

        release_known(1);
        level(1, 5.2); level(0, 5.6); level(1, 5.4); level(0, 5.6); level(1, 5.6); level(0, 20.0);
        end_entry("known_shortest_first");

        release_known(1);
        level(1, 5.6); level(0, 5.6); level(1, 5.4); level(0, 5.6); level(1, 5.2); level(0, 20.0);
        end_entry("known_shortest_last");

        release_known(1);
        level(1, 5.0); level(0, 1.0); level(1, 5.0); level(0, 20.0);
        end_entry("known_short_low");

        // a glitch before the first full clock is ignored
        rst_n = 0;
        known_out = 1;
        #20;
        begin_entry(1);
        rst_n = 1;
        level(1, 1.0); level(0, 1.0); level(1, 5.0); level(0, 5.0); level(1, 5.0); level(0, 20.0);
        end_entry("known_before_first_clock");

        release_known(1);
        level(1, 5.0); level(0, 5.0);
        known_en_a = 1;
        #2.0 known_en_b = 1;
        #0.1 known_en_a = 0;
        level(1, 5.0); level(0, 20.0);
        end_entry("known_overlap");

        release_known(1);
        level(1, 5.0); level(0, 5.0); level(1'bx, 1.0); level(1, 5.0); level(0, 20.0);
        end_entry("known_unknown");

        release_known(1);
        known_en_a = 1;
        level(1, 5.0); level(0, 5.0);
        known_clear_n = 0;
        level(1, 5.0);
        known_en_a = 0;
        level(0, 20.0);
        end_entry("known_clear_while_enabled");

        release_known(1);
        #50;
        end_entry("known_no_pulses");

        release_known(1);
        expected_period_ps = 10000;
        have_rise = 0;
        square(PERIODS + 1, 5.0, 5.0);
        expected_period_ps = 0;
        end_entry("known_periods");

        release_known(1);
        expected_period_ps = 10000;
        have_rise = 0;
        square(4, 5.0, 5.0);
        level(1, 5.0); level(0, 5.001);
        square(4, 5.0, 5.0);
        expected_period_ps = 0;
        end_entry("known_period_off");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end
`endif

    // WATCHDOG
    initial begin
        #5000000;
        $display("watchdog: simulation did not finish");
        $finish(0);
    end

endmodule
