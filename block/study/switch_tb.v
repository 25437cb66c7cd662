// Pulse-width and enable-overlap testbench for the clock switch models.
`timescale 1ns/1ps

module switch_tb;

    localparam real HALF_A = 5.0;
    localparam real HALF_B = 6.85;
    localparam integer SHORTER_HALF_PS = 5000;
    localparam integer LIMIT_PS = 4500;        // min_ratio 0.9
    localparam real SETTLE_TIMEOUT = 600.0;
    localparam real CAPTURE_TIMEOUT = 200.0;
    localparam real RESET_HOLD = 150.0;        // longer than the fixed model's drain and clear

    reg clk_a, clk_b, rst_n, sel;
    reg [1:0] div;
    wire clk_out;

    integer seed;

    // DESIGN
`ifndef KNOWN
`ifdef FIXED
    switch_fixed dut (
`else
    switch_plan dut (
`endif
        .clk_a(clk_a), .clk_b(clk_b), .rst_n(rst_n), .div(div), .sel(sel), .clk_out(clk_out)
    );

    wire watch_out = clk_out;
    wire watch_en_a = dut.en_a;
    wire watch_en_b = dut.en_b;
    wire watch_clear_n = dut.clear_n;
`endif

`include "pulse_checks.vh"

    // ENTRY START AND RESULT
    task begin_entry;
        clear_measurement;
    endtask

    task end_entry(input string name);
        reg ok;
        real ratio;
        begin
            close_overlap;
            ratio = pulses > 0 ? 1.0 * shortest_ps / SHORTER_HALF_PS : 0.0;
            ok = pulses > 0 && shortest_ps >= LIMIT_PS && !overlap && !clear_while_enabled && !unknown && timeouts == 0;
            $display("RESULT %0s min_ratio %.4f shortest_ns %.3f at_ns %.3f pulses %0d overlap %0d overlap_ns %.3f clear_while_enabled %0d unknown %0d timeouts %0d %0s",
                     name, ratio, pulses > 0 ? shortest_ps / 1000.0 : 0.0, shortest_at, pulses,
                     overlap, overlap_ns, clear_while_enabled, unknown, timeouts, ok ? "PASS" : "FAIL");
            count_verdict(ok);
        end
    endtask

`ifndef KNOWN
    // STIMULUS HELPERS
    // Resets between runs of an entry are not under test, so measurement
    // stops before rst_n falls and starts again at the release.
    task reset_hold(input value);
        begin
            watching = 0;
            armed = 0;
            waiting = 0;
            rst_n = 0;
            sel = value;
            #(RESET_HOLD);
        end
    endtask

    // The leftovers of the previous entry are drained before the new one starts
    task start_entry(input value);
        begin
            reset_hold(value);
            begin_entry;
            release_reset;
        end
    endtask

    task wait_capture_a;
        begin
            found = 0;
            while (!found) begin
                @(negedge clk_a);
                found = req_a === 1'b1 && a1 === 1'b0;
            end
        end
    endtask

    // Waits for a rising edge of the selected clock and returns its period
    task rise_of_selected(output real period);
        begin
            if (sel) begin
                @(posedge clk_b);
                period = 2 * HALF_B;
            end else begin
                @(posedge clk_a);
                period = 2 * HALF_A;
            end
        end
    endtask

    // case 3: rst_n falls 1 ns after the selected clock rises, on A and on B
    task entry_reset_high(input value, input string name);
        real period;
        begin
            start_entry(value);
            wait_settled;
            rise_of_selected(period);
            #1 rst_n = 0;
            #(RESET_HOLD);
            end_entry(name);
        end
    endtask

    // CASES AND SWEEPS
    initial begin
        start_bench(2'd0, 0);
        begin_entry;

        sel_after_a_capture;
        #300;
        end_entry("case1_sel_after_a_capture");

        flip_back_in_handover;
        #300;
        end_entry("case2_flip_back_in_handover");

        entry_reset_high(0, "case3_reset_a_high");
        entry_reset_high(1, "reset_b_high");

        entry_reset_at_b_capture;

        start_entry(0);
        wait_settled;
        toggle_sweep(64);
        end_entry("sweep_toggle");

        start_entry(0);
        wait_settled;
        flipback_sweep(1, 64);
        end_entry("sweep_flipback");

        start_entry(0);
        wait_settled;
        reset_sweep(1, 64);
        end_entry("sweep_reset");

        entry_case1_window;
        entry_case2_window;

        finish_bench;
    end
`else
    // MEASUREMENT CHECK ON HAND-MADE WAVEFORMS
    task release_known;
        begin
            hold_known;
            begin_entry;
            rst_n = 1;
            #2;
        end
    endtask

    initial begin
        start_bench(2'd0, 1);
        begin_entry;

        release_known;
        level(1, 5.0); level(0, 5.0); level(1, 4.5); level(0, 5.0); level(1, 5.0); level(0, 20.0);
        end_entry("known_at_limit");

        release_known;
        level(1, 5.0); level(0, 4.499); level(1, 5.0); level(0, 20.0);
        end_entry("known_just_under");

        release_known;
        level(1, 4.6); level(0, 5.0); level(1, 4.8); level(0, 5.0); level(1, 5.0); level(0, 20.0);
        end_entry("known_shortest_first");

        release_known;
        level(1, 4.8); level(0, 5.0); level(1, 4.6); level(0, 5.0); level(1, 5.0); level(0, 20.0);
        end_entry("known_shortest_last");

        known_flag_entries;

        finish_bench;
    end
`endif

    // WATCHDOG
    initial begin
        #1000000;
        $display("watchdog: simulation did not finish");
        $finish(0);
    end

endmodule
