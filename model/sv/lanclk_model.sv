// Loop model around the logic

`timescale 1ps / 1fs

module lanclk_model (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        strap_manual,
    input  logic [1:0]  strap_n_sel,
    input  logic [3:0]  strap_band,
    input  logic [2:0]  strap_irange,
    input  logic [9:0]  strap_dac,
    input  logic [4:0]  strap_kp,
    input  logic [7:0]  strap_ki,
    input  logic [1:0]  strap_tdc_range,
    input  logic [4:0]  strap_tdc_trim,
    output logic        clk_ico,
    output logic        fb,
    output logic        locked,
    output logic [2:0]  error,
    output logic [9:0]  dac_code,
    output logic [4:0]  kp,
    output logic [3:0]  band,
    output logic [2:0]  irange,
    output logic [1:0]  tdc_range,
    output logic [4:0]  tdc_trim,
    output logic        clk_en,
    output logic        up,
    output logic        dn
);

    logic [41:0] raw;
    logic        count;
    logic        en;
    logic        pfd_en;
    logic        force_up;
    logic        tdc_cal;
    logic [30:0] therm;
    logic [4:0]  bin;
    logic [1:0]  div_sel;
    logic        both;

    // Logic under test
    lanclk_logic logic_top (
        .clk_ref         (ref_clk),
        .rst_n           (rst_n),
        .raw             (raw),
        .fb              (fb),
        .count           (count),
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
        .strap_manual    (strap_manual),
        .strap_n_sel     (strap_n_sel),
        .strap_band      (strap_band),
        .strap_irange    (strap_irange),
        .strap_dac       (strap_dac),
        .strap_kp        (strap_kp),
        .strap_ki        (strap_ki),
        .strap_tdc_range (strap_tdc_range),
        .strap_tdc_trim  (strap_tdc_trim),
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

    // Analog blocks
    pfd_model pfd (
        .ref_clk  (ref_clk),
        .fb       (fb),
        .en       (pfd_en),
        .force_up (force_up),
        .up       (up),
        .dn       (dn),
        .both     (both)
    );

    dac_model dac (
        .therm (therm),
        .bin   (bin),
        .code  (dac_code)
    );

    ico_model ico (
        .en     (en),
        .band   (band),
        .irange (irange),
        .code   (dac_code),
        .kp     (kp),
        .up     (up),
        .dn     (dn),
        .clk    (clk_ico)
    );

    div_model divider (
        .clk     (clk_ico),
        .div_sel (div_sel),
        .fb      (fb),
        .count   (count)
    );

    tdc_model tdc (
        .en         (en),
        .up         (up),
        .dn         (dn),
        .both       (both),
        .ref_clk    (ref_clk),
        .cal        (tdc_cal),
        .range_code (tdc_range),
        .trim       (tdc_trim),
        .raw        (raw)
    );

endmodule
