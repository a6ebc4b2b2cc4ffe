`timescale 1ns / 1ps

// Self-checking testbench for trim_sar with a behavioural reference pixel
module tb_trim_sar;

    localparam real PERIOD_NS    = 10.0;
    localparam real AIM_NS       = 4000.0;
    localparam real GAIN         = 1.1;
    localparam real KEEP_NS      = 3950.0;
    localparam real AMBIGUOUS_NS = 15.0;
    localparam int  WAIT_LIMIT   = 20000;
    localparam int  HISTORY      = 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       event_n = 1'b1;
    logic [4:0] code;
    logic       busy;
    logic       done;
    logic       range_error;

    trim_sar dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .event_n     (event_n),
        .code        (code),
        .busy        (busy),
        .done        (done),
        .range_error (range_error)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Bookkeeping
    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;
    int monitor_errors = 0;
    bit reset_seen = 1'b0;

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic int unknown_bits();
        logic [7:0] outputs;
        int count;
        outputs = {code, busy, done, range_error};
        count = 0;
        for (int i = 0; i < 8; i++)
            if ($isunknown(outputs[i])) count++;
        return count;
    endfunction

    // Behavioural reference pixel
    // The reset that starts each interval samples code 1 ns after the falling edge, before the
    // controller can react, so a code change only takes effect one interval late as on the chip.
    real center = 15.5;
    real pulse_ns = 3.0;
    real first_ns = 1000.0;
    bit  pixel_on = 1'b0;
    int  pixel_events = 0;
    int  level = 0;
    real event_time[HISTORY];
    int  event_level[HISTORY];

    function automatic real interval_ns(input int at_code);
        return AIM_NS * (1.0 + GAIN * (center - at_code) / 31.0);
    endfunction

    always @(posedge pixel_on) begin : pixel
        pixel_events = 0;
        level = code;
        #(first_ns);
        forever begin
            event_n = 1'b0;
            event_time[pixel_events % HISTORY] = $realtime;
            #1.0;
            level = code;
            event_level[pixel_events % HISTORY] = level;
            pixel_events++;
            #(pulse_ns - 1.0);
            event_n = 1'b1;
            #(interval_ns(level) - pulse_ns);
        end
    end

    // Wait a cycle after the disable, so that the pixel block is armed again before pixel_on rises
    task automatic pixel_stop();
        pixel_on = 1'b0;
        disable pixel;
        event_n = 1'b1;
        @(negedge clk);
    endtask

    // Registered events
    int registered = 0;

    int interval_count = 0;

    always @(dut.event_seen)
        if (rst_n && reset_seen) registered++;

    always @(posedge clk)
        if (dut.event_now === 1'b1) interval_count = dut.count;

    // Output monitor
    logic [4:0] code_last;
    logic       busy_last;

    always @(negedge clk) begin
        if (reset_seen) begin
            if (unknown_bits() != 0) begin
                unknown_outputs += unknown_bits();
                monitor_errors++;
                $display("FAIL at %0.1f ns: unknown output bits", $realtime);
            end
            if (busy && done) begin
                monitor_errors++;
                $display("FAIL at %0.1f ns: busy and done together", $realtime);
            end
            if (range_error && !done) begin
                monitor_errors++;
                $display("FAIL at %0.1f ns: range_error without done", $realtime);
            end

            // Trial codes move only at even events, within the synchroniser's delay
            if (rst_n && busy_last && code !== code_last) begin
                if (pixel_events == 0 || pixel_events % 2 != 0 || pixel_events > 10 ||
                    $realtime - event_time[(pixel_events - 1) % HISTORY] > 4.0 * PERIOD_NS) begin
                    monitor_errors++;
                    $display("FAIL at %0.1f ns: code moved to %0d after pixel event %0d",
                             $realtime, code, pixel_events);
                end
            end
        end
        code_last = code;
        busy_last = busy;
    end

    // Reset
    task automatic check_cleared(input string when);
        int unknown;
        unknown = unknown_bits();
        unknown_outputs += unknown;
        check(unknown == 0, {"no unknown output ", when});
        check(code === 5'd0 && busy === 1'b0 && done === 1'b0 && range_error === 1'b0,
              {"outputs cleared ", when});
        check(dut.event_toggle === 1'b0 && dut.event_sync === 2'b00 && dut.event_seen === 1'b0,
              {"event capture cleared ", when});
        check(dut.count === '0 && dut.state === dut.IDLE && dut.trial === 5'd0 &&
              dut.start_last === 1'b0, {"search state cleared ", when});
    endtask

    task automatic reset_pulse(input real offset_ns);
        @(posedge clk);
        #(offset_ns);
        rst_n = 1'b0;
        #0.5;
        check_cleared("during reset");
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        reset_seen = 1'b1;
        #1.0;
        check_cleared("after reset");
    endtask

    // Expected search result
    function automatic int expected_code();
        int result;
        result = 0;
        for (int c = 0; c < 32; c++)
            if (interval_ns(c) > KEEP_NS) result = c;
        return result;
    endfunction

    function automatic bit ambiguous();
        for (int c = 0; c < 32; c++)
            if (interval_ns(c) > KEEP_NS - AMBIGUOUS_NS && interval_ns(c) < KEEP_NS + AMBIGUOUS_NS)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic wait_cycles_for_events(input int count, output bit reached);
        int cycles;
        cycles = 0;
        while (pixel_events < count && cycles < WAIT_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        reached = pixel_events >= count;
    endtask

    // One search against the pixel
    // hold_start keeps start high through the whole case, and a second start pulse in the
    // middle of the search must be ignored.
    task automatic trim_case(input int index, input real pixel_center, input real pulse,
                             input bit with_reset, input bit hold_start, input bit second_start);
        int expected;
        int cycles;
        int registered_before;
        int final_code;
        bit reached;
        real done_time;
        string label;

        label = $sformatf("case %0d (center %0.3f, %0.0f ns pulses)", index, pixel_center, pulse);
        pixel_stop();
        center = pixel_center;
        pulse_ns = pulse;
        first_ns = 600.0 + 37.3 * (index % 40);
        expected = expected_code();
        check(!ambiguous(), {label, ": no code within the ambiguous band of the threshold"});

        if (with_reset) reset_pulse(1.3 + 0.29 * (index % 30));
        registered_before = registered;

        pixel_on = 1'b1;
        repeat (5) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        if (!hold_start) start = 1'b0;
        @(negedge clk);
        check(busy === 1'b1 && done === 1'b0 && range_error === 1'b0 && code === 5'b10000,
              {label, ": search starts at code 16 with busy"});

        cycles = 0;
        while (done !== 1'b1 && cycles < WAIT_LIMIT) begin
            @(negedge clk);
            cycles++;
            if (second_start && pixel_events == 5 && !hold_start && !start) begin
                start = 1'b1;
                @(negedge clk);
                start = 1'b0;
                second_start = 1'b0;
            end
        end
        done_time = $realtime;
        check(done === 1'b1, {label, ": done within the cycle limit"});
        if (done !== 1'b1) return;

        final_code = code;
        check(code == expected, $sformatf("%s: final code %0d, expected %0d", label, code, expected));
        check(range_error === (expected == 0 || expected == 31),
              $sformatf("%s: range_error %b at code %0d", label, range_error, code));
        check(pixel_events == 11, $sformatf("%s: done after event 11, seen %0d", label, pixel_events));
        check(done_time - event_time[(pixel_events - 1) % HISTORY] <= 4.0 * PERIOD_NS,
              {label, ": done within the synchroniser delay of its event"});
        check(event_level[10] == final_code, {label, ": reset at done's event applies the final code"});
        if (expected > 0 && expected < 31)
            check(interval_ns(final_code) > KEEP_NS && interval_ns(final_code) < KEEP_NS + AIM_NS * GAIN / 31.0,
                  $sformatf("%s: trimmed interval %0.1f ns within one LSB above the threshold",
                            label, interval_ns(final_code)));

        // Two intervals after done
        wait_cycles_for_events(13, reached);
        check(reached, {label, ": two events after done's event"});
        if (!reached) return;
        check(event_level[11] == final_code && event_level[12] == final_code,
              {label, ": levels after done are the final code"});
        check(event_time[11] - event_time[10] - interval_ns(final_code) < 0.01 &&
              event_time[11] - event_time[10] - interval_ns(final_code) > -0.01,
              {label, ": interval from done's event at the final code"});
        check(event_time[12] - event_time[11] - interval_ns(final_code) < 0.01 &&
              event_time[12] - event_time[11] - interval_ns(final_code) > -0.01,
              $sformatf("%s: interval after done %0.2f ns at the final code",
                        label, event_time[12] - event_time[11]));
        check(done === 1'b1 && busy === 1'b0 && code == final_code, {label, ": outputs hold after done"});

        repeat (4) @(negedge clk);
        check(registered - registered_before == pixel_events,
              $sformatf("%s: %0d events registered for %0d pixel events",
                        label, registered - registered_before, pixel_events));
        start = 1'b0;
    endtask

    // Short events at many clock phases
    task automatic phase_sweep(input real width_ns, input int phases);
        int registered_before;
        int count;
        int missed;
        int doubled;
        int count_errors;
        real fall_time;
        real last_fall;
        real spacing;

        pixel_stop();
        reset_pulse(2.1);
        missed = 0;
        doubled = 0;
        count_errors = 0;
        last_fall = 0.0;
        for (int i = 0; i < phases; i++) begin
            repeat (29) @(posedge clk);
            #(PERIOD_NS * i / phases);
            registered_before = registered;
            fall_time = $realtime;
            event_n = 1'b0;
            #(width_ns);
            event_n = 1'b1;
            repeat (5) @(posedge clk);
            count = interval_count;
            if (registered - registered_before < 1) missed++;
            if (registered - registered_before > 1) doubled++;
            if (i > 0) begin
                spacing = fall_time - last_fall;
                if (count * PERIOD_NS - spacing > PERIOD_NS + 0.01 ||
                    spacing - count * PERIOD_NS > PERIOD_NS + 0.01) count_errors++;
            end
            last_fall = fall_time;
        end
        check(missed == 0, $sformatf("%0.1f ns events at %0d phases: %0d missed", width_ns, phases, missed));
        check(doubled == 0, $sformatf("%0.1f ns events at %0d phases: %0d counted twice", width_ns, phases, doubled));
        check(count_errors == 0, $sformatf("%0.1f ns events at %0d phases: %0d intervals off by more than a cycle",
                                           width_ns, phases, count_errors));
    endtask

    // Reset in the middle of a search, with the pixel still firing
    task automatic reset_mid_search();
        int during;
        bit reached;

        pixel_stop();
        reset_pulse(3.7);
        center = 20.148;
        pulse_ns = 2.0;
        first_ns = 900.0;
        pixel_on = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait_cycles_for_events(6, reached);
        check(reached, "pixel reaches event 6 before the mid-search reset");
        #(1234.56);
        rst_n = 1'b0;
        #0.5;
        check_cleared("in the middle of a search");
        during = registered;
        wait_cycles_for_events(pixel_events + 1, reached);
        repeat (5) @(posedge clk);
        check(reached && registered == during && dut.event_toggle === 1'b0,
              "events while rst_n is low are not registered");
        @(negedge clk);
        rst_n = 1'b1;
        #1.0;
        check_cleared("after the mid-search reset");
        pixel_stop();
    endtask

    // Sequence
    initial begin
        int index;
        real fractions[3];
        real pulses[4];

        fractions[0] = 0.148;
        fractions[1] = -0.15;
        fractions[2] = 0.45;
        pulses[0] = 2.0;
        pulses[1] = 3.0;
        pulses[2] = 5.0;
        pulses[3] = 10.0;

        #3.3;
        rst_n = 1'b0;
        #1.0;
        check_cleared("at power-up reset");
        #20.0;
        rst_n = 1'b1;
        reset_seen = 1'b1;

        phase_sweep(2.0, 64);
        phase_sweep(3.0, 53);
        reset_mid_search();

        index = 0;
        for (int target = 0; target < 32; target++) begin
            trim_case(index, target + fractions[target % 3], pulses[target % 4],
                      target % 4 != 1, target % 5 == 2, target % 7 == 3);
            index++;
        end
        trim_case(index++, -3.0, 2.0, 1'b1, 1'b0, 1'b0);
        trim_case(index++, -0.6, 3.0, 1'b0, 1'b0, 1'b0);
        trim_case(index++, 40.0, 2.0, 1'b1, 1'b0, 1'b0);
        trim_case(index++, 31.5, 10.0, 1'b0, 1'b1, 1'b0);

        pixel_stop();
        check(monitor_errors == 0, $sformatf("output monitor: %0d violations", monitor_errors));

        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "trim_sar testbench failed");
        $finish(0);
    end

endmodule
