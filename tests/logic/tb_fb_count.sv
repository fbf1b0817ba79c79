// Feedback counter testbench

`timescale 1ps / 1ps

module tb_fb_count;

    localparam int Period = 3200;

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

    logic        clk_ref = 0;
    logic        run = 0;
    logic        rst_n;
    logic        count = 0;
    logic        start = 0;
    logic        long_window = 0;
    logic        busy;
    logic        valid;
    logic [10:0] value;
    logic        timeout;
    int          tap_period = 400;
    bit          tap_on = 1;

    fb_count dut (
        .clk_ref     (clk_ref),
        .run         (run),
        .rst_n       (rst_n),
        .count       (count),
        .start       (start),
        .long_window (long_window),
        .busy        (busy),
        .valid       (valid),
        .value       (value),
        .timeout     (timeout)
    );

    always #(Period / 2) clk_ref = ~clk_ref;

    // Divider tap with a period in ps
    initial begin
        #137;
        forever begin
            if (tap_on)
                count = ~count;
            #(tap_period / 2);
        end
    end

    // Count one window and return the value, or -1 on a time-out
    task automatic measure(output int result, output int cycles);
        @(negedge clk_ref);
        start = 1;
        @(negedge clk_ref);
        start = 0;
        cycles = 1;
        result = -2;
        while (result == -2) begin
            @(posedge clk_ref);
            #1;
            cycles++;
            if (valid)
                result = int'(value);
            else if (timeout)
                result = -1;
            else if (cycles > 200)
                result = -3;
        end
    endtask

    // Count against the ideal within one tap cycle
    task automatic test_count(input int period, input bit long, input string what);
        int result, cycles, window;
        real ideal;
        tap_period = period;
        long_window = long;
        window = long ? 32 : 16;
        ideal = real'(window) * Period / (2 * (period / 2));
        measure(result, cycles);
        $display("  %-30s tap %4d ps, window %0d: count %0d, ideal %.1f, back after %0d cycles",
                 what, period, window, result, ideal, cycles);
        check(result >= 0 && $abs(real'(result) - ideal) <= 1.0,
              $sformatf("%s: count %0d, ideal %.1f", what, result, ideal));
        check(cycles <= window + 6, $sformatf("%s: count took %0d cycles", what, cycles));
    endtask

    // Two taps 2% apart read apart at N = 8
    task automatic test_resolution;
        int low, high, cycles;
        $display("2%% apart at N = 8 (tap at f_ref x 4)");
        tap_period = 800;
        long_window = 0;
        measure(low, cycles);
        tap_period = 784;
        measure(high, cycles);
        $display("  800 ps tap: %0d, 784 ps tap: %0d", low, high);
        check(high > low, $sformatf("2%% step not resolved: %0d then %0d", low, high));
        tap_period = 784;
        measure(high, cycles);
        tap_period = 800;
        measure(low, cycles);
        check(high > low, $sformatf("2%% step not resolved downward: %0d then %0d", high, low));
    endtask

    // A stopped tap times out after two windows, and a later count is clean
    task automatic test_timeout;
        int result, cycles;
        $display("stopped tap");
        tap_on = 0;
        long_window = 0;
        measure(result, cycles);
        $display("  result %0d after %0d cycles", result, cycles);
        check(result == -1, $sformatf("stopped tap gave %0d", result));
        check(cycles >= 32 && cycles <= 34, $sformatf("time-out after %0d cycles", cycles));
        check(!busy, "busy after the time-out");
        tap_on = 1;
        repeat (4) @(posedge clk_ref);
        test_count(400, 1'b0, "first count after a time-out");
    endtask

    initial begin
        rst_n = 1'bx;
        #1 rst_n = 0;
        repeat (3) @(posedge clk_ref);
        #10 rst_n = 1;
        run = 1;
        $display("counts against the ideal");
        test_count(400, 1'b0, "N = 16, 5.0 GHz");
        test_count(533, 1'b0, "N = 12, 3.75 GHz");
        test_count(800, 1'b0, "N = 8, 2.5 GHz");
        test_count(800, 1'b1, "N = 8, long window");
        test_count(351, 1'b1, "ICO 14% fast at N = 16");
        test_resolution();
        test_timeout();
        if (failures == 0)
            $display("PASS tb_fb_count: %0d checks", checks);
        else
            $display("FAIL tb_fb_count: %0d of %0d checks failed", failures, checks);
        $finish(0);
    end

endmodule
