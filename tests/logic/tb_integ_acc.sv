// Integral accumulator testbench

`timescale 1ps / 1ps

module tb_integ_acc;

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
    logic [9:0]         preset = 10'd512;
    logic [7:0]         ki = 8'd8;
    logic               freeze = 0;
    logic               load = 0;
    logic [9:0]         load_code = '0;
    logic               valid = 0;
    logic signed [11:0] error = '0;
    logic [9:0]         code;
    logic [30:0]        therm;
    logic [4:0]         bin;

    integ_acc dut (
        .clk_ref   (clk_ref),
        .run       (run),
        .preset    (preset),
        .ki        (ki),
        .freeze    (freeze),
        .load      (load),
        .load_code (load_code),
        .valid     (valid),
        .error     (error),
        .code      (code),
        .therm     (therm),
        .bin       (bin)
    );

    always #(Period / 2) clk_ref = ~clk_ref;

    function automatic logic [30:0] thermometer_of(input int msb);
        return 31'((64'd1 << msb) - 1);
    endfunction

    // Load a preset through one clocked reset
    task automatic restart(input int value);
        run = 0;
        preset = 10'(value);
        @(posedge clk_ref);
        #10 run = 1;
    endtask

    // Apply results, one a cycle
    task automatic apply(input int gain, input int eighths, input int count);
        ki = 8'(gain);
        error = 12'(eighths);
        for (int n = 0; n < count; n++) begin
            @(negedge clk_ref);
            valid = 1;
            @(posedge clk_ref);
            #10 valid = 0;
        end
    endtask

    task automatic test_thermometer;
        $display("thermometer decode at every MSB code, preset and clocked");
        for (int msb = 0; msb < 32; msb++) begin
            run = 0;
            preset = 10'(32 * msb + (msb * 7) % 32);
            #10;
            check(therm == thermometer_of(msb) && bin == preset[4:0] && code == preset,
                  $sformatf("preset msb %0d: therm %b bin %0d", msb, therm, bin));
            @(posedge clk_ref);
            #10 run = 1;
            @(posedge clk_ref);
            #10;
            check(therm == thermometer_of(msb) && bin == preset[4:0] && code == preset,
                  $sformatf("clocked msb %0d: therm %b bin %0d", msb, therm, bin));
        end
    endtask

    task automatic test_saturation;
        $display("saturation at both ends");
        restart(1015);
        apply(255, 1120, 1);
        $display("  1015 + one full-scale step: %0d", code);
        check(code == 10'd1023, $sformatf("top: code %0d", code));
        apply(255, 1120, 5);
        check(code == 10'd1023 && therm == '1 && bin == 5'd31,
              $sformatf("top held: code %0d therm %b", code, therm));
        apply(8, -128, 1);
        check(code == 10'd1023, $sformatf("half an LSB down from the top: code %0d", code));
        apply(8, -1, 1);
        check(code == 10'd1022, $sformatf("just over half an LSB down from the top: code %0d", code));

        restart(8);
        apply(255, -1120, 1);
        $display("  8 - one full-scale step: %0d", code);
        check(code == 10'd0, $sformatf("bottom: code %0d", code));
        apply(255, -1120, 5);
        check(code == 10'd0 && therm == '0 && bin == 5'd0,
              $sformatf("bottom held: code %0d therm %b", code, therm));
        apply(8, 127, 1);
        check(code == 10'd0, $sformatf("just under half an LSB up from the bottom: code %0d", code));
        apply(8, 1, 1);
        check(code == 10'd1, $sformatf("half an LSB up from the bottom: code %0d", code));
    endtask

    task automatic test_symmetry;
        int gains [6];
        int errors [6];
        logic [20:0] start_value;
        gains = '{8, 1, 255, 37, 8, 200};
        errors = '{1, 1, 7, 1120, 256, 33};
        $display("symmetry of +e and -e");
        restart(600);
        for (int k = 0; k < 6; k++) begin
            start_value = dut.acc;
            apply(gains[k], errors[k], 3);
            apply(gains[k], -errors[k], 3);
            check(dut.acc == start_value, $sformatf("ki %0d, e %0d: accumulator %0d after, %0d before",
                                              gains[k], errors[k], dut.acc, start_value));
            apply(gains[k], -errors[k], 2);
            apply(gains[k], errors[k], 2);
            check(dut.acc == start_value, $sformatf("ki %0d, -e %0d first: accumulator moved",
                                              gains[k], errors[k]));
        end
        check(code == 10'd600, $sformatf("code %0d after the symmetric runs", code));
    endtask

    task automatic test_resolution;
        $display("in-step results at ki = 8");
        restart(300);
        apply(8, 1, 127);
        check(code == 10'd300, $sformatf("127 results of +1/8: code %0d", code));
        apply(8, 1, 1);
        $display("  128 results of +1/8 step: %0d", code);
        check(code == 10'd301, $sformatf("128 results of +1/8: code %0d", code));
        apply(8, -1, 256);
        check(code == 10'd300, $sformatf("back by 256 results of -1/8: code %0d", code));
        apply(8, -1, 1);
        $display("  then 257 results of -1/8 step: %0d", code);
        check(code == 10'd299, $sformatf("one more -1/8: code %0d", code));

        $display("gain of one full step");
        restart(300);
        apply(8, 256, 4);
        check(code == 10'd304, $sformatf("four results of 32 steps at ki 8: code %0d", code));
        apply(8, -256, 6);
        check(code == 10'd302 - 10'd4, $sformatf("six results of -32 steps: code %0d", code));
    endtask

    task automatic test_hold;
        $display("no result, no change");
        restart(700);
        ki = 8'd255;
        error = 12'sd1120;
        valid = 0;
        repeat (5) @(posedge clk_ref);
        #10;
        check(code == 10'd700, $sformatf("code %0d moved without a result", code));
    endtask

    task automatic test_freeze_and_load;
        $display("freeze and load");
        restart(400);
        freeze = 1;
        apply(255, 1120, 4);
        check(code == 10'd400, $sformatf("frozen code moved to %0d", code));
        freeze = 0;
        apply(8, 256, 1);
        check(code == 10'd401, $sformatf("after the freeze: code %0d", code));

        // A load wins over a result in the same cycle
        @(negedge clk_ref);
        load = 1;
        load_code = 10'd123;
        valid = 1;
        error = 12'sd1120;
        @(posedge clk_ref);
        #10 load = 0;
        valid = 0;
        $display("  loaded %0d", code);
        check(code == 10'd123 && therm == thermometer_of(3) && bin == 5'd27,
              $sformatf("load: code %0d therm %b bin %0d", code, therm, bin));
        apply(8, -128, 1);
        check(code == 10'd123, $sformatf("half an LSB down after a load: code %0d", code));
        apply(8, -1, 1);
        check(code == 10'd122, $sformatf("just over half an LSB down after a load: code %0d", code));
    endtask

    initial begin
        test_thermometer();
        test_saturation();
        test_symmetry();
        test_resolution();
        test_hold();
        test_freeze_and_load();
        if (failures == 0)
            $display("PASS tb_integ_acc: %0d checks", checks);
        else
            $display("FAIL tb_integ_acc: %0d of %0d checks failed", failures, checks);
        $finish(0);
    end

endmodule
