// Model testbench

`timescale 1ps / 1fs

module tb_model;

    localparam real Period = 3200.0;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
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

    int   manual = 0, n_sel = 2, strap_band = 8, strap_irange = 4, strap_dac = 512, strap_kp = 16;
    int   strap_ki = 8, strap_tdc_range = 0, strap_tdc_trim = 16;
    int   cycles = 1000, step_cycle = -1, hold = 0, ki_addr = -1;
    real  step_ps = 0.0, ref_delay = 1000.0, reset_ps = 20000.0;
    real  t_ref_last = 0.0;
    int   ref_count = 0;
    logic seen_lock = 1'b0;
    int   lock_edges = 0;
    logic [2:0] error_seen = '0;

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
        .strap_manual    (manual != 0),
        .strap_n_sel     (2'(n_sel)),
        .strap_band      (4'(strap_band)),
        .strap_irange    (3'(strap_irange)),
        .strap_dac       (10'(strap_dac)),
        .strap_kp        (5'(strap_kp)),
        .strap_ki        (8'(strap_ki)),
        .strap_tdc_range (2'(strap_tdc_range)),
        .strap_tdc_trim  (5'(strap_tdc_trim)),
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

    // Read the run's settings
    initial begin
        void'($value$plusargs("manual=%d", manual));
        void'($value$plusargs("n_sel=%d", n_sel));
        void'($value$plusargs("band=%d", strap_band));
        void'($value$plusargs("irange=%d", strap_irange));
        void'($value$plusargs("dac=%d", strap_dac));
        void'($value$plusargs("kp=%d", strap_kp));
        void'($value$plusargs("ki=%d", strap_ki));
        void'($value$plusargs("tdc_range=%d", strap_tdc_range));
        void'($value$plusargs("tdc_trim=%d", strap_tdc_trim));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("step_cycle=%d", step_cycle));
        void'($value$plusargs("step_ps=%f", step_ps));
        void'($value$plusargs("ref_delay=%f", ref_delay));
        void'($value$plusargs("hold=%d", hold));
        void'($value$plusargs("ki_addr=%d", ki_addr));
        void'($value$plusargs("reset_ps=%f", reset_ps));
    end

    // Release reset
    initial begin
        #(reset_ps);
        rst_n = 1'b1;
        presetn = 1'b1;
    end

    // Run pclk at 100 MHz
    always #5000 pclk = ~pclk;

    // Drive the reference, moved by the step from its cycle on
    initial begin
        real edge_at;
        #1;
        forever begin
            edge_at = ref_delay + ref_count * Period + (step_cycle >= 0 && ref_count >= step_cycle ? step_ps : 0.0);
            #(edge_at - $realtime);
            ref_clk = 1'b1;
            t_ref_last = $realtime;
            ref_count = ref_count + 1;
            #(Period / 2.0);
            ref_clk = 1'b0;
            if (ref_count >= cycles) begin
                $display("end %0d %.3f", ref_count, $realtime);
                $finish;
            end
        end
    end

    // Report each feedback edge against the nearest reference edge
    always @(posedge fb) begin
        real error_ps, next_ref;
        int  nearest;
        next_ref = ref_delay + ref_count * Period + (step_cycle >= 0 && ref_count >= step_cycle ? step_ps : 0.0);
        error_ps = $realtime - t_ref_last;
        nearest = ref_count - 1;
        if (next_ref - $realtime < error_ps) begin
            error_ps = $realtime - next_ref;
            nearest = ref_count;
        end
        $display("fb %0d %.3f %.3f %0d %0d %0d %0d %0d %0d %0d", nearest, $realtime, error_ps, dac_code, kp,
                 band, irange, locked, tdc_trim, tdc_range);
    end

    // Report lock and errors
    always @(posedge locked) begin
        if (!seen_lock)
            $display("locked %.3f", $realtime);
        seen_lock = 1'b1;
    end

    always @(error) begin
        if (error != 3'd0 && error != error_seen)
            $display("error %0d %.3f", error, $realtime);
        error_seen = error;
    end

    // Stop after the lock flag has held
    always @(posedge ref_clk) begin
        if (seen_lock && hold > 0) begin
            lock_edges = lock_edges + 1;
            if (lock_edges == hold) begin
                read_register(ki_addr);
                $display("end %0d %.3f", ref_count, $realtime);
                $finish;
            end
        end
    end

    // Report the logic's assertion count
    final
        $display("checks %0d", dut.logic_top.assertion_failures);

    // Read one register over APB
    task automatic read_register(input int address);
        if (address < 0)
            return;
        @(posedge pclk);
        paddr = 8'(address);
        pwrite = 1'b0;
        psel = 1'b1;
        @(posedge pclk);
        penable = 1'b1;
        do @(posedge pclk); while (!pready);
        $display("register %0d %0d %0d", address, prdata, pslverr);
        psel = 1'b0;
        penable = 1'b0;
    endtask

endmodule
