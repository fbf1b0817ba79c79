// Whole start-up against a behavioural loop

`timescale 1ps / 1fs

module tb_sequence;
    import lanclk_pkg::*;

    localparam real RefPeriod = 3200.0;
    localparam real TimeStep = 5.0;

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

    lanclk_logic dut (
        .clk_ref         (clk_ref),
        .rst_n           (rst_n),
        .raw             (raw),
        .fb              (fb),
        .count           (count),
        .pclk            (clk_ref),
        .presetn         (rst_n),
        .psel            (1'b0),
        .penable         (1'b0),
        .pwrite          (1'b0),
        .paddr           (8'd0),
        .pwdata          (32'd0),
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

    // Reference
    bit ref_on = 1;
    initial begin
        #1000.0;
        forever begin
            if (ref_on)
                clk_ref = 1;
            #(RefPeriod / 2);
            clk_ref = 0;
            #(RefPeriod / 2);
        end
    end

    // Behavioural oscillator in Hz
    // Bands step 6% and ranges 25%; the DAC spans 22% and the proportional
    // unit is chosen so that kp 14 gives 0.10 of 5 GHz.
    real scale = 1.0;
    real drift = 1.0;
    real prop_unit = 0.10 * 5.0e9 / 14.0;
    real phase = 0.0;
    bit  ico_stopped = 0;
    bit  ico = 0;
    int  ico_edges = 0;
    logic up = 0, dn = 0;

    function automatic int dac_code();
        return 32 * $countones(therm) + int'(bin);
    endfunction

    function automatic real frequency();
        real f;
        f = scale * drift * 2.2e9 * (1.0 + 0.25 * irange) * (1.0 + 0.06 * band)
            * (1.0 + 0.22 * (real'(dac_code()) - 512.0) / 1024.0);
        return f + prop_unit * kp * (real'(up || force_up) - real'(dn && !force_up));
    endfunction

    always begin
        #(TimeStep);
        if (en && !ico_stopped) begin
            phase = phase + frequency() * TimeStep * 1.0e-12;
            if (phase >= 0.5) begin
                phase = phase - 0.5;
                ico = ~ico;
            end
        end
    end

    // Divider with its count tap
    int divide_count = 0;
    always @(posedge ico) begin
        ico_edges++;
        count = ~count;
        divide_count++;
        if (divide_count >= 4 * (int'(div_sel) + 2) / 2) begin
            divide_count = 0;
            fb = ~fb;
        end
    end

    // Phase detector with its reset delay
    real ref_time, fb_time;
    always @(posedge clk_ref) begin
        ref_time = $realtime;
        if (pfd_en && !force_up) begin
            up = 1;
            if (dn) measure(1'b0);
        end
    end

    always @(posedge fb) begin
        fb_time = $realtime;
        if (pfd_en && !force_up) begin
            dn = 1;
            if (up) measure(1'b1);
        end
    end

    always @(negedge pfd_en) begin
        up = 0;
        dn = 0;
    end

    // Behavioural TDC
    // The step follows the range and trim as in the calibration bench, and
    // both the calibration reads and the loop's results come back 350 ps
    // after the stop edge.
    real ring_constant = 40.6;
    int  start_code = 11;

    function automatic real step_ps();
        real range_scale [4];
        range_scale = '{1.0, 2.0, 4.0, 5.0};
        return ring_constant / (range_scale[tdc_range] * (0.6 + 0.026 * real'(tdc_trim)));
    endfunction

    function automatic logic [19:0] bank(input int code);
        int state;
        logic [7:0] phase_bits;
        state = code % 16;
        phase_bits = (state <= 8) ? 8'((1 << state) - 1) : 8'hFF & ~8'((1 << (state - 8)) - 1);
        return {4'(code / 16), 4'(code / 16), 4'(code / 16), phase_bits};
    endfunction

    task automatic report(input int steps, input bit up_first);
        int stop_code;
        stop_code = (start_code + steps + 2) % 256;
        #350.0 raw = {1'b0, up_first, bank(stop_code), bank(start_code)};
        #1.0 raw[41] = 1'b1;
        #150.0 raw[41] = 1'b0;
        start_code = (start_code + 73) % 256;
    endtask

    task automatic measure(input bit up_first);
        real interval;
        int steps;
        interval = up_first ? fb_time - ref_time : ref_time - fb_time;
        #40.0 up = 0;
        dn = 0;
        steps = int'($floor(interval / step_ps()));
        if (steps > 140)
            steps = 140;
        if (!tdc_cal)
            report(steps, up_first);
    endtask

    // A silent TDC gives no calibration result until cal falls and rises again
    bit cal_silent = 0;
    always @(negedge tdc_cal) cal_silent = 0;

    always @(posedge clk_ref) begin
        real period_steps;
        if (tdc_cal && !cal_silent) begin
            period_steps = $floor(RefPeriod / step_ps());
            @(posedge clk_ref);
            report(int'(period_steps) % 256, 1'b0);
        end
    end

    // Phase error in ps, from the last pair of edges
    function automatic real phase_error();
        real error_ps;
        error_ps = fb_time - ref_time;
        while (error_ps > RefPeriod / 2)
            error_ps = error_ps - RefPeriod;
        while (error_ps <= -RefPeriod / 2)
            error_ps = error_ps + RefPeriod;
        return error_ps;
    endfunction

    task automatic power_up;
        rst_n = 1'bx;
        #1.0 rst_n = 0;
        phase = 0.0;
        repeat (4) @(posedge clk_ref);
        #10.0 rst_n = 1;
    endtask

    // Cold start to the lock flag
    task automatic test_cold_start(input logic [1:0] select, input real ring, input string corner);
        real started, lock_time;
        int cycles;
        n_sel = select;
        ring_constant = ring;
        power_up();
        started = $realtime;
        cycles = 0;
        while (!locked && error == ErrorNone && cycles < 2000) begin
            @(posedge clk_ref);
            cycles++;
        end
        lock_time = ($realtime - started) * 1.0e-6;
        $display("%s, N = %0d: locked %0d, error %0d after %.2f us; range %0d trim %0d (%.1f ps), irange %0d band %0d dac %0d, kp %0d ki %0d hop %0d",
                 corner, 8 + 4 * select, locked, error, lock_time, tdc_range, tdc_trim, step_ps(),
                 irange, band, dac_code(), kp, dut.sequencer.ki, dut.sequencer.hop_codes);
        check(locked && error == ErrorNone, $sformatf("%s N %0d: no lock, error %0d", corner, 8 + 4 * select, error));
        check(lock_time <= 3.0, $sformatf("%s N %0d: lock after %.2f us", corner, 8 + 4 * select, lock_time));
        @(posedge clk_ref);
        #1.0;
        check(clk_en, "clk_en low a cycle after lock");

        // Hold lock for 200 cycles
        repeat (200) @(posedge clk_ref);
        #1.0;
        $display("  200 cycles later: locked %0d, phase error %.1f ps, dac %0d", locked, phase_error(), dac_code());
        check(locked, $sformatf("%s N %0d: lock not held", corner, 8 + 4 * select));
    endtask

    // Drift of the oscillator while locked, tracked by band hops
    // The slow leg stays within the integral path's ramp tracking and must
    // hold lock through its hop. The fast leg, 1.25% per us, holds the phase
    // error near 3 steps, so lock may drop, but the band must follow.
    task automatic drift_leg(input real target, input int cycles, output int hops, output int lost_cycles,
                             output real worst);
        logic [3:0] last_band;
        real error_ps;
        hops = 0;
        lost_cycles = 0;
        worst = 0.0;
        last_band = band;
        for (int n = 0; n < cycles; n++) begin
            @(posedge clk_ref);
            drift = drift + (target - drift) / real'(cycles - n);
            if (band != last_band)
                hops++;
            if (!locked)
                lost_cycles++;
            error_ps = phase_error();
            if (error_ps < 0.0)
                error_ps = -error_ps;
            if (error_ps > worst)
                worst = error_ps;
            last_band = band;
        end
    endtask

    task automatic test_drift;
        int hops, lost_cycles;
        real worst;
        $display("oscillator drift while locked");
        drift_leg(0.87, 9000, hops, lost_cycles, worst);
        $display("  1.00 to 0.87 over 28.8 us: %0d hops, %0d cycles out of lock, worst phase error %.1f ps, band %0d dac %0d",
                 hops, lost_cycles, worst, band, dac_code());
        check(hops >= 1 && lost_cycles == 0, $sformatf("slow drift: %0d hops, %0d cycles out of lock", hops, lost_cycles));
        drift_leg(1.13, 3000, hops, lost_cycles, worst);
        repeat (300) @(posedge clk_ref);
        #1.0;
        $display("  0.87 to 1.13 over 9.6 us: %0d hops, %0d cycles out of lock, band %0d dac %0d, locked %0d, error %0d",
                 hops, lost_cycles, band, dac_code(), locked, error);
        check(hops >= 2, $sformatf("fast drift: %0d hops", hops));
        check(locked && error == ErrorNone, $sformatf("fast drift: locked %0d error %0d", locked, error));
        check(clk_en, "clk_en fell during drift");
        drift = 1.0;
        repeat (600) @(posedge clk_ref);
    endtask

    // Reference stops and returns
    task automatic test_reference_loss;
        int frozen_code, fb_cycles, cycles;
        $display("reference lost for 0.5 us");
        check(locked, "not locked before the reference loss");
        @(negedge clk_ref);
        ref_on = 0;
        fb_cycles = 0;
        while (pfd_en && fb_cycles < 40) begin
            @(posedge fb);
            fb_cycles++;
        end
        #1.0;
        frozen_code = dac_code();
        $display("  pfd_en low %0d fb cycles after the last reference edge; locked %0d, error %0d",
                 fb_cycles, locked, error);
        check(!pfd_en && fb_cycles <= 20, $sformatf("pfd_en still %0d after %0d fb cycles", pfd_en, fb_cycles));
        check(!locked && error == ErrorRefLost, $sformatf("loss: locked %0d error %0d", locked, error));
        #500000.0;
        check(dac_code() == frozen_code, "DAC code moved while the reference was lost");
        ref_on = 1;
        cycles = 0;
        while (!locked && cycles < 1000) begin
            @(posedge clk_ref);
            cycles++;
        end
        #1.0;
        $display("  locked again %.2f us after the reference returned, error %0d, dac %0d", cycles * RefPeriod * 1.0e-6,
                 error, dac_code());
        check(locked && error == ErrorNone, $sformatf("after loss: locked %0d error %0d", locked, error));
    endtask

    // Drift past the top band in lock
    task automatic test_last_band;
        int hops, lost_cycles;
        real worst;
        $display("oscillator slow enough to lock in the top band, then drifting slower");
        scale = 0.4183;
        test_cold_start(2'd2, 40.6, "top band");
        check(band == 4'd15 && irange == 3'd7, $sformatf("top band: irange %0d band %0d", irange, band));
        drift_leg(0.92, 1500, hops, lost_cycles, worst);
        repeat (100) @(posedge clk_ref);
        #1.0;
        $display("  drift to 0.92: error %0d, state %0d, band %0d, dac %0d, clk_en %0d", error,
                 dut.sequencer.state_q, band, dac_code(), clk_en);
        check(error == ErrorDrift && band == 4'd15, $sformatf("no band left: error %0d band %0d", error, band));
        check(dut.sequencer.state_q == StateAcquire || dut.sequencer.state_q == StateLocked,
              $sformatf("no band left: state %0d", dut.sequencer.state_q));
        check(clk_en, "clk_en fell with no band left");
        drift = 1.0;
        scale = 1.0;
    endtask

    // No band reaches the target
    task automatic test_unreachable;
        int cycles;
        $display("oscillator 60%% fast for N = 8");
        scale = 1.6;
        n_sel = 2'd0;
        power_up();
        cycles = 0;
        while (error == ErrorNone && cycles < 1000) begin
            @(posedge clk_ref);
            cycles++;
        end
        #1.0;
        $display("  error %0d, state %0d after %.2f us, band %0d irange %0d", error, dut.sequencer.state_q,
                 cycles * RefPeriod * 1.0e-6, band, irange);
        check(error == ErrorNoBand && dut.sequencer.state_q == StateHalted, $sformatf("unreachable: error %0d", error));
        check(!clk_en, "clk_en raised without lock");
        scale = 1.0;
    endtask

    // Feedback stops in lock
    task automatic test_fb_stop;
        int cycles;
        $display("oscillator stopped in lock");
        check(locked, "not locked before the oscillator stopped");
        ico_stopped = 1;
        cycles = 0;
        while (error == ErrorNone && cycles < 1000) begin
            @(posedge clk_ref);
            cycles++;
        end
        #1.0;
        $display("  error %0d, state %0d, locked %0d, clk_en %0d after %.3f us", error, dut.sequencer.state_q,
                 locked, clk_en, cycles * RefPeriod * 1.0e-6);
        check(error == ErrorNoCount && dut.sequencer.state_q == StateHalted,
              $sformatf("stopped fb: error %0d state %0d", error, dut.sequencer.state_q));
        check(!locked && !clk_en, $sformatf("stopped fb: locked %0d clk_en %0d", locked, clk_en));
        check(cycles <= 40, $sformatf("stopped fb seen after %0d cycles", cycles));
        ico_stopped = 0;
    endtask

    // Calibration result left over from before cal rose
    // The reading is far outside the window, and it must not be counted
    // among the results that the sequencer skips or judges.
    task automatic test_stale_result;
        $display("stale result in the first reference period of cal mode");
        fork
            test_cold_start(2'd2, 40.6, "stale calibration result");
            begin
                @(posedge tdc_cal);
                #50.0;
                report(230, 1'b0);
                @(posedge clk_ref);
                @(posedge clk_ref);
                #1.0;
                $display("  %0d results left to skip two cycles after cal rose", dut.sequencer.skip);
                check(dut.sequencer.skip == 2'd2, "stale result counted");
            end
        join
    endtask

    initial begin
        test_cold_start(2'd2, 40.6, "typical");
        test_fb_stop();
        test_stale_result();
        $display("TDC silent until cal mode restarts");
        cal_silent = 1;
        test_cold_start(2'd2, 40.6, "silent TDC");
        check(!cal_silent, "cal mode was never restarted");
        test_cold_start(2'd2, 40.6, "typical");
        test_drift();
        test_reference_loss();
        test_cold_start(2'd1, 77.3, "slow TDC ring");
        test_cold_start(2'd0, 12.0, "fast TDC ring");
        test_last_band();
        test_unreachable();
        $display("assertion failures: %0d", dut.assertion_failures);
        check(dut.assertion_failures == 0, "assertions failed");
        if (failures == 0)
            $display("PASS tb_sequence: %0d checks", checks);
        else
            $display("FAIL tb_sequence: %0d of %0d checks failed", failures, checks);
        $finish(0);
    end

    // Trace the sequence
    state_t last_state = StateIdle;
    always @(posedge clk_ref) begin
        if (dut.sequencer.state_q != last_state)
            $display("  %8.3f us: state %0d, irange %0d band %0d dac %0d kp %0d", $realtime * 1.0e-6,
                     dut.sequencer.state_q, irange, band, dac_code(), kp);
        last_state = dut.sequencer.state_q;
    end

endmodule
