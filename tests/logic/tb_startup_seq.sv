// Start-up sequencer testbench

`timescale 1ps / 1ps

module tb_startup_seq;
    import lanclk_pkg::*;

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
    logic        rst_n;
    logic [41:0] raw = '0;
    logic        fb = 0;
    logic        count = 0;
    logic [1:0]  n_sel = 2'd2;
    logic        en, pfd_en, force_up, clk_en, tdc_cal;
    logic [1:0]  tdc_range;
    logic [4:0]  tdc_trim;
    logic [3:0]  band;
    logic [2:0]  irange;
    logic [30:0] therm;
    logic [4:0]  bin;
    logic [4:0]  kp;
    logic [1:0]  div_sel;
    logic        locked;
    logic [2:0]  error;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        psel = 0, penable = 0, pwrite = 0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;

    lanclk_logic dut (
        .clk_ref         (clk_ref),
        .rst_n           (rst_n),
        .raw             (raw),
        .fb              (fb),
        .count           (count),
        .pclk            (clk_ref),
        .presetn         (rst_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .strap_manual    (1'b0),
        .strap_n_sel     (n_sel),
        .strap_band      (4'd9),
        .strap_irange    (3'd5),
        .strap_dac       (10'd500),
        .strap_kp        (5'd19),
        .strap_ki        (8'd8),
        .strap_tdc_range (2'd1),
        .strap_tdc_trim  (5'd21),
        .en              (en),
        .pfd_en          (pfd_en),
        .force_up        (force_up),
        .clk_en          (clk_en),
        .tdc_cal         (tdc_cal),
        .tdc_range       (tdc_range),
        .tdc_trim        (tdc_trim),
        .band            (band),
        .irange          (irange),
        .therm           (therm),
        .bin             (bin),
        .kp              (kp),
        .div_sel         (div_sel),
        .locked          (locked),
        .error           (error)
    );

    always #(Period / 2) clk_ref = ~clk_ref;

    // Behavioural TDC ring
    // The starve current scales by the range (x1, x2, x4, x5) and by
    // 0.6 + 0.026 x trim, and the step is a corner constant over that current.
    real ring_constant = 40.6;
    int  readings [64];
    int  reading_ranges [64];
    int  reading_trims [64];
    int  reading_count = 0;
    int  start_code = 11;

    function automatic real step_ps(input logic [1:0] range, input logic [4:0] trim);
        real scale [4];
        scale = '{1.0, 2.0, 4.0, 5.0};
        return ring_constant / (scale[range] * (0.6 + 0.026 * real'(trim)));
    endfunction

    function automatic logic [19:0] bank(input int code);
        int state;
        logic [7:0] phase;
        state = code % 16;
        phase = (state <= 8) ? 8'((1 << state) - 1) : 8'hFF & ~8'((1 << (state - 8)) - 1);
        return {4'(code / 16), 4'(code / 16), 4'(code / 16), phase};
    endfunction

    // One calibration result a cycle, from the settings of the period it measured
    always @(posedge clk_ref) begin
        logic [1:0] range;
        logic [4:0] trim;
        int steps, stop_code;
        if (tdc_cal) begin
            #100;
            range = tdc_range;
            trim = tdc_trim;
            @(posedge clk_ref);
            steps = int'($floor(real'(Period) / step_ps(range, trim)));
            stop_code = (start_code + steps + 2) % 256;
            #400 raw = {1'b0, 1'b0, bank(stop_code), bank(start_code)};
            #1 raw[41] = 1'b1;
            #150 raw[41] = 1'b0;
            start_code = (start_code + 73) % 256;
        end
    end

    // Log what the sequencer judged
    always @(posedge clk_ref) begin
        if (dut.sequencer.state_q == StateCalibrate && dut.valid && dut.sequencer.skip == 2'd0
            && reading_count < 64) begin
            readings[reading_count] = int'(dut.period_steps);
            reading_ranges[reading_count] = int'(tdc_range);
            reading_trims[reading_count] = int'(tdc_trim);
            reading_count++;
        end
    end

    task automatic power_up;
        rst_n = 1'bx;
        #1 rst_n = 0;
        reading_count = 0;
        repeat (4) @(posedge clk_ref);
        #10 rst_n = 1;
    endtask

    // Wait for the sequencer to leave calibration
    task automatic calibrate(input real constant, input string corner, input bit succeeds);
        int cycles, final_steps;
        string trail;
        ring_constant = constant;
        power_up();
        cycles = 0;
        while (dut.sequencer.state_q != StateCalibrate && cycles < 100) begin
            @(posedge clk_ref);
            cycles++;
        end
        $display("%s: ring constant %.1f, bias wait %0d cycles", corner, constant, cycles - 2);
        check(cycles >= 20 && cycles <= 24, $sformatf("%s: calibration began after %0d cycles", corner, cycles));
        cycles = 0;
        while (dut.sequencer.state_q == StateCalibrate && cycles < 400) begin
            @(posedge clk_ref);
            cycles++;
        end
        #1;
        trail = "";
        for (int k = 0; k < reading_count; k++)
            trail = {trail, $sformatf(" r%0d/t%0d:%0d", reading_ranges[k], reading_trims[k], readings[k])};
        $display("  probes:%s", trail);
        final_steps = int'(step_ps(tdc_range, tdc_trim) > 0 ? $floor(real'(Period) / step_ps(tdc_range, tdc_trim)) : 0);
        $display("  left calibration after %0d cycles (%.2f us): state %0d, error %0d, range %0d, trim %0d, %0d steps (%.1f ps)",
                 cycles, cycles * Period * 1.0e-6, dut.sequencer.state_q, error, tdc_range, tdc_trim,
                 final_steps, step_ps(tdc_range, tdc_trim));
        if (succeeds) begin
            check(dut.sequencer.state_q == StateRange && error == ErrorNone && !tdc_cal,
                  $sformatf("%s: state %0d error %0d after calibration", corner, dut.sequencer.state_q, error));
            check(final_steps >= 152 && final_steps <= 168, $sformatf("%s: %0d steps", corner, final_steps));
            check(dut.sequencer.period_q == 8'(final_steps),
                  $sformatf("%s: kept %0d steps", corner, dut.sequencer.period_q));
            check(cycles <= 120, $sformatf("%s: calibration took %0d cycles", corner, cycles));
        end else begin
            check(error == ErrorTrim && dut.sequencer.state_q == StateHalted,
                  $sformatf("%s: error %0d, state %0d", corner, error, dut.sequencer.state_q));
        end

        // Check that the search walked from the slow end and never read a wrap
        for (int k = 1; k < reading_count; k++)
            if (reading_ranges[k] == reading_ranges[k - 1] && reading_trims[k] > reading_trims[k - 1])
                check(readings[k] >= readings[k - 1], $sformatf("%s: reading fell as the ring sped up", corner));
    endtask

    // A stopped count tap ends the search with error 6
    task automatic test_no_count;
        int cycles;
        $display("no count tap after calibration");
        cycles = 0;
        while (error == ErrorNone && cycles < 200) begin
            @(posedge clk_ref);
            cycles++;
        end
        #1;
        $display("  error %0d, state %0d, %0d cycles after calibration", error, dut.sequencer.state_q, cycles);
        check(error == ErrorNoCount && dut.sequencer.state_q == StateHalted,
              $sformatf("no count: error %0d state %0d", error, dut.sequencer.state_q));
        check(cycles >= 32 && cycles <= 40, $sformatf("no count: time-out after %0d cycles", cycles));
    endtask

    task automatic test_divider;
        $display("unsupported divide ratio");
        n_sel = 2'd3;
        power_up();
        repeat (6) @(posedge clk_ref);
        #1;
        $display("  n_sel 3: error %0d, state %0d, div_sel %0d", error, dut.sequencer.state_q, div_sel);
        check(error == ErrorDivider && dut.sequencer.state_q == StateHalted && div_sel != 2'd3,
              $sformatf("n_sel 3: error %0d", error));
        n_sel = 2'd2;
    endtask

    // One APB write on the reference clock, which is pclk here
    task automatic write(input logic [7:0] address, input logic [31:0] data);
        @(posedge clk_ref);
        #1 psel = 1;
        pwrite = 1;
        paddr = address;
        pwdata = data;
        @(posedge clk_ref);
        #1 penable = 1;
        @(posedge clk_ref);
        check(!pslverr, $sformatf("write to %h refused", address));
        #1 psel = 0;
        penable = 0;
        pwrite = 0;
    endtask

    function automatic int dac_code();
        return 32 * $countones(therm) + int'(bin);
    endfunction

    // Manual mode entered and left by register writes during a start
    task automatic test_manual_by_register;
        $display("manual mode by register during the bias wait");
        ring_constant = 40.6;
        power_up();
        repeat (5) @(posedge clk_ref);
        write(8'h00, 32'h0000000D);
        repeat (12) @(posedge clk_ref);
        #1;
        $display("  manual set: state %0d, dac %0d (DAC register %0d)", dut.sequencer.state_q, dac_code(), 500);
        check(dut.sequencer.state_q == StateManual && dac_code() == 500,
              $sformatf("manual entry: code %0d, register 500", dac_code()));
        write(8'h10, 32'd300);
        repeat (12) @(posedge clk_ref);
        #1;
        $display("  state %0d, en %0d pfd_en %0d clk_en %0d, band %0d, dac %0d", dut.sequencer.state_q, en, pfd_en,
                 clk_en, band, dac_code());
        check(dut.sequencer.state_q == StateManual && en && pfd_en && clk_en && band == 4'd9 && dac_code() == 300,
              "manual entry by register");
        write(8'h10, 32'd700);
        repeat (12) @(posedge clk_ref);
        #1;
        check(dac_code() == 700, $sformatf("second DAC write: code %0d", dac_code()));
        write(8'h00, 32'h00000005);
        repeat (12) @(posedge clk_ref);
        #1;
        $display("  manual cleared: state %0d, clk_en %0d", dut.sequencer.state_q, clk_en);
        check((dut.sequencer.state_q == StateBias || dut.sequencer.state_q == StateCalibrate) && !clk_en,
              $sformatf("leaving manual: state %0d", dut.sequencer.state_q));
    endtask

    initial begin
        test_manual_by_register();
        calibrate(40.6, "typical", 1'b1);
        test_no_count();
        calibrate(77.3, "slow and cold", 1'b1);
        calibrate(12.0, "fast and hot, low supply", 1'b1);
        calibrate(300.0, "ring too slow", 1'b0);
        calibrate(8.0, "ring too fast", 1'b0);
        test_divider();
        $display("assertion failures: %0d", dut.assertion_failures);
        check(dut.assertion_failures == 0, "assertions failed");
        if (failures == 0)
            $display("PASS tb_startup_seq: %0d checks", checks);
        else
            $display("FAIL tb_startup_seq: %0d of %0d checks failed", failures, checks);
        $finish(0);
    end

endmodule
