// Testbench of the clkctrl RTL on the functional cell models.
`timescale 1ns/1ps

module clkctrl_tb;

    localparam real HALF_A = 5.0;
    localparam real HALF_B = 6.85;
    localparam integer HALF_A_PS = 5000;
    localparam integer HALF_B_PS = 6850;
    localparam real SETTLE_TIMEOUT = 1000.0;
    localparam real CAPTURE_TIMEOUT = SETTLE_TIMEOUT;
    localparam real RESET_HOLD = 300.0;        // longer than a drain and clear at ratio 8
    localparam integer PERIODS = 8;            // periods checked at each setting

    reg clk_a, clk_b, rst_n, sel;
    reg [1:0] div;
    wire clk_out;

    integer seed;

    // DESIGN
`ifndef KNOWN
    clkctrl dut (
        .clk_a(clk_a), .clk_b(clk_b), .rst_n(rst_n), .div(div), .sel(sel), .clk_out(clk_out)
    );

    wire watch_out = clk_out;
    wire watch_en_a = dut.a2;
    wire watch_en_b = dut.b2;
    wire watch_clear_n = dut.clear_n;
    wire clk_div = dut.clk_div;
`endif

`include "pulse_checks.vh"

    // PERIOD MEASUREMENT
    integer entry_ratio;       // smallest ratio of A in the entry
    integer limit_ps;          // shorter source half-period
    realtime last_rise;
    integer expected_period_ps, periods, period_errors;
    reg have_rise;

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

    // ENTRY START AND RESULT
    task begin_entry(input integer ratio = 1);
        begin
            entry_ratio = ratio;
            limit_ps = ratio * HALF_A_PS < HALF_B_PS ? ratio * HALF_A_PS : HALF_B_PS;
            clear_measurement;
            expected_period_ps = 0;
            periods = 0;
            period_errors = 0;
        end
    endtask

    task end_entry(input string name);
        reg ok;
        real ratio;
        begin
            close_overlap;
            ratio = pulses > 0 ? 1.0 * shortest_ps / limit_ps : 0.0;
            ok = pulses > 0 && shortest_ps >= limit_ps && !overlap && !clear_while_enabled && !unknown
                && timeouts == 0 && period_errors == 0;
            $display("RESULT %0s ratio %0d min_ratio %.4f shortest_ns %.3f at_ns %.3f pulses %0d overlap %0d overlap_ns %.3f clear_while_enabled %0d unknown %0d timeouts %0d periods %0d period_errors %0d %0s",
                     name, entry_ratio, ratio, pulses > 0 ? shortest_ps / 1000.0 : 0.0, shortest_at, pulses,
                     overlap, overlap_ns, clear_while_enabled, unknown, timeouts, periods, period_errors,
                     ok ? "PASS" : "FAIL");
            count_verdict(ok);
        end
    endtask

`ifndef KNOWN
    // STIMULUS HELPERS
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
    task reset_hold(input value, input integer ratio = 1);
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

    task start_entry(input value, input integer ratio = 1);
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

    // ENTRIES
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

    task entry_toggle(input integer ratio, input integer count);
        begin
            start_entry(0, ratio);
            wait_settled;
            toggle_sweep(count);
            check_selected_periods;
            end_entry($sformatf("toggle_ratio_%0d", ratio));
        end
    endtask

    task entry_flipback(input integer ratio, input integer count);
        begin
            start_entry(0, ratio);
            wait_settled;
            flipback_sweep(ratio, count);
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

    task entry_sweep_reset(input integer ratio, input integer count);
        begin
            start_entry(0, ratio);
            wait_settled;
            reset_sweep(ratio, count);
            check_selected_periods;
            end_entry($sformatf("sweep_reset_ratio_%0d", ratio));
        end
    endtask

    initial begin
        start_bench(2'd3, 0);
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

        sel_after_a_capture;
        wait_settled;
        end_entry("case1_sel_after_a_capture");

        flip_back_in_handover;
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

        entry_reset_at_b_capture;

        entry_sweep_reset(1, 64);
        entry_sweep_reset(8, 32);

        entry_case1_window;
        entry_case2_window;

        finish_bench;
    end
`else
    // MEASUREMENT CHECK ON HAND-MADE WAVEFORMS
    task release_known(input integer ratio = 1);
        begin
            hold_known;
            begin_entry(ratio);
            rst_n = 1;
            #2;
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
        start_bench(2'd0, 1);
        begin_entry;

        release_known;
        level(1, 5.0); level(0, 5.0); level(1, 5.0); level(0, 20.0);
        end_entry("known_at_limit");

        release_known;
        level(1, 5.0); level(0, 4.999); level(1, 5.0); level(0, 20.0);
        end_entry("known_just_under");

        release_known(2);
        level(1, 10.0); level(0, 6.85); level(1, 10.0); level(0, 20.0);
        end_entry("known_ratio_2_at_limit");

        release_known(2);
        level(1, 10.0); level(0, 6.849); level(1, 10.0); level(0, 20.0);
        end_entry("known_ratio_2_just_under");

        release_known;
        level(1, 5.2); level(0, 5.6); level(1, 5.4); level(0, 5.6); level(1, 5.6); level(0, 20.0);
        end_entry("known_shortest_first");

        release_known;
        level(1, 5.6); level(0, 5.6); level(1, 5.4); level(0, 5.6); level(1, 5.2); level(0, 20.0);
        end_entry("known_shortest_last");

        known_flag_entries;

        release_known;
        expected_period_ps = 10000;
        have_rise = 0;
        square(PERIODS + 1, 5.0, 5.0);
        expected_period_ps = 0;
        end_entry("known_periods");

        release_known;
        expected_period_ps = 10000;
        have_rise = 0;
        square(4, 5.0, 5.0);
        level(1, 5.0); level(0, 5.001);
        square(4, 5.0, 5.0);
        expected_period_ps = 0;
        end_entry("known_period_off");

        finish_bench;
    end
`endif

    // WATCHDOG
    initial begin
        #5000000;
        $display("watchdog: simulation did not finish");
        $finish(0);
    end

endmodule
