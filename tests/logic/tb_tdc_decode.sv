// TDC decode testbench

`timescale 1ps / 1ps

module tb_tdc_decode;

    localparam int Period = 3200;
    localparam int Settle = 12;

    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20)
                $display("  mismatch: %s", what);
        end
    endtask

    // Bank under test
    logic [7:0] phase;
    logic [3:0] sample_a, sample_b, sample_c;
    logic [7:0] bank_code;

    tdc_bank bank (
        .phase    (phase),
        .sample_a (sample_a),
        .sample_b (sample_b),
        .sample_c (sample_c),
        .code     (bank_code)
    );

    // Decoder under test
    logic               clk_ref = 0;
    logic               rst_n;
    logic [41:0]        raw = '0;
    logic               valid;
    logic signed [11:0] error;
    logic [7:0]         start_code, stop_code, delta, magnitude;
    logic               sign;
    logic               restart = 0;
    logic [7:0]         period_steps;

    tdc_decode decode (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .raw          (raw),
        .restart      (restart),
        .valid        (valid),
        .error        (error),
        .start_code   (start_code),
        .stop_code    (stop_code),
        .delta        (delta),
        .sign         (sign),
        .magnitude    (magnitude),
        .period_steps (period_steps)
    );

    always #(Period / 2) clk_ref = ~clk_ref;

    // Ideal phase bits of a state
    function automatic logic [7:0] phase_bits(input int state);
        if (state <= 8)
            return 8'((1 << state) - 1);
        return 8'hFF & ~8'((1 << (state - 8)) - 1);
    endfunction

    // Reference magnitude and error
    function automatic int magnitude_of(input int d);
        if (d <= 2 || d >= 240)
            return 0;
        if (d - 2 > 140)
            return 140;
        return d - 2;
    endfunction

    function automatic int error_of(input int d, input bit positive);
        int m;
        m = magnitude_of(d);
        if (m == 0)
            return positive ? 1 : -1;
        return positive ? 8 * m : -8 * m;
    endfunction

    // Raw word with settled counter samples
    function automatic logic [41:0] word(input int start, input int stop, input bit positive);
        logic [19:0] start_bank, stop_bank;
        start_bank = {4'(start >> 4), 4'(start >> 4), 4'(start >> 4), phase_bits(start % 16)};
        stop_bank = {4'(stop >> 4), 4'(stop >> 4), 4'(stop >> 4), phase_bits(stop % 16)};
        return {1'b0, positive, stop_bank, start_bank};
    endfunction

    // Load one word with a done pulse at a given offset after a clk_ref edge
    task automatic strobe(input logic [41:0] value, input int offset);
        @(posedge clk_ref);
        #(offset);
        raw = value;
        #1 raw[41] = 1'b1;
        #150 raw[41] = 1'b0;
    endtask

    // Phase states against the bit convention
    task automatic test_phase_states;
        int ones, expected;
        $display("phase states");
        sample_a = 0;
        sample_b = 0;
        sample_c = 0;
        for (int state = 0; state < 16; state++) begin
            phase = phase_bits(state);
            #1;
            check(bank_code == 8'(state), $sformatf("state %0d read as %0d", state, bank_code));
        end

        // Every pattern, bubbles included
        for (int bits = 0; bits < 256; bits++) begin
            phase = 8'(bits);
            ones = $countones(phase);
            if (phase[0])
                expected = ones;
            else
                expected = (ones == 0) ? 0 : 16 - ones;
            #1;
            check(bank_code[3:0] == 4'(expected),
                  $sformatf("pattern %08b read as %0d, expected %0d", phase, bank_code[3:0], expected));
        end
    endtask

    // Majority table across the ring cycle
    // Time runs in quarter steps from the phase sampling instant E. Samples
    // are taken at E, E + 5 and E + 10 steps, and a counter output is taken
    // as unknown for 3 steps after each ring wrap.
    int seen [6][16];

    function automatic int sample_state(input int t, input int previous_wrap, input int next_wrap);
        if (t - previous_wrap <= Settle)
            return -1;
        if (t < next_wrap)
            return 0;
        if (t <= next_wrap + Settle)
            return -1;
        return 1;
    endfunction

    task automatic test_majority_table;
        int times [3];
        int states [3];
        int previous_wrap, next_wrap, mid, row, cases;
        logic [3:0] values [3];
        times = '{0, 20, 40};
        cases = 0;
        $display("majority table across phase states");
        for (int count = 0; count < 16; count++)
        for (int state = 0; state < 16; state++)
        for (int quarter = 0; quarter < 4; quarter++) begin
            previous_wrap = -(4 * state + quarter);
            next_wrap = 64 + previous_wrap;
            mid = -1;
            for (int k = 0; k < 3; k++) begin
                states[k] = sample_state(times[k], previous_wrap, next_wrap);
                if (states[k] < 0)
                    mid = k;
            end
            for (int glitch = 0; glitch < 16; glitch++) begin
                if (mid < 0 && glitch > 0)
                    break;
                for (int k = 0; k < 3; k++)
                    values[k] = (states[k] < 0) ? 4'(glitch) : 4'(count + states[k]);

                // Name the table row
                if (mid >= 0)
                    row = 3 + mid;
                else if (states[1] == 1)
                    row = 2;
                else if (states[2] == 1)
                    row = 1;
                else
                    row = 0;
                seen[row][state]++;

                phase = phase_bits(state);
                sample_a = values[0];
                sample_b = values[1];
                sample_c = values[2];
                #1;
                cases++;
                check(bank_code == {4'(count), 4'(state)},
                      $sformatf("row %0d, state %0d, samples %0d %0d %0d: code %0d, expected %0d",
                                row + 1, state, values[0], values[1], values[2], bank_code,
                                16 * count + state));
            end
        end
        $display("  %0d sample sets", cases);
    endtask

    task automatic report_rows;
        string names [6];
        string states;
        names = '{"N N N", "N N N+1", "N N+1 N+1", "err N N", "N err N+1", "N N err"};
        for (int row = 0; row < 6; row++) begin
            states = "";
            for (int state = 0; state < 16; state++)
                if (seen[row][state] > 0)
                    states = {states, $sformatf(" %0d", state)};
            $display("  row %0d (%s) at states:%s", row + 1, names[row], states);
            check(states != "", $sformatf("row %0d never occurred", row + 1));
        end
    endtask

    // Codes, wrap, clamp and sign through the holding registers
    task automatic test_codes;
        int start, stop, d;
        $display("codes near the wrap and the clamp, both signs");
        rst_n = 0;
        #(Period);
        rst_n = 1;

        // Discard two results
        strobe(word(0, 50, 1'b1), 500);
        strobe(word(0, 50, 1'b1), 500);
        for (int d_index = 0; d_index < 256; d_index++)
        for (int positive = 0; positive < 2; positive++) begin
            d = d_index;
            start = (37 * d_index + 11 * positive + 250) % 256;
            stop = (start + d) % 256;
            strobe(word(start, stop, positive[0]), 500);
            @(posedge clk_ref);
            #10;
            check(valid, $sformatf("no valid result for d %0d", d));
            check(start_code == 8'(start) && stop_code == 8'(stop) && delta == 8'(d),
                  $sformatf("codes %0d %0d %0d, expected %0d %0d %0d", start_code, stop_code,
                            delta, start, stop, d));
            check(sign == positive[0], $sformatf("sign %0d for %0d", sign, positive));
            check(period_steps == 8'(d - 2),
                  $sformatf("d %0d: period read %0d, expected %0d", d, period_steps, 8'(d - 2)));
            check(magnitude == 8'(magnitude_of(d)),
                  $sformatf("d %0d: magnitude %0d, expected %0d", d, magnitude, magnitude_of(d)));
            check(int'(error) == error_of(d, positive[0]),
                  $sformatf("d %0d sign %0d: error %0d, expected %0d", d, positive, error,
                            error_of(d, positive[0])));
        end
    endtask

    // Named corner cases
    task automatic test_named(input int start, input int stop, input bit positive,
                              input int expected, input string what);
        strobe(word(start, stop, positive), 500);
        @(posedge clk_ref);
        #10;
        $display("  %-26s start %3d stop %3d sign %0d: error %0d eighths", what, start, stop,
                 positive, error);
        check(valid && int'(error) == expected, $sformatf("%s: error %0d, expected %0d", what,
              error, expected));
    endtask

    task automatic test_corners;
        $display("named cases");
        test_named(250, 4, 1'b1, 64, "across the wrap");
        test_named(5, 3, 1'b1, 1, "stop early, in-step +");
        test_named(5, 3, 1'b0, -1, "stop early, in-step -");
        test_named(100, 102, 1'b1, 1, "two-step stop delay");
        test_named(100, 103, 1'b0, -8, "one step");
        test_named(0, 142, 1'b1, 1120, "at the clamp");
        test_named(0, 143, 1'b0, -1120, "past the clamp");
        test_named(0, 239, 1'b1, 1120, "last clamped code");
        test_named(0, 240, 1'b1, 1, "first early code");
    endtask

    // Every result is taken once, in order, wherever done falls
    int  stream_expected [64];
    int  stream_loaded;
    int  stream_taken;
    bit  stream_on = 0;

    always @(posedge clk_ref) begin
        if (stream_on) begin
            #1;
            if (valid) begin
                check(stream_taken < stream_loaded, "result without a done");
                check(int'(error) == stream_expected[stream_taken],
                      $sformatf("stream result %0d: error %0d, expected %0d", stream_taken,
                                error, stream_expected[stream_taken]));
                stream_taken++;
            end
        end
    end

    task automatic test_stream(input int offset);
        $display("one result a cycle, done %0d ps after clk_ref", offset);
        rst_n = 0;
        #(Period);
        rst_n = 1;
        stream_loaded = 0;
        stream_taken = 0;
        stream_on = 1;
        for (int n = 0; n < 24; n++) begin
            if (n >= 2) begin
                stream_expected[stream_loaded] = error_of(10 + n, 1'b1);
                stream_loaded++;
            end
            strobe(word(n, 2 * n + 10, 1'b1), offset);
        end
        repeat (3) @(posedge clk_ref);
        #2;
        stream_on = 0;
        $display("  %0d counted results loaded, %0d taken", stream_loaded, stream_taken);
        check(stream_taken == stream_loaded,
              $sformatf("%0d results taken of %0d", stream_taken, stream_loaded));
    endtask

    // Latency and discard after reset
    task automatic test_discard;
        int edges;
        $display("discard and latency after reset");
        rst_n = 0;
        #(Period);
        rst_n = 1;
        for (int n = 0; n < 3; n++) begin
            strobe(word(0, 20, 1'b1), 400);
            edges = 0;
            repeat (3) begin
                @(posedge clk_ref);
                edges++;
                #1;
                if (valid)
                    break;
            end
            if (n < 2)
                check(!valid, $sformatf("result %0d after reset was not discarded", n));
            else begin
                $display("  third result valid %0d edges after done", edges);
                check(valid && edges == 1,
                      $sformatf("third result valid %0d after %0d edges", valid, edges));
            end
        end
    endtask

    // Calibration reads past the clamp and across the wrap
    task automatic test_period;
        $display("calibration reads, unclamped");
        test_period_case(10, 172, 160);
        test_period_case(200, 106, 160);
        test_period_case(0, 250, 248);
        test_period_case(30, 31, 255);
    endtask

    task automatic test_period_case(input int start, input int stop, input int expected);
        strobe(word(start, stop, 1'b1), 500);
        @(posedge clk_ref);
        #10;
        $display("  start %3d stop %3d: %0d steps", start, stop, period_steps);
        check(valid && int'(period_steps) == expected,
              $sformatf("start %0d stop %0d: %0d steps, expected %0d", start, stop, period_steps, expected));
    endtask

    // A restart discards the next two results
    task automatic test_restart;
        $display("restart discards two results");
        @(negedge clk_ref);
        restart = 1;
        @(negedge clk_ref);
        restart = 0;
        for (int n = 0; n < 3; n++) begin
            strobe(word(0, 20, 1'b1), 400);
            @(posedge clk_ref);
            #1;
            check(valid == (n == 2), $sformatf("result %0d after restart: valid %0d", n, valid));
        end
    endtask

    initial begin
        rst_n = 0;
        test_phase_states();
        test_majority_table();
        report_rows();
        test_codes();
        test_corners();
        test_period();
        test_restart();
        test_discard();
        test_stream(450);
        test_stream(3000);
        if (failures == 0)
            $display("PASS tb_tdc_decode: %0d checks", checks);
        else
            $display("FAIL tb_tdc_decode: %0d of %0d checks failed", failures, checks);
        $finish(0);
    end

endmodule
