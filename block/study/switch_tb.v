// Pulse-width and enable-overlap testbench for the clock switch models.
`timescale 1ns/1ps

module switch_tb;

    localparam real HALF_A = 5.0;
    localparam real HALF_B = 6.85;
    localparam integer SHORTER_HALF_PS = 5000;
    localparam integer LIMIT_PS = 4500;        // min_ratio 0.9
    localparam real SETTLE_TIMEOUT = 600.0;
    localparam real RESET_HOLD = 150.0;        // longer than the fixed model's drain and clear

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
    wire a1 = dut.a1;
    wire a2 = dut.a2;
    wire b1 = dut.b1;
    wire b2 = dut.b2;
    wire req_a = dut.req_a;
    wire req_b = dut.req_b;
`endif

    // CLOCKS
    // Each clock falls at its scheduled time and can be moved while its side
    // is idle, to place an edge exactly where a case needs it.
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

    // PULSE MEASUREMENT
    reg armed;                 // first rising edge after reset seen
    reg waiting;               // reset released, rising edge not yet seen
    realtime last_edge;
    integer width_ps, shortest_ps, pulses, timeouts;
    realtime shortest_at;
    reg overlap, clear_while_enabled, unknown;
    reg both_high;
    realtime overlap_since, overlap_ns;
    reg watching;              // enable checks active
    integer passed, failed;

    always @(posedge rst_n) begin
        armed = 0;
        waiting = 1;
    end

    always @(watch_out)
        if (watch_out !== 1'b0 && watch_out !== 1'b1) begin
            if (armed) unknown = 1;
        end else if (armed) begin
            width_ps = $rtoi(($realtime - last_edge) * 1000.0 + 0.5);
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

    task begin_entry;
        begin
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
            ratio = pulses > 0 ? 1.0 * shortest_ps / SHORTER_HALF_PS : 0.0;
            ok = pulses > 0 && shortest_ps >= LIMIT_PS && !overlap && !clear_while_enabled && !unknown && timeouts == 0;
            $display("RESULT %0s min_ratio %.4f shortest_ns %.3f at_ns %.3f pulses %0d overlap %0d overlap_ns %.3f clear_while_enabled %0d unknown %0d timeouts %0d %0s",
                     name, ratio, pulses > 0 ? shortest_ps / 1000.0 : 0.0, shortest_at, pulses,
                     overlap, overlap_ns, clear_while_enabled, unknown, timeouts, ok ? "PASS" : "FAIL");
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

    task release_reset;
        begin
            @(posedge clk_a);
            #1.3;
            watching = 1;
            rst_n = 1;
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
                #200;
            join_any
            disable fork;
        end
    endtask

    task toggle_at_phase(input integer phase);
        begin
            @(negedge clk_b);
            #(phase * 2 * HALF_B / 16 + jitter(0.5));
            sel = !sel;
        end
    endtask

    task reset_pulse(input integer k);
        real low;
        begin
            case (k % 5)
                0: low = 0.5;
                1: low = 2.0;
                2: low = 7.0;
                3: low = 30.0;
                default: low = RESET_HOLD;
            endcase
            if (sel) begin
                @(posedge clk_b);
                #(0.2 + (k / 4) * (2 * HALF_B - 0.4) / 16 + jitter(0.2));
            end else begin
                @(posedge clk_a);
                #(0.2 + (k / 4) * (2 * HALF_A - 0.4) / 16 + jitter(0.2));
            end
            rst_n = 0;
            #(low);
            rst_n = 1;
        end
    endtask

    // CASES AND SWEEPS
    integer k, step, capture_falls;
    realtime start, capture;

    initial begin
        seed = 12;
        passed = 0;
        failed = 0;
        div = 2'd0;
        rst_n = 0;
        sel = 0;
        watching = 0;
        begin_entry;

        // case 1: sel rises just after the clk_a fall that captures A's request
        start_entry(0);
        wait_capture_a;
        start = $realtime;
        fall_b = start + 0.5;
        -> move_b;
        #0.1 sel = 1;
        #300;
        end_entry("case1_sel_after_a_capture");

        // case 2: sel returns to 0 after B's capture, clk_a falls in the handover
        start_entry(1);
        wait_capture_b;
        start = $realtime;
        fall_a = start + 2 * HALF_B + 0.8;
        -> move_a;
        #5 sel = 0;
        #300;
        end_entry("case2_flip_back_in_handover");

        // case 3: rst_n falls while A is selected and clk_a is high
        start_entry(0);
        wait_settled;
        @(posedge clk_a);
        #1 rst_n = 0;
        #(RESET_HOLD);
        end_entry("case3_reset_a_high");

        // same with B
        start_entry(1);
        wait_settled;
        @(posedge clk_b);
        #1 rst_n = 0;
        #(RESET_HOLD);
        end_entry("reset_b_high");

        // rst_n falls as B's request opens, with clk_b and then clk_a falling
        // before the request is removed
        start_entry(0);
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

        // toggles that wait for the switch, 16 phases of clk_b in each direction
        start_entry(0);
        wait_settled;
        for (k = 0; k < 64; k = k + 1) begin
            toggle_at_phase((k / 2) % 16);
            wait_settled;
            #(jitter(20.0));
        end
        end_entry("sweep_toggle");

        // flip-backs, timed from the toggle or from the new side's capture
        start_entry(0);
        wait_settled;
        for (k = 0; k < 64; k = k + 1) begin
            toggle_at_phase((k / 2) % 16);
            if (k % 2 == 0) begin
                #(0.3 + (k / 2) * 2.0 + jitter(1.0));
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
        end_entry("sweep_flipback");

        // resets at phases of the selected clock, steady and in mid-switch
        start_entry(0);
        wait_settled;
        for (k = 0; k < 64; k = k + 1) begin
            if (k % 4 >= 2) begin
                sel = !sel;
                #(3.0 + (k / 4) * 4.0 + jitter(1.0));
            end
            reset_pulse(k);
            wait_settled;
            if (k % 2 == 1) begin
                sel = !sel;
                wait_settled;
            end
        end
        end_entry("sweep_reset");

        // case 1 window: sel from three clk_a periods before A's capture to
        // just after it, against clk_b falls up to 2 ns after the capture
        start_entry(0);
        capture_falls = 0;
        found = 0;
        while (!found) begin
            @(negedge clk_a);
            capture_falls = capture_falls + 1;
            found = req_a === 1'b1 && a1 === 1'b0;
        end
        for (k = 0; k < 32 * 9; k = k + 1) begin
            reset_hold(0);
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
        start_entry(1);
        for (step = 0; step < 41; step = step + 1) begin
            reset_hold(1);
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
    task release_known;
        begin
            rst_n = 0;
            known_out = 0;
            known_en_a = 0;
            known_en_b = 0;
            known_clear_n = 1;
            #20;
            begin_entry;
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

    initial begin
        seed = 12;
        passed = 0;
        failed = 0;
        div = 2'd0;
        rst_n = 0;
        sel = 0;
        watching = 1;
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

        release_known;
        level(1, 5.0); level(0, 1.0); level(1, 5.0); level(0, 20.0);
        end_entry("known_short_low");

        rst_n = 0;
        known_out = 1;
        #20;
        begin_entry;
        rst_n = 1;
        level(1, 1.0); level(0, 1.0); level(1, 5.0); level(0, 5.0); level(1, 5.0); level(0, 20.0);
        end_entry("known_before_first_clock");

        release_known;
        level(1, 5.0); level(0, 5.0);
        known_en_a = 1;
        #2.0 known_en_b = 1;
        #0.1 known_en_a = 0;
        level(1, 5.0); level(0, 20.0);
        end_entry("known_overlap");

        release_known;
        level(1, 5.0); level(0, 5.0); level(1'bx, 1.0); level(1, 5.0); level(0, 20.0);
        end_entry("known_unknown");

        release_known;
        known_en_a = 1;
        level(1, 5.0); level(0, 5.0);
        known_clear_n = 0;
        level(1, 5.0);
        known_en_a = 0;
        level(0, 20.0);
        end_entry("known_clear_while_enabled");

        release_known;
        #50;
        end_entry("known_no_pulses");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end
`endif

    // WATCHDOG
    initial begin
        #1000000;
        $display("watchdog: simulation did not finish");
        $finish(0);
    end

endmodule
