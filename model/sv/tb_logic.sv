// Closed-loop logic testbench

`timescale 1ps / 1fs

module tb_logic;

    localparam real Period = 3200.0;
    localparam real PclkHalf = 5000.0;
    localparam real ResetPs = 20000.0;
    localparam int  StateCalibrate = 2;
    localparam int  StateLocked = 7;
    localparam int  StateManual = 8;
    localparam int  StateHalted = 9;
    localparam int  HopLow = 51;
    localparam int  HopHigh = 972;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        pclk = 1'b0;
    logic        presetn = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        clk_ico;
    logic        fb;
    logic        locked;
    logic [2:0]  error;
    logic [9:0]  dac_code;
    logic [4:0]  kp;
    logic [3:0]  band;
    logic [2:0]  irange;
    logic [1:0]  tdc_range;
    logic [4:0]  tdc_trim;
    logic        clk_en;
    logic        up;
    logic        dn;

    string test_case = "cold";
    int    n_sel = 2;
    int    stop_state = 4;
    int    sweep_points = 48;
    int    limit_us = 80;
    real   drift_gain = 1.0;

    int    checks = 0;
    int    failures = 0;

    lanclk_model dut (
        .ref_clk         (ref_clk),
        .rst_n           (rst_n),
        .pclk            (pclk),
        .presetn         (presetn),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .strap_manual    (1'b0),
        .strap_n_sel     (2'(n_sel)),
        .strap_band      (4'd8),
        .strap_irange    (3'd4),
        .strap_dac       (10'd512),
        .strap_kp        (5'd16),
        .strap_ki        (8'd8),
        .strap_tdc_range (2'd0),
        .strap_tdc_trim  (5'd16),
        .clk_ico         (clk_ico),
        .fb              (fb),
        .locked          (locked),
        .error           (error),
        .dac_code        (dac_code),
        .kp              (kp),
        .band            (band),
        .irange          (irange),
        .tdc_range       (tdc_range),
        .tdc_trim        (tdc_trim),
        .clk_en          (clk_en),
        .up              (up),
        .dn              (dn)
    );

    // Count checks and print figures
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("miss %s", what);
        end
    endtask

    task automatic figure(input string name, input real value);
        $display("figure %s %.6g", name, value);
    endtask

    function automatic int state();
        return int'(dut.logic_top.seq_state);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Run pclk at 100 MHz
    always #(PclkHalf) pclk = ~pclk;

    // Drive the reference on a fixed grid while ref_on is set
    bit  ref_on = 1'b1;
    real ref_last = 0.0;
    initial begin
        #1000.0;
        forever begin
            if (ref_on) begin
                ref_clk = 1'b1;
                ref_last = $realtime;
            end
            #(Period / 2.0);
            ref_clk = 1'b0;
            #(Period / 2.0);
        end
    end

    // Keep the last feedback edges for frequency figures
    localparam int Edges = 1024;
    real fb_times [Edges];
    int  fb_edges = 0;
    bit  watch_excursion = 1'b0;
    real excursion = 0.0;

    always @(posedge fb) begin
        real last, deviation;
        last = fb_edges > 0 ? fb_times[(fb_edges - 1) % Edges] : 0.0;
        fb_times[fb_edges % Edges] = $realtime;
        fb_edges++;
        if (watch_excursion && fb_edges > 1) begin
            deviation = Period / ($realtime - last) - 1.0;
            if (deviation < 0.0)
                deviation = -deviation;
            if (deviation > excursion)
                excursion = deviation;
        end
    end

    // Measure the mean output frequency over the last cycles against N x 312.5 MHz
    function automatic real frequency_error(input int cycles);
        real span;
        if (fb_edges <= cycles)
            return 1.0;
        span = fb_times[(fb_edges - 1) % Edges] - fb_times[(fb_edges - 1 - cycles) % Edges];
        return Period * cycles / span - 1.0;
    endfunction

    // Record value histories for the read-back checks
    localparam int History = 4096;
    real dac_times [History];
    int  dac_values [History];
    int  dac_changes = 0;
    real state_times [History];
    int  state_values [History];
    int  state_changes = 0;

    initial begin
        dac_times[0] = 0.0;
        dac_values[0] = int'(dac_code);
        dac_changes = 1;
        state_times[0] = 0.0;
        state_values[0] = 0;
        state_changes = 1;
    end

    always @(dac_code) begin
        dac_times[dac_changes % History] = $realtime;
        dac_values[dac_changes % History] = int'(dac_code);
        dac_changes++;
    end

    always @(dut.logic_top.seq_state) begin
        state_times[state_changes % History] = $realtime;
        state_values[state_changes % History] = int'(dut.logic_top.seq_state);
        state_changes++;
    end

    // Find whether a value was held at some instant in the window before now
    function automatic bit held_dac(input int value, input real window);
        for (int k = dac_changes - 1; k >= 0 && k > dac_changes - History; k--) begin
            if (dac_values[k % History] == value)
                return 1'b1;
            if (dac_times[k % History] <= $realtime - window)
                return 1'b0;
        end
        return 1'b0;
    endfunction

    function automatic bit held_state(input int value, input real window);
        for (int k = state_changes - 1; k >= 0 && k > state_changes - History; k--) begin
            if (state_values[k % History] == value)
                return 1'b1;
            if (state_times[k % History] <= $realtime - window)
                return 1'b0;
        end
        return 1'b0;
    endfunction

    // Trace the sequencer
    always @(dut.logic_top.seq_state)
        $display("state %0d at %.3f us: error %0d range %0d trim %0d irange %0d band %0d dac %0d", state(),
                 $realtime * 1e-6, error, tdc_range, tdc_trim, irange, band, dac_code);

    // Track div_sel values for the mixed-bit check
    bit div_seen [4];
    always @(dut.div_sel) div_seen[dut.div_sel] = 1'b1;

    // Note clk_en rising ahead of the lock flag
    bit early_clk_en = 1'b0;
    bit lock_seen = 1'b0;
    always @(posedge clk_en) if (!lock_seen) early_clk_en = 1'b1;
    always @(posedge locked) lock_seen = 1'b1;

    // APB access on pclk
    task automatic apb_read(input int address, output int data, output bit refused);
        @(posedge pclk);
        #1;
        paddr = 8'(address);
        pwrite = 1'b0;
        psel = 1'b1;
        @(posedge pclk);
        #1;
        penable = 1'b1;
        @(posedge pclk);
        data = int'(prdata);
        refused = pslverr;
        #1;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    task automatic apb_write(input int address, input int data, output bit refused);
        @(posedge pclk);
        #1;
        paddr = 8'(address);
        pwdata = 32'(data);
        pwrite = 1'b1;
        psel = 1'b1;
        @(posedge pclk);
        #1;
        penable = 1'b1;
        @(posedge pclk);
        refused = pslverr;
        #1;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    // Apply a power-on reset
    task automatic power_up();
        lock_seen = 1'b0;
        early_clk_en = 1'b0;
        rst_n = 1'b0;
        presetn = 1'b0;
        #(ResetPs);
        rst_n = 1'b1;
        presetn = 1'b1;
    endtask

    // Wait for the lock flag or a halting error
    task automatic wait_lock(input int cycles, output real lock_us);
        real started;
        int  count;
        started = $realtime;
        count = 0;
        while (!locked && state() != StateHalted && count < cycles) begin
            @(posedge ref_clk);
            count++;
        end
        #1;
        lock_us = locked ? ($realtime - started) * 1e-6 : -1.0;
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge ref_clk);
        #1;
    endtask

    // Check the codes and frequency in lock
    task automatic check_lock(input string tag);
        real error_ppm;
        int  ki, steps;
        ki = int'(dut.logic_top.seq_ki);
        steps = int'(dut.logic_top.sequencer.period_q);
        check(locked && error == 3'd0 && state() == StateLocked,
              $sformatf("%s: locked %0d error %0d state %0d", tag, locked, error, state()));
        check(dac_code >= 10'(HopLow) && dac_code <= 10'(HopHigh),
              $sformatf("%s: DAC code %0d outside %0d..%0d", tag, dac_code, HopLow, HopHigh));
        check(kp >= 5'd1 && ki >= 1, $sformatf("%s: kp %0d ki %0d", tag, kp, ki));
        check(steps >= 152 && steps <= 168, $sformatf("%s: reference period reads %0d steps", tag, steps));
        check(clk_en, $sformatf("%s: clk_en low in lock", tag));
        error_ppm = frequency_error(256) * 1e6;
        check(error_ppm < 1000.0 && error_ppm > -1000.0,
              $sformatf("%s: mean frequency off by %.0f ppm", tag, error_ppm));
        figure("freq_error_ppm", error_ppm);
        figure("dac", dac_code);
        figure("band", band);
        figure("irange", irange);
        figure("kp", kp);
        figure("ki", ki);
        figure("period_steps", steps);
    endtask

    // Start cold, lock and hold
    task automatic cold_start(input string tag);
        real lock_us;
        power_up();
        wait_lock(1560, lock_us);
        check(locked, $sformatf("%s: no lock within 5 us, error %0d state %0d", tag, error, state()));
        if (!locked)
            return;
        figure("lock_us", lock_us);
        check(lock_us <= 3.0, $sformatf("%s: lock after %.3f us", tag, lock_us));
        check(!early_clk_en, $sformatf("%s: clk_en raised before lock", tag));
        wait_cycles(2);
        check(clk_en, $sformatf("%s: clk_en low two cycles after lock", tag));
        wait_cycles(300);
        check_lock(tag);
    endtask

    // Sweep the TDC ring speed across the calibration range
    task automatic sweep();
        real base [4];
        real slope, fastest, slowest, low, high, scale, actual, speed, previous, worst, worst_model;
        int  steps, passed;
        base[0] = dut.tdc.rate0;
        base[1] = dut.tdc.rate1;
        base[2] = dut.tdc.rate2;
        base[3] = dut.tdc.rate3;
        slope = dut.tdc.trim_slope;
        fastest = 0.0;
        slowest = 1e30;
        foreach (base[r]) begin
            if (base[r] * (1.0 + 31.0 * slope) > fastest)
                fastest = base[r] * (1.0 + 31.0 * slope);
            if (base[r] < slowest)
                slowest = base[r];
        end

        // Scale the ring from the speed that reads 160 steps at the fastest
        // setting up to the speed that reads 160 at the slowest.
        low = 160.0 / (Period * 1e-12 * fastest);
        high = 160.0 / (Period * 1e-12 * slowest);
        figure("sweep_scale_low", low);
        figure("sweep_scale_high", high);
        previous = 1e30;
        worst = 0.0;
        worst_model = 0.0;
        passed = 0;
        for (int point = 0; point < sweep_points; point++) begin
            scale = low * $pow(high / low, real'(point) / real'(sweep_points - 1));

            // Set the ring speed while the logic is held in reset
            rst_n = 1'b0;
            #(ResetPs);
            dut.tdc.rate0 = base[0] * scale;
            dut.tdc.rate1 = base[1] * scale;
            dut.tdc.rate2 = base[2] * scale;
            dut.tdc.rate3 = base[3] * scale;
            rst_n = 1'b1;
            for (int count = 0; count < 400 && state() <= StateCalibrate && state() != StateHalted; count++)
                @(posedge ref_clk);
            #1;
            steps = int'(dut.logic_top.sequencer.period_q);
            speed = base[tdc_range] * (1.0 + slope * tdc_trim);
            actual = Period * 1e-12 * speed * scale;
            $display("sweep ring %.4f: step %.2f ps, range %0d trim %0d reads %0d steps (%.1f), error %0d",
                     scale, 1e12 / (speed * scale), tdc_range, tdc_trim, steps, actual, error);

            // A reading is a whole count, so the ring may be one step short of it
            check(error == 3'd0 && state() > StateCalibrate,
                  $sformatf("sweep point %0d: error %0d state %0d", point, error, state()));
            check(steps >= 152 && steps <= 168 && actual >= 151.0 && actual <= 169.0,
                  $sformatf("sweep point %0d: reads %0d steps, %.1f at the chosen setting", point, steps, actual));
            check(speed <= previous * (1.0 + 1e-9),
                  $sformatf("sweep point %0d: range %0d trim %0d is faster than the last setting on a faster ring",
                            point, tdc_range, tdc_trim));
            if (error == 3'd0 && steps >= 152 && steps <= 168 && speed <= previous * (1.0 + 1e-9))
                passed++;
            if (error == 3'd0 && magnitude(steps - 160.0) / 160.0 > worst)
                worst = magnitude(steps - 160.0) / 160.0;
            if (error == 3'd0 && magnitude(actual - 160.0) / 160.0 > worst_model)
                worst_model = magnitude(actual - 160.0) / 160.0;
            previous = speed;
        end
        figure("sweep_passed", passed);
        figure("sweep_worst_pct", worst * 100.0);
        figure("sweep_model_worst_pct", worst_model * 100.0);
    endtask

    // Expect the sequence to halt with one error
    task automatic expect_halt(input int expected);
        int count;
        power_up();
        count = 0;
        while (state() != StateHalted && !locked && count < 1560) begin
            @(posedge ref_clk);
            count++;
        end
        wait_cycles(4);
        figure("halt_us", count * Period * 1e-6);
        check(state() == StateHalted && error == 3'(expected),
              $sformatf("expected error %0d and halt, got error %0d state %0d locked %0d", expected, error, state(),
                        locked));
        check(!clk_en && !locked, $sformatf("halted with clk_en %0d locked %0d", clk_en, locked));
        wait_cycles(100);
        check(state() == StateHalted && error == 3'(expected),
              $sformatf("halt not held: error %0d state %0d", error, state()));
    endtask

    // Lose the reference for 1 us in lock
    task automatic reference_loss();
        real stopped, detect_ns, lock_us;
        int  frozen, fb_count, data;
        bit  refused;
        cold_start("before loss");
        if (!locked)
            return;
        @(negedge ref_clk);
        ref_on = 1'b0;
        stopped = ref_last;
        fb_count = 0;
        while (dut.pfd_en && fb_count < 40) begin
            @(posedge fb);
            fb_count++;
        end
        #1;
        detect_ns = ($realtime - stopped) * 1e-3;
        figure("ref_lost_detect_ns", detect_ns);
        frozen = int'(dac_code);
        check(!dut.pfd_en && fb_count <= 20, $sformatf("pfd_en %0d after %0d fb cycles", dut.pfd_en, fb_count));
        check(!locked, "locked high with the reference gone");
        #200000.0;
        check(error == 3'd3 && !locked && !dut.pfd_en,
              $sformatf("while lost: error %0d locked %0d pfd_en %0d", error, locked, dut.pfd_en));
        apb_read('h04, data, refused);
        check(((data >> 6) & 7) == 3 && ((data >> 5) & 1) == 1 && ((data >> 4) & 1) == 0,
              $sformatf("STATUS reads 0x%0h while lost", data));
        #(stopped + 1000000.0 - $realtime);
        check(int'(dac_code) == frozen, $sformatf("DAC moved from %0d to %0d while lost", frozen, dac_code));
        check(clk_en, "clk_en fell while the reference was lost");

        // Return the reference
        ref_on = 1'b1;
        wait_lock(1560, lock_us);
        figure("relock_us", lock_us);
        check(locked && error == 3'd0, $sformatf("after return: locked %0d error %0d", locked, error));
        check(lock_us >= 0.0 && lock_us <= 3.0, $sformatf("relock after %.3f us", lock_us));
        wait_cycles(300);
        check_lock("after return");
    endtask

    // Start with no reference, then supply one
    task automatic no_reference();
        real started, lock_us;
        int  count;
        ref_on = 1'b0;
        power_up();
        started = $realtime;
        count = 0;
        while (error != 3'd3 && count < 300) begin
            @(posedge pclk);
            count++;
        end
        #1;
        figure("ref_missing_ns", ($realtime - started) * 1e-3);
        check(error == 3'd3, $sformatf("no reference: error %0d after %0d pclk cycles", error, count));
        check(!locked && !clk_en && !dut.en, $sformatf("no reference: locked %0d clk_en %0d en %0d", locked, clk_en,
                                                     dut.en));
        #(2000000.0 - ($realtime - started));
        check(error == 3'd3, $sformatf("no reference after 2 us: error %0d", error));
        ref_on = 1'b1;
        wait_lock(1560, lock_us);
        figure("lock_us", lock_us);
        check(locked && lock_us <= 3.0, $sformatf("reference arrived: locked %0d after %.3f us", locked, lock_us));
        wait_cycles(300);
        check_lock("reference arrived");
    endtask

    // Stop the ICO in one state of the search
    task automatic stop_feedback();
        real stopped, base_scale, lock_us;
        int  count;
        bit  refused;
        base_scale = dut.ico.scale;
        power_up();
        count = 0;
        while (state() != stop_state && state() != StateHalted && count < 1560) begin
            @(posedge ref_clk);
            count++;
        end
        check(state() == stop_state, $sformatf("state %0d never reached, state %0d", stop_state, state()));
        wait_cycles(5);
        dut.ico.scale = 0.0;
        stopped = $realtime;
        count = 0;
        while (state() != StateHalted && count < 1000) begin
            @(posedge ref_clk);
            count++;
        end
        #1;
        figure("fb_stop_detect_ns", state() == StateHalted ? ($realtime - stopped) * 1e-3 : -1.0);
        check(state() == StateHalted && error == 3'd6,
              $sformatf("fb stopped in state %0d: error %0d state %0d", stop_state, error, state()));
        check(!clk_en && !locked, $sformatf("fb stopped: clk_en %0d locked %0d", clk_en, locked));

        // Restart with the ICO running again
        dut.ico.scale = base_scale;
        apb_write('h00, 1 | (n_sel << 1) | (1 << 4), refused);
        for (count = 0; count < 200 && state() == StateHalted; count++)
            @(posedge ref_clk);
        check(state() != StateHalted, "restart write did not leave the halt");
        wait_lock(1560, lock_us);
        figure("restart_lock_us", lock_us);
        check(locked && lock_us <= 3.0, $sformatf("restart after fb stop: locked %0d after %.3f us", locked, lock_us));
    endtask

    // Scale the ICO with temperature, codes held
    // -2.4 % at -40 C and +2.7 % at 125 C against 25 C, linear between and
    // multiplied by drift_gain.
    function automatic real drift_factor(input real celsius);
        if (celsius < 25.0)
            return 1.0 - drift_gain * 0.024 * (25.0 - celsius) / 65.0;
        return 1.0 + drift_gain * 0.027 * (celsius - 25.0) / 100.0;
    endfunction

    task automatic ramp(input real base_scale, input real from, input real to, input int cycles, inout int hops,
                        inout int unlocked, inout int low_code, inout int high_code, inout int bad_cycles);
        logic [3:0] last_band;
        last_band = band;
        for (int n = 1; n <= cycles; n++) begin
            @(posedge ref_clk);
            dut.ico.scale = base_scale * drift_factor(from + (to - from) * n / cycles);
            if (band != last_band)
                hops++;
            last_band = band;
            if (!locked)
                unlocked++;
            if (int'(dac_code) < low_code)
                low_code = int'(dac_code);
            if (int'(dac_code) > high_code)
                high_code = int'(dac_code);
            if ((error != 3'd0 && !(error == 3'd5 && (band == 4'd0 || band == 4'd15))) || !clk_en) begin
                if (bad_cycles == 0)
                    $display("swing: error %0d clk_en %0d at %.1f C, band %0d", error, clk_en,
                             from + (to - from) * n / cycles, band);
                bad_cycles++;
            end
        end
    endtask

    task automatic temperature_swing();
        real base_scale, lock_us;
        int  hops, unlocked, low_code, high_code, bad_cycles;
        cold_start("before swing");
        if (!locked)
            return;
        base_scale = dut.ico.scale;
        hops = 0;
        unlocked = 0;
        low_code = 1023;
        high_code = 0;
        bad_cycles = 0;
        excursion = 0.0;
        watch_excursion = 1'b1;

        // 165 C in 10 us, 3125 reference cycles
        ramp(base_scale, 25.0, 125.0, 1894, hops, unlocked, low_code, high_code, bad_cycles);
        ramp(base_scale, 125.0, -40.0, 3125, hops, unlocked, low_code, high_code, bad_cycles);
        ramp(base_scale, -40.0, 125.0, 3125, hops, unlocked, low_code, high_code, bad_cycles);
        wait_lock(1560, lock_us);
        wait_cycles(300);
        watch_excursion = 1'b0;
        check(bad_cycles == 0, $sformatf("swing: %0d cycles with an error or clk_en low", bad_cycles));
        figure("swing_hops", hops);
        figure("swing_unlocked_cycles", unlocked);
        figure("swing_excursion_pct", excursion * 100.0);
        figure("swing_dac_low", low_code);
        figure("swing_dac_high", high_code);
        check_lock("after swing");
    endtask

    // Access the registers while the loop runs
    task automatic registers();
        int  data, reads, mixed, auto_band, auto_irange, auto_dac, auto_kp, auto_ki, auto_trim, auto_range;
        bit  refused;
        real lock_us;

        // Read the reset values ahead of run
        rst_n = 1'b0;
        presetn = 1'b0;
        #(ResetPs);
        presetn = 1'b1;
        apb_read('h00, data, refused);
        check(data == (1 | (n_sel << 1)) && !refused, $sformatf("CTRL resets to 0x%0h", data));
        apb_read('h24, data, refused);
        check(data == 'h4042 && !refused, $sformatf("LOCK_CFG resets to 0x%0h", data));
        apb_read('h08, data, refused);
        check(data == 8, $sformatf("BAND resets to %0d", data));
        apb_read('h10, data, refused);
        check(data == 512, $sformatf("DAC resets to %0d", data));
        lock_seen = 1'b0;
        early_clk_en = 1'b0;
        rst_n = 1'b1;

        // Read STATUS and DAC throughout the start-up
        reads = 0;
        mixed = 0;
        while (!locked && reads < 2000) begin
            apb_read('h04, data, refused);
            if (!held_state(data & 15, 300000.0)) begin
                mixed++;
                check(1'b0, $sformatf("STATUS.state reads %0d at %.3f us", data & 15, $realtime * 1e-6));
            end
            apb_read('h10, data, refused);
            if (!held_dac(data & 1023, 300000.0)) begin
                mixed++;
                check(1'b0, $sformatf("DAC reads %0d at %.3f us", data & 1023, $realtime * 1e-6));
            end
            reads += 2;
        end
        figure("startup_reads", reads);
        figure("mixed_reads", mixed);
        check(locked, "no lock with register reads running");
        wait_cycles(300);
        check_lock("with reads");

        // Read back the live codes
        apb_read('h08, auto_band, refused);
        apb_read('h0C, auto_irange, refused);
        apb_read('h14, auto_kp, refused);
        apb_read('h18, auto_ki, refused);
        apb_read('h1C, auto_trim, refused);
        apb_read('h20, auto_range, refused);
        apb_read('h10, auto_dac, refused);
        check(auto_band == int'(band) && auto_irange == int'(irange) && auto_kp == int'(kp)
              && auto_ki == int'(dut.logic_top.seq_ki) && auto_trim == int'(tdc_trim)
              && auto_range == int'(tdc_range),
              $sformatf("read-back band %0d irange %0d kp %0d ki %0d trim %0d range %0d", auto_band, auto_irange,
                        auto_kp, auto_ki, auto_trim, auto_range));
        check(held_dac(auto_dac, 300000.0), $sformatf("DAC reads %0d in lock", auto_dac));
        apb_read('h04, data, refused);
        check((data & 15) == StateLocked && ((data >> 4) & 1) == 1 && ((data >> 6) & 7) == 0,
              $sformatf("STATUS reads 0x%0h in lock", data));

        // Refuse what the map refuses
        apb_write('h08, auto_band ^ 1, refused);
        check(refused, "BAND write outside manual mode taken");
        apb_write('h04, 0, refused);
        check(refused, "STATUS write taken");
        apb_read('h28, data, refused);
        check(refused, "unmapped read taken");
        apb_read('h02, data, refused);
        check(refused, "misaligned read taken");
        wait_cycles(20);
        check(band == 4'(auto_band) && locked, $sformatf("refused write moved band to %0d, locked %0d", band, locked));

        // Write the locked codes in manual mode
        apb_write('h00, 1 | (n_sel << 1) | (1 << 3), refused);
        check(!refused, "CTRL write refused");
        apb_write('h08, auto_band, refused);
        apb_write('h0C, auto_irange, refused);
        apb_write('h14, auto_kp, refused);
        apb_write('h18, auto_ki, refused);
        apb_write('h1C, auto_trim, refused);
        apb_write('h20, auto_range, refused);
        apb_write('h10, auto_dac, refused);
        check(!refused, "DAC write refused in manual mode");
        wait_cycles(100);
        apb_read('h04, data, refused);
        check((data & 15) == StateManual, $sformatf("STATUS.state %0d in manual mode", data & 15));
        check(band == 4'(auto_band) && irange == 3'(auto_irange) && kp == 5'(auto_kp)
              && int'(dut.logic_top.seq_ki) == auto_ki && clk_en && dut.pfd_en,
              $sformatf("manual codes band %0d irange %0d kp %0d ki %0d clk_en %0d", band, irange, kp,
                        dut.logic_top.seq_ki, clk_en));
        wait_lock(1560, lock_us);
        figure("manual_lock_us", lock_us);
        check(locked, "no lock in manual mode at the locked codes");

        // Move the band by register and watch the DAC take the written code
        apb_write('h10, 300, refused);
        wait_cycles(30);
        check(held_dac(300, 30 * Period), $sformatf("DAC never 300 after the write, now %0d", dac_code));

        // Leave manual mode, restart at N = 12 and relock
        div_seen = '{default: 1'b0};
        div_seen[dut.div_sel] = 1'b1;
        apb_write('h00, 1 | (1 << 1), refused);
        n_sel = 1;
        for (int count = 0; count < 200 && state() == StateManual; count++)
            @(posedge ref_clk);
        #1;
        check(state() < StateLocked && !clk_en, $sformatf("leaving manual mode: state %0d clk_en %0d", state(),
                                                            clk_en));
        lock_seen = 1'b0;
        early_clk_en = 1'b0;
        wait_lock(1560, lock_us);
        figure("n12_lock_us", lock_us);
        check(locked && lock_us <= 3.0, $sformatf("N = 12 after the write: locked %0d after %.3f us", locked,
                                                 lock_us));
        check(!div_seen[0] && !div_seen[3], $sformatf("div_sel showed 0 %0d or 3 %0d on a change from 2 to 1",
                                                      div_seen[0], div_seen[3]));
        wait_cycles(300);
        check_lock("N = 12 by register");

        // Restart
        apb_write('h00, 1 | (1 << 1) | (1 << 4), refused);
        for (int count = 0; count < 200 && state() >= StateLocked; count++)
            @(posedge ref_clk);
        #1;
        check(!locked && !clk_en && state() < StateLocked, $sformatf("restart: locked %0d clk_en %0d state %0d",
                                                                      locked, clk_en, state()));
        apb_read('h00, data, refused);
        check((data & 16) == 0, "CTRL.restart reads 1");
        wait_lock(1560, lock_us);
        figure("restart_lock_us", lock_us);
        check(locked && lock_us <= 3.0, $sformatf("restart: locked %0d after %.3f us", locked, lock_us));
    endtask

    // Restart from lock at another divide ratio
    task automatic restart_from_lock();
        real lock_us;
        bit  refused;
        cold_start("before restart");
        if (!locked)
            return;
        div_seen = '{default: 1'b0};
        div_seen[dut.div_sel] = 1'b1;
        apb_write('h00, 1 | (1 << 1) | (1 << 4), refused);
        n_sel = 1;
        for (int count = 0; count < 200 && state() >= StateLocked; count++)
            @(posedge ref_clk);
        #1;
        check(!locked && !clk_en && state() < StateLocked, $sformatf("restart: locked %0d clk_en %0d state %0d",
                                                                      locked, clk_en, state()));
        lock_seen = 1'b0;
        early_clk_en = 1'b0;
        wait_lock(1560, lock_us);
        figure("restart_lock_us", lock_us);
        check(locked && lock_us <= 3.0, $sformatf("restart to N = 12: locked %0d error %0d after %.3f us", locked,
                                                 error, lock_us));
        check(!div_seen[0] && !div_seen[3], $sformatf("div_sel showed 0 %0d or 3 %0d on a change from 2 to 1",
                                                      div_seen[0], div_seen[3]));
        check(!early_clk_en, "clk_en raised before the new lock");
        wait_cycles(300);
        check_lock("restart to N = 12");
    endtask

    // Stop a run that overstays its budget
    initial begin
        void'($value$plusargs("limit_us=%d", limit_us));
        #(limit_us * 1e6);
        check(1'b0, $sformatf("%s: still running after %0d us", test_case, limit_us));
        summary();
    end

    task automatic summary();
        $display("checks %0d", checks);
        $display("failures %0d", failures);
        $display("assertion_failures %0d", dut.logic_top.assertion_failures);
        $display("end %s %.0f", test_case, $realtime);
        $finish;
    endtask

    // Run the case named on the command line
    initial begin
        void'($value$plusargs("case=%s", test_case));
        void'($value$plusargs("n_sel=%d", n_sel));
        void'($value$plusargs("stop_state=%d", stop_state));
        void'($value$plusargs("sweep_points=%d", sweep_points));
        void'($value$plusargs("drift_gain=%f", drift_gain));
        $display("case %s n_sel %0d", test_case, n_sel);
        #1;
        case (test_case)
            "cold":       cold_start("cold start");
            "sweep":      sweep();
            "cal_fail":   expect_halt(2);
            "no_band":    expect_halt(1);
            "ref_loss":   reference_loss();
            "no_ref":     no_reference();
            "fb_stop":    stop_feedback();
            "swing":      temperature_swing();
            "registers":  registers();
            "restart":    restart_from_lock();
            default:      check(1'b0, $sformatf("unknown case %s", test_case));
        endcase
        summary();
    end

endmodule
