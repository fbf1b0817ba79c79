// Firmware bring-up testbench

`timescale 1ps / 1fs

module tb_bringup;

    localparam real Period = 3200.0;
    localparam real PclkHalf = 5000.0;
    localparam int  FbEdges = 64;

    // Request kinds of firmware/bench/dpi_bridge.c
    localparam int RequestDone     = 0;
    localparam int RequestRead     = 1;
    localparam int RequestWrite    = 2;
    localparam int RequestStopRef  = 3;
    localparam int RequestStartRef = 4;
    localparam int RequestWaitNs   = 5;
    localparam int RequestTimeNs   = 6;
    localparam int RequestFbPpm    = 7;
    localparam int RequestPins     = 8;

    import "DPI-C" function int bringup_begin(input string name);
    import "DPI-C" function int bringup_step(input int reply, output int address, output int data);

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

    string case_name = "lock_n16";
    int    n_sel = 2;
    real   reset_ps = 20000.0;
    real   limit_us = 200.0;
    int    refused = 0;
    int    accesses = 0;
    bit    ref_on = 1'b1;
    real   fb_times [FbEdges];
    int    fb_count = 0;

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

    initial begin
        void'($value$plusargs("case=%s", case_name));
        void'($value$plusargs("n_sel=%d", n_sel));
        void'($value$plusargs("limit_us=%f", limit_us));
    end

    // Run pclk at 100 MHz
    always #(PclkHalf) pclk = ~pclk;

    // Drive the reference while ref_on is set
    initial begin
        #1000.0;
        forever begin
            if (ref_on)
                ref_clk = 1'b1;
            #(Period / 2.0);
            ref_clk = 1'b0;
            #(Period / 2.0);
        end
    end

    // Keep the last feedback edges
    always @(posedge fb) begin
        fb_times[fb_count % FbEdges] = $realtime;
        fb_count++;
    end

    // Stop a run that hangs
    initial begin
        #(limit_us * 1e6);
        $display("miss simulation limit of %.1f us reached", limit_us);
        $display("end limit");
        $finish;
    end

    task automatic apb_read(input int address, output int data);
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
        if (pslverr)
            refused++;
        accesses++;
        #1;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    task automatic apb_write(input int address, input int data);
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
        if (pslverr)
            refused++;
        accesses++;
        #1;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    // Feedback frequency error over the last edges, in ppm of the reference
    function automatic int fb_error_ppm();
        real first, last, period;
        if (fb_count < FbEdges)
            return 1000000;
        last = fb_times[(fb_count - 1) % FbEdges];
        first = fb_times[fb_count % FbEdges];
        period = (last - first) / (FbEdges - 1);
        return $rtoi((period - Period) / Period * 1e6);
    endfunction

    // Serve the firmware's requests until it ends
    initial begin
        int kind, address, data, reply;
        #(reset_ps);
        rst_n = 1'b1;
        presetn = 1'b1;
        if (bringup_begin(case_name) != 0) begin
            $display("miss firmware context could not be set up");
            $display("end setup");
            $finish;
        end
        reply = 0;
        forever begin
            kind = bringup_step(reply, address, data);
            reply = 0;
            case (kind)
                RequestDone: break;
                RequestRead: apb_read(address, reply);
                RequestWrite: apb_write(address, data);
                RequestStopRef: begin
                    @(negedge ref_clk);
                    ref_on = 1'b0;
                end
                RequestStartRef: ref_on = 1'b1;
                RequestWaitNs: #(real'(data) * 1000.0);
                RequestTimeNs: reply = $rtoi($realtime / 1000.0);
                RequestFbPpm: reply = fb_error_ppm();
                RequestPins: reply = int'({dut.div_sel, dut.pfd_en, clk_en});
                default: begin
                    $display("miss unknown firmware request %0d", kind);
                    break;
                end
            endcase
        end
        $display("apb_accesses %0d", accesses);
        $display("refused_accesses %0d", refused);
        $display("sim_time_us %.3f", $realtime * 1e-6);
        $display("end %s", case_name);
        $finish;
    end

    final
        $display("assertion_failures %0d", dut.logic_top.assertion_failures);

endmodule
