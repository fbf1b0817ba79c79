// Reset check of the whole logic

`timescale 1ps / 1ps

module reset_check;

    localparam int RefPeriod = 3200;
    localparam int BusPeriod = 10000;

    // Every flop starts unknown, as Icarus leaves it
    logic        clk_ref = 0;
    logic        pclk = 0;
    logic        rst_n;
    logic        presetn;
    logic [41:0] raw = '0;
    logic        fb = 0;
    logic        count = 0;
    logic        manual = 0;
    logic [31:0] prdata;
    logic        pready, pslverr;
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

    lanclk_logic dut (
        .clk_ref         (clk_ref),
        .rst_n           (rst_n),
        .raw             (raw),
        .fb              (fb),
        .count           (count),
        .pclk            (pclk),
        .presetn         (presetn),
        .psel            (1'b0),
        .penable         (1'b0),
        .pwrite          (1'b0),
        .paddr           (8'd0),
        .pwdata          (32'd0),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .strap_manual    (manual),
        .strap_n_sel     (2'd2),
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

    always #(RefPeriod / 2) clk_ref = ~clk_ref;
    always #(BusPeriod / 2) pclk = ~pclk;

    // Print each output with its bits
    task automatic show(input string when);
        $display("output %s en %b", when, en);
        $display("output %s pfd_en %b", when, pfd_en);
        $display("output %s force_up %b", when, force_up);
        $display("output %s clk_en %b", when, clk_en);
        $display("output %s tdc_cal %b", when, tdc_cal);
        $display("output %s tdc_range %b", when, tdc_range);
        $display("output %s tdc_trim %b", when, tdc_trim);
        $display("output %s band %b", when, band);
        $display("output %s irange %b", when, irange);
        $display("output %s therm %b", when, therm);
        $display("output %s bin %b", when, bin);
        $display("output %s kp %b", when, kp);
        $display("output %s div_sel %b", when, div_sel);
        $display("output %s locked %b", when, locked);
        $display("output %s error %b", when, error);
        $display("output %s prdata %b", when, prdata);
        $display("output %s pready %b", when, pready);
        $display("output %s pslverr %b", when, pslverr);
    endtask

    // Assert reset from unknown, then release it with the clocks running
    // fb and the count tap stay still, as they do with the oscillator off.
    initial begin
        if (!$value$plusargs("manual=%b", manual))
            manual = 0;
        rst_n = 1'bx;
        presetn = 1'bx;
        #1;
        rst_n = 0;
        presetn = 0;
        #1;
        show("zero");
        repeat (4) @(posedge clk_ref);
        #100;
        rst_n = 1;
        presetn = 1;
        repeat (8) @(posedge clk_ref);
        #100;
        show("after");
        $finish(0);
    end

endmodule
