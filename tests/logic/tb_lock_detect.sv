// Lock detector testbench

`timescale 1ps / 1ps

module tb_lock_detect;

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

    logic               clk_ref = 0;
    logic               run = 0;
    logic               enable = 1;
    logic               valid = 0;
    logic signed [11:0] error = '0;
    logic [3:0]         lock_steps = 4'd2;
    logic [3:0]         unlock_steps = 4'd4;
    logic [7:0]         lock_count = 8'd64;
    logic               locked;

    lock_detect dut (
        .clk_ref      (clk_ref),
        .run          (run),
        .enable       (enable),
        .valid        (valid),
        .error        (error),
        .lock_steps   (lock_steps),
        .unlock_steps (unlock_steps),
        .lock_count   (lock_count),
        .locked       (locked)
    );

    always #(Period / 2) clk_ref = ~clk_ref;

    // One result, taken on the next edge
    task automatic result(input int eighths);
        @(negedge clk_ref);
        valid = 1;
        error = 12'(eighths);
        @(posedge clk_ref);
        #1;
        valid = 0;
    endtask

    // Count results until lock
    task automatic results_to_lock(input int eighths, input int limit, output int taken);
        taken = 0;
        while (!locked && taken < limit) begin
            result(eighths);
            taken++;
        end
    endtask

    task automatic restart;
        @(negedge clk_ref);
        enable = 0;
        @(negedge clk_ref);
        enable = 1;
    endtask

    task automatic test_lock_count;
        int taken;
        $display("lock after 64 results within 2 steps");
        restart();
        results_to_lock(16, 100, taken);
        $display("  locked after %0d results of +2 steps", taken);
        check(locked && taken == 64, $sformatf("locked %0d after %0d results", locked, taken));

        restart();
        results_to_lock(-16, 100, taken);
        check(locked && taken == 64, $sformatf("-2 steps: locked %0d after %0d results", locked, taken));

        // 2 1/8 steps never counts
        restart();
        results_to_lock(17, 100, taken);
        check(!locked, "locked on results of 2 1/8 steps");

        // Idle cycles do not count
        restart();
        for (int n = 0; n < 63; n++)
            result(8);
        repeat (20) @(posedge clk_ref);
        #1;
        check(!locked, "locked on idle cycles");
        result(8);
        check(locked, "not locked on the 64th result");
    endtask

    // locked falls on the edge that takes a large error (R12)
    task automatic test_unlock(input int eighths, input bit expect_drop);
        int taken;
        restart();
        results_to_lock(0, 100, taken);
        @(negedge clk_ref);
        valid = 1;
        error = 12'(eighths);
        check(locked, "not locked before the large error");
        @(posedge clk_ref);
        #1;
        valid = 0;
        $display("  error %0d eighths: locked %0d right after the edge that took it", eighths, locked);
        check(locked == !expect_drop, $sformatf("error %0d eighths: locked %0d", eighths, locked));
    endtask

    task automatic test_hysteresis;
        int taken;
        $display("errors between the thresholds");
        restart();
        results_to_lock(0, 100, taken);
        for (int n = 0; n < 10; n++)
            result(24);
        check(locked, "lost lock on errors of 3 steps");

        // The good count restarts after a result above 2 steps
        $display("lock count from LOCK_CFG");
        lock_count = 8'd8;
        restart();
        for (int n = 0; n < 7; n++)
            result(0);
        result(20);
        for (int n = 0; n < 7; n++)
            result(0);
        check(!locked, "good count kept across a result of 2.5 steps");
        result(0);
        check(locked, "not locked after 8 good results");
        lock_count = 8'd64;
    endtask

    initial begin
        repeat (2) @(posedge clk_ref);
        #1 run = 1;
        test_lock_count();
        $display("unlock threshold of 4 steps, both signs");
        test_unlock(33, 1'b1);
        test_unlock(-33, 1'b1);
        test_unlock(40, 1'b1);
        test_unlock(32, 1'b0);
        test_unlock(-32, 1'b0);
        test_hysteresis();
        if (failures == 0)
            $display("PASS tb_lock_detect: %0d checks", checks);
        else
            $display("FAIL tb_lock_detect: %0d of %0d checks failed", failures, checks);
        $finish(0);
    end

endmodule
