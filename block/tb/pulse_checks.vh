// Clocks, pulse checks and common entries of the clock switch testbenches.

// Include inside the testbench module, after the dut and its watch wires. The module
// declares the localparams used here and its own begin_entry, end_entry, start_entry,
// reset_hold, wait_capture_a and rise_of_selected.

    // KNOWN WAVEFORM OR DESIGN STAGES
`ifdef KNOWN
    reg known_out, known_en_a, known_en_b, known_clear_n;
    wire watch_out = known_out;
    wire watch_en_a = known_en_a;
    wire watch_en_b = known_en_b;
    wire watch_clear_n = known_clear_n;
    assign clk_out = known_out;
`else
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

`define PULSE_CLOCK(clk, fall, move, half, first_fall) \
    initial begin \
        clk = 0; \
        fall = first_fall; \
        forever begin \
            fork \
                begin \
                    if (fall - half > $realtime) #(fall - half - $realtime); \
                    clk = 1; \
                    #(fall - $realtime); \
                    clk = 0; \
                    fall = fall + 2 * half; \
                end \
                @(move); \
            join_any \
            disable fork; \
        end \
    end

    `PULSE_CLOCK(clk_a, fall_a, move_a, HALF_A, 10.0)
    `PULSE_CLOCK(clk_b, fall_b, move_b, HALF_B, 11.3)
`undef PULSE_CLOCK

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

    task clear_measurement;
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

    // Adds an overlap still open at the end of the entry
    task close_overlap;
        if (both_high) begin
            overlap_ns = overlap_ns + ($realtime - overlap_since);
            overlap_since = $realtime;
        end
    endtask

    task count_verdict(input ok);
        if (ok) passed = passed + 1;
        else failed = failed + 1;
    endtask

    // Random offset below span, from the fixed seed
    function real jitter(input real span);
        jitter = span * $dist_uniform(seed, 0, 999) / 1000.0;
    endfunction

    // BENCH START AND END
    task start_bench(input [1:0] first_div, input watch);
        begin
            seed = 12;
            passed = 0;
            failed = 0;
            div = first_div;
            rst_n = 0;
            sel = 0;
            watching = watch;
        end
    endtask

    task finish_bench;
        begin
            $display("%0d passed, %0d failed", passed, failed);
            $finish(0);
        end
    endtask

`ifndef KNOWN
    // STIMULUS HELPERS
    reg found;
    integer k, step, capture_falls;
    realtime start, capture;

    task release_reset;
        begin
            @(posedge clk_a);
            #1.3;
            watching = 1;
            rst_n = 1;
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
                #(CAPTURE_TIMEOUT);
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

    // rst_n pulse at a phase of the selected clock, from a 0.5 ns glitch to a full hold
    task reset_pulse(input integer index);
        real low, period;
        begin
            case (index % 5)
                0: low = 0.5;
                1: low = 2.0;
                2: low = 7.0;
                3: low = 30.0;
                default: low = RESET_HOLD;
            endcase
            rise_of_selected(period);
            #(0.2 + (index / 4) * (period - 0.4) / 16 + jitter(0.2));
            rst_n = 0;
            #(low);
            rst_n = 1;
        end
    endtask

    // SWEEPS
    // Toggles that wait for the switch, at 16 phases of clk_b in each direction
    task toggle_sweep(input integer count);
        for (k = 0; k < count; k = k + 1) begin
            toggle_at_phase((k / 2) % 16);
            wait_settled;
            #(jitter(20.0));
        end
    endtask

    // Flip-backs, timed from the toggle or from the new side's capture
    task flipback_sweep(input integer ratio, input integer count);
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
    endtask

    // Resets at phases of the selected clock, steady and in mid-switch
    task reset_sweep(input integer ratio, input integer count);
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
    endtask

    // REVIEW CASES
    // Case 1 and case 2 stop after the stimulus, so each bench chooses how
    // long to watch the switch before it reports.

    // case 1: sel rises just after the clk_a fall that captures A's request
    task sel_after_a_capture;
        begin
            start_entry(0);
            wait_capture_a;
            start = $realtime;
            fall_b = start + 0.5;
            -> move_b;
            #0.1 sel = 1;
        end
    endtask

    // case 2: sel returns to 0 after B's capture, clk_a falls in the handover
    task flip_back_in_handover;
        begin
            start_entry(1);
            wait_capture_b;
            start = $realtime;
            fall_a = start + 2 * HALF_B + 0.8;
            -> move_a;
            #5 sel = 0;
        end
    endtask

    // rst_n falls as B's request opens, with clk_b and then clk_a falling
    // before the request is removed
    task entry_reset_at_b_capture;
        begin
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
        end
    endtask

    // case 1 window: sel from three clk_a periods before A's capture to
    // just after it, against clk_b falls up to 2 ns after the capture
    task entry_case1_window;
        begin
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
        end
    endtask

    // case 2 window: clk_a falls from 1 ns before to 3 ns after the clk_b
    // fall that follows B's capture, with sel back to 0 in between
    task entry_case2_window;
        begin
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
        end
    endtask
`else
    // HAND-MADE WAVEFORMS
    // Known waveform idle and rst_n held low, ahead of an entry
    task hold_known;
        begin
            rst_n = 0;
            known_out = 0;
            known_en_a = 0;
            known_en_b = 0;
            known_clear_n = 1;
            #20;
        end
    endtask

    task level(input value, input real time_ns);
        begin
            known_out = value;
            #(time_ns);
        end
    endtask

    // Short low, early glitch, overlap, X, clear while enabled and no pulses
    task known_flag_entries;
        begin
            release_known;
            level(1, 5.0); level(0, 1.0); level(1, 5.0); level(0, 20.0);
            end_entry("known_short_low");

            // a glitch before the first full clock is ignored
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
        end
    endtask
`endif
