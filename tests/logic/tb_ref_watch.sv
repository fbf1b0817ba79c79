// Reference watchdog testbench

`timescale 1ps / 1ps

module tb_ref_watch;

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

    logic clk_ref = 0;
    logic fb = 0;
    logic rst_n;
    logic ref_toggle;
    logic ref_lost;
    bit   ref_on = 1;
    int   fb_period = Period;
    int   fb_edges = 0;

    ref_watch dut (
        .clk_ref    (clk_ref),
        .fb         (fb),
        .rst_n      (rst_n),
        .ref_toggle (ref_toggle),
        .ref_lost   (ref_lost)
    );

    always #(Period / 2) if (ref_on) clk_ref = ~clk_ref;

    initial begin
        #700;
        forever begin
            fb = ~fb;
            #(fb_period / 2);
        end
    end

    always @(posedge fb)
        fb_edges++;

    // Stop the reference and count fb cycles to the flag
    task automatic test_loss(input int period);
        int stopped_at, flagged_at;
        fb_period = period;
        repeat (40) @(posedge fb);
        check(!ref_lost, $sformatf("fb period %0d: lost with the reference running", period));
        @(negedge clk_ref);
        ref_on = 0;
        stopped_at = fb_edges;
        while (!ref_lost && fb_edges - stopped_at < 60)
            @(posedge fb);
        #1;
        flagged_at = fb_edges - stopped_at;
        $display("  fb period %0d ps: ref_lost after %0d fb cycles", period, flagged_at);
        // 16 fb cycles without a toggle, after up to 4 in the synchroniser
        check(ref_lost && flagged_at >= 17 && flagged_at <= 20,
              $sformatf("fb period %0d: flag after %0d fb cycles", period, flagged_at));

        // Release when the reference returns
        ref_on = 1;
        stopped_at = fb_edges;
        while (ref_lost && fb_edges - stopped_at < 60)
            @(posedge fb);
        #1;
        $display("  released %0d fb cycles after the reference returned", fb_edges - stopped_at);
        check(!ref_lost && fb_edges - stopped_at <= 4,
              $sformatf("released after %0d fb cycles", fb_edges - stopped_at));
    endtask

    initial begin
        rst_n = 1'bx;
        #1 rst_n = 0;
        #2;
        check(ref_lost == 1'b0, "ref_lost not cleared by reset");
        #5000 rst_n = 1;
        $display("reference stops and returns");
        test_loss(Period);
        test_loss(Period * 88 / 100);
        test_loss(Period * 112 / 100);
        if (failures == 0)
            $display("PASS tb_ref_watch: %0d checks", checks);
        else
            $display("FAIL tb_ref_watch: %0d of %0d checks failed", failures, checks);
        $finish(0);
    end

endmodule
