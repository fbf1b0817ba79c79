// lanclk logic for d_cosim

`timescale 1ps / 1ps

module lanclk_cosim (
    input  logic [85:0] din,
    output logic [62:0] dout
);

    logic [30:0] therm;
    logic [4:0]  bin;
    logic [3:0]  band;
    logic [2:0]  irange;
    logic [4:0]  kp;
    logic [1:0]  div_sel;
    logic [1:0]  tdc_range;
    logic [4:0]  tdc_trim;
    logic        en;
    logic        pfd_en;
    logic        force_up;
    logic        clk_en;
    logic        tdc_cal;
    logic        locked;

    // Tie the APB port idle on the reference clock
    lanclk_logic logic_top (
        .clk_ref         (din[0]),
        .rst_n           (din[1]),
        .raw             (din[43:2]),
        .fb              (din[44]),
        .count           (din[45]),
        .pclk            (din[0]),
        .presetn         (din[1]),
        .psel            (1'b0),
        .penable         (1'b0),
        .pwrite          (1'b0),
        .paddr           (8'd0),
        .pwdata          (32'd0),
        .prdata          (),
        .pready          (),
        .pslverr         (),
        .strap_manual    (din[46]),
        .strap_n_sel     (din[48:47]),
        .strap_band      (din[52:49]),
        .strap_irange    (din[55:53]),
        .strap_dac       (din[65:56]),
        .strap_kp        (din[70:66]),
        .strap_ki        (din[78:71]),
        .strap_tdc_range (din[80:79]),
        .strap_tdc_trim  (din[85:81]),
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
        .error           ()
    );

    assign dout = {locked, tdc_cal, clk_en, force_up, pfd_en, en, tdc_trim, tdc_range, div_sel, kp,
                   irange, band, bin, therm};

endmodule
