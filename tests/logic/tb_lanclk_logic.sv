// Loop logic testbench

`timescale 1ps / 1ps

module tb_lanclk_logic;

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

    logic [85:0] din;
    logic [62:0] dout;

    lanclk_cosim dut (
        .din  (din),
        .dout (dout)
    );

    // Input fields
    logic        clk_ref = 0;
    logic        rst_n;
    logic [41:0] raw = '0;
    logic [3:0]  band = 4'd9;
    logic [2:0]  irange = 3'd5;
    logic [9:0]  dac = 10'd500;
    logic [4:0]  kp = 5'd19;
    logic [7:0]  ki = 8'd8;
    logic [1:0]  div_sel = 2'd2;
    logic [1:0]  tdc_range = 2'd1;
    logic [4:0]  tdc_trim = 5'd21;
    bit          clock_on = 0;

    // Strap manual mode with fb and the count tap idle
    assign din = {tdc_trim, tdc_range, ki, kp, dac, irange, band, div_sel, 1'b1, 1'b0, 1'b0, raw,
                  rst_n, clk_ref};

    always #(Period / 2) if (clock_on) clk_ref = ~clk_ref;

    // Watch for unknown outputs on every cycle
    always @(negedge clk_ref)
        check(!$isunknown(dout), $sformatf("unknown output bits %b at %0t", dout, $time));

    // Output fields
    function automatic int dac_code();
        return 32 * $countones(dout[30:0]) + int'(dout[35:31]);
    endfunction

    function automatic bit is_thermometer();
        logic [30:0] therm;
        therm = dout[30:0];
        return (therm & (therm + 31'd1)) == '0;
    endfunction

    task automatic check_presets(input string when);
        check(!$isunknown(dout), $sformatf("%s: unknown output bits %b", when, dout));
        check(dout[39:36] == band && dout[42:40] == irange && dout[47:43] == kp
              && dout[49:48] == div_sel && dout[51:50] == tdc_range && dout[56:52] == tdc_trim
              && dout[62:57] == 6'b001011,
              $sformatf("%s: fields %b", when, dout[62:36]));
        check(is_thermometer() && dac_code() == int'(dac),
              $sformatf("%s: dac code %0d, preset %0d", when, dac_code(), dac));
    endtask

    // Raw word with settled samples
    function automatic logic [41:0] word(input int start, input int stop, input bit positive);
        logic [7:0] start_phase, stop_phase;
        start_phase = (start % 16 <= 8) ? 8'((1 << (start % 16)) - 1)
                                        : 8'hFF & ~8'((1 << (start % 16 - 8)) - 1);
        stop_phase = (stop % 16 <= 8) ? 8'((1 << (stop % 16)) - 1)
                                      : 8'hFF & ~8'((1 << (stop % 16 - 8)) - 1);
        return {1'b0, positive, {3{4'(stop >> 4)}}, stop_phase, {3{4'(start >> 4)}}, start_phase};
    endfunction

    // One result, done 450 ps after clk_ref
    task automatic result(input logic [41:0] value);
        @(posedge clk_ref);
        #450 raw = value;
        #1 raw[41] = 1'b1;
        #150 raw[41] = 1'b0;
    endtask

    // Assert reset from unknown, as a power-on reset does
    // The fb domain has no clock here, so only this edge resets it.
    initial begin
        rst_n = 1'bx;
        #1 rst_n = 0;
    end

    task automatic test_reset;
        $display("preset fields during reset");
        #2;
        check_presets("before any clock");
        clock_on = 1;
        repeat (3) @(posedge clk_ref);
        #10;
        check_presets("clocked in reset");
        dac = 10'd731;
        band = 4'd3;
        kp = 5'd6;
        #10;
        check_presets("preset changed in reset");
        dac = 10'd500;
        band = 4'd9;
        kp = 5'd19;
        #10;
        $display("  dac %0d, band %0d, irange %0d, kp %0d, div_sel %0d, range %0d, trim %0d, controls %b",
                 dac_code(), dout[39:36], dout[42:40], dout[47:43], dout[49:48], dout[51:50],
                 dout[56:52], dout[62:57]);
    endtask

    // Release reset through the synchroniser
    task automatic release_reset(input bit pulse);
        @(negedge clk_ref);
        if (pulse) begin
            rst_n = 0;
            #(Period);
        end
        rst_n = 1;
        repeat (2) @(posedge clk_ref);
    endtask

    // Count clk_ref edges from a done pulse to the first code change
    task automatic test_sign(input bit positive, input bit pulse);
        int start_code, edges, step;
        step = positive ? 1 : -1;
        $display("error of 32 steps, sign %0d", positive);
        release_reset(pulse);
        start_code = dac_code();

        // Discard two results
        for (int n = 0; n < 2; n++) begin
            result(word(16, 50, positive));
            repeat (3) @(posedge clk_ref);
            #10;
            check(dac_code() == start_code, $sformatf("result %0d after reset moved the code", n));
        end

        // Third result moves the code on the second edge
        result(word(16, 50, positive));
        edges = 0;
        repeat (4) begin
            @(posedge clk_ref);
            edges++;
            #10;
            if (dac_code() != start_code)
                break;
        end
        $display("  first move %0d -> %0d on clk_ref edge %0d after done", start_code, dac_code(),
                 edges);
        check(edges == 2 && dac_code() == start_code + step,
              $sformatf("code %0d after %0d edges", dac_code(), edges));

        // One LSB a result afterwards
        for (int n = 0; n < 6; n++)
            result(word(100, 134, positive));
        repeat (2) @(posedge clk_ref);
        #10;
        $display("  after six more results: %0d", dac_code());
        check(dac_code() == start_code + 7 * step, $sformatf("code %0d", dac_code()));
        check(is_thermometer(), "thermometer broken");
    endtask

    task automatic test_in_step;
        int start_code;
        $display("in-step results at ki 8");
        release_reset(1'b1);
        start_code = dac_code();
        for (int n = 0; n < 2 + 127; n++)
            result(word(40, 41, 1'b1));
        repeat (2) @(posedge clk_ref);
        #10;
        check(dac_code() == start_code, $sformatf("127 results of +1/8: code %0d", dac_code()));
        result(word(40, 41, 1'b1));
        repeat (2) @(posedge clk_ref);
        #10;
        $display("  128 results of +1/8 step: %0d -> %0d", start_code, dac_code());
        check(dac_code() == start_code + 1, $sformatf("128 results of +1/8: code %0d", dac_code()));
    endtask

    task automatic test_reset_in_run;
        $display("reset during a run");
        @(negedge clk_ref);
        rst_n = 0;
        #10;
        check_presets("reset asserted in a run");
    endtask

    initial begin
        test_reset();
        test_sign(1'b1, 1'b0);
        test_sign(1'b0, 1'b1);
        test_in_step();
        test_reset_in_run();
        if (failures == 0)
            $display("PASS tb_lanclk_logic: %0d checks", checks);
        else
            $display("FAIL tb_lanclk_logic: %0d of %0d checks failed", failures, checks);
        $finish(0);
    end

endmodule
