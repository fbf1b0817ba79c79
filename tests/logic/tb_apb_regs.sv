// APB register testbench

`timescale 1ps / 1ps

module tb_apb_regs;
    import lanclk_pkg::*;

    localparam int RefPeriod = 3200;
    localparam int BusPeriod = 9700;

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

    logic        pclk = 0;
    logic        presetn;
    logic        rst_n;
    logic        psel = 0;
    logic        penable = 0;
    logic        pwrite = 0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    settings_t   straps;
    logic        clk_ref = 0;
    logic        run = 0;
    settings_t   settings;
    readback_t   live;
    logic        ref_toggle = 0;
    logic        ref_lost = 0;
    logic        ref_missing;
    bit          ref_on = 1;
    logic [9:0]  live_count = '0;
    logic        live_locked = 1'b0;

    apb_regs dut (
        .pclk        (pclk),
        .presetn     (presetn),
        .rst_n       (rst_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .pready      (pready),
        .pslverr     (pslverr),
        .straps      (straps),
        .clk_ref     (clk_ref),
        .run         (run),
        .settings    (settings),
        .live        (live),
        .ref_toggle  (ref_toggle),
        .ref_lost    (ref_lost),
        .ref_missing (ref_missing)
    );

    always #(BusPeriod / 2) pclk = ~pclk;
    always #(RefPeriod / 2) if (ref_on) clk_ref = ~clk_ref;

    // Straps
    initial begin
        straps              = '0;
        straps.enable       = 1'b1;
        straps.n_sel        = 2'd2;
        straps.band         = 4'd9;
        straps.irange       = 3'd5;
        straps.dac          = 10'd500;
        straps.kp           = 5'd19;
        straps.ki           = 8'd8;
        straps.tdc_range    = 2'd1;
        straps.tdc_trim     = 5'd21;
        straps.lock_steps   = LockSteps;
        straps.unlock_steps = UnlockSteps;
        straps.lock_count   = LockCount;
    end

    // Live values that change every clk_ref cycle, all from one counter
    always @(posedge clk_ref) begin
        ref_toggle <= ~ref_toggle;
        live_count <= live_count + 10'd37;
    end

    always_comb begin
        live           = '0;
        live.state     = live_count[3:0];
        live.locked    = live_locked;
        live.band      = live_count[3:0];
        live.irange    = live_count[2:0];
        live.dac       = live_count;
        live.kp        = live_count[4:0];
        live.ki        = live_count[7:0];
        live.tdc_range = live_count[1:0];
        live.tdc_trim  = live_count[4:0];
    end

    // Read-back words must come from one clk_ref cycle (R13)
    always @(posedge pclk) begin
        if (dut.readback_received) begin
            check(dut.readback.band == dut.readback.dac[3:0] && dut.readback.ki == dut.readback.dac[7:0]
                  && dut.readback.state == dut.readback.dac[3:0],
                  $sformatf("mixed read-back word: dac %0d band %0d ki %0d", dut.readback.dac,
                            dut.readback.band, dut.readback.ki));
        end
    end

    // Settings seen on clk_ref must be whole written words (R13)
    settings_t sent [64];
    int        sent_count = 0;
    int        seen_changes = 0;
    settings_t last_seen;

    always @(posedge pclk) begin
        #1;
        if (sent_count == 0 || dut.shadow != sent[sent_count - 1]) begin
            sent[sent_count] = dut.shadow;
            sent_count++;
        end
    end

    always @(posedge clk_ref) begin
        bit found;
        if (run && rst_n) begin
            found = (settings == straps);
            for (int k = 0; k < sent_count; k++)
                if (settings == sent[k])
                    found = 1;
            check(found, $sformatf("settings %h were never written", settings));
            if (settings != last_seen)
                seen_changes++;
            last_seen = settings;
        end
    end

    // Bus cycles
    task automatic write(input logic [7:0] address, input logic [31:0] data, output bit error);
        @(posedge pclk);
        #1 psel = 1;
        pwrite = 1;
        paddr = address;
        pwdata = data;
        @(posedge pclk);
        #1 penable = 1;
        @(posedge pclk);
        error = pslverr;
        #1 psel = 0;
        penable = 0;
        pwrite = 0;
    endtask

    task automatic read(input logic [7:0] address, output logic [31:0] data, output bit error);
        @(posedge pclk);
        #1 psel = 1;
        paddr = address;
        @(posedge pclk);
        #1 penable = 1;
        @(posedge pclk);
        data = prdata;
        error = pslverr;
        #1 psel = 0;
        penable = 0;
    endtask

    task automatic settle;
        repeat (12) @(posedge pclk);
    endtask

    task automatic test_reset_values;
        logic [31:0] data;
        bit error;
        $display("reset values from the straps");
        check(settings == straps, $sformatf("settings before any clock: %h", settings));
        read(8'h00, data, error);
        $display("  CTRL %h", data);
        check(data == 32'h5 && !error, $sformatf("CTRL %h", data));
        read(8'h24, data, error);
        check(data == 32'h4042, $sformatf("LOCK_CFG %h", data));
    endtask

    task automatic test_refusals;
        logic [31:0] data;
        bit error;
        $display("refused writes outside manual mode");
        write(8'h08, 32'd3, error);
        check(error, "BAND write outside manual mode accepted");
        write(8'h10, 32'd100, error);
        check(error, "DAC write outside manual mode accepted");
        write(8'h04, 32'd1, error);
        check(error, "STATUS write accepted");
        write(8'h30, 32'd1, error);
        check(error, "write to an unmapped address accepted");
        read(8'h02, data, error);
        check(error, "misaligned read accepted");
        settle();
        check(settings == straps, "a refused write reached clk_ref");
        write(8'h24, 32'h0851, error);
        settle();
        $display("  LOCK_CFG write outside manual mode: lock_count %0d", settings.lock_count);
        check(!error && settings.lock_count == 8'd8 && settings.unlock_steps == 4'd5
              && settings.lock_steps == 4'd1, "LOCK_CFG write did not arrive");
    endtask

    task automatic test_manual_writes;
        bit error;
        int changes_before;
        $display("manual mode writes, back to back");
        write(8'h00, 32'h0000000D, error);
        check(!error, "CTRL write refused");
        changes_before = seen_changes;
        for (int n = 0; n < 12; n++) begin
            write(8'h10, n[0] ? 32'h2AA : 32'h155, error);
            check(!error, "DAC write refused in manual mode");
            write(8'h08, n[0] ? 32'h5 : 32'hA, error);
            write(8'h18, n[0] ? 32'h0F : 32'hF0, error);
        end
        settle();
        $display("  %0d settings words seen on clk_ref, last dac %h band %0d ki %h", seen_changes - changes_before,
                 settings.dac, settings.band, settings.ki);
        check(settings.manual && settings.dac == 10'h2AA && settings.band == 4'd5 && settings.ki == 8'h0F,
              "last writes did not arrive");
    endtask

    task automatic test_readback;
        logic [31:0] dac, band;
        bit error;
        $display("read-back of live codes");
        read(8'h10, dac, error);
        read(8'h08, band, error);
        $display("  DAC %0d, BAND %0d", dac, band);
        check(dac != 32'd500 && dac < 32'd1024, $sformatf("DAC read %0d", dac));
    endtask

    task automatic test_restart;
        logic restart_before;
        bit error;
        $display("restart bit");
        restart_before = settings.restart;
        write(8'h00, 32'h0000001D, error);
        settle();
        check(settings.restart != restart_before, "restart did not cross");
        check(settings.enable && settings.n_sel == 2'd2, "restart changed other CTRL fields");
    endtask

    task automatic test_missing_reference;
        logic [31:0] status;
        bit error;
        $display("reference missing, seen from pclk");
        read(8'h04, status, error);
        check(status[5] == 1'b0, "ref_lost with the reference running");

        // Stop the reference with lock shown
        live_locked = 1'b1;
        repeat (20) @(posedge pclk);
        read(8'h04, status, error);
        check(status[4], $sformatf("STATUS %h does not show the lock", status));
        ref_on = 0;
        repeat (70) @(posedge pclk);
        read(8'h04, status, error);
        $display("  STATUS %h with the reference stopped", status);
        check(status[5] && status[8:6] == 3'd3, $sformatf("STATUS %h", status));
        check(!status[4], $sformatf("STATUS %h shows lock with the reference lost", status));
        live_locked = 1'b0;
        ref_on = 1;
        repeat (6) @(posedge pclk);
        read(8'h04, status, error);
        check(!status[5], $sformatf("STATUS %h after the reference returned", status));
    endtask

    initial begin
        rst_n = 1'bx;
        presetn = 1'bx;
        #1 rst_n = 0;
        presetn = 0;
        #2;
        test_reset_values_at_zero();
        repeat (3) @(posedge pclk);
        rst_n = 1;
        presetn = 1;
        @(posedge clk_ref);
        @(posedge clk_ref);
        #1 run = 1;
        repeat (3) @(posedge pclk);
        test_reset_values();
        test_refusals();
        test_manual_writes();
        test_readback();
        test_restart();
        test_missing_reference();
        $display("assertion failures in the crossings: %0d, %0d", dut.settings_link.failures,
                 dut.readback_link.failures);
        check(dut.settings_link.failures == 0 && dut.readback_link.failures == 0, "crossing assertions failed");
        if (failures == 0)
            $display("PASS tb_apb_regs: %0d checks", checks);
        else
            $display("FAIL tb_apb_regs: %0d of %0d checks failed", failures, checks);
        $finish(0);
    end

    task automatic test_reset_values_at_zero;
        $display("settings at time zero");
        check(settings == straps, $sformatf("settings %h at time zero", settings));
    endtask

endmodule
