// lanclk loop logic

`timescale 1ps / 1ps

module lanclk_logic (
    input  logic [80:0] din,
    output logic [55:0] dout
);

    logic               clk_ref;
    logic               rst_n;
    logic [41:0]        raw;
    logic [3:0]         band;
    logic [2:0]         irange;
    logic [9:0]         dac_preset;
    logic [4:0]         kp;
    logic [7:0]         ki;
    logic [1:0]         div_sel;
    logic [4:0]         tdc_trim;
    logic               run;
    logic               integrate;
    logic               valid;
    logic signed [11:0] error;
    logic [30:0]        therm;
    logic [4:0]         bin;

    // Unpack inputs
    assign clk_ref    = din[0];
    assign rst_n      = din[1];
    assign raw        = din[43:2];
    assign band       = din[47:44];
    assign irange     = din[50:48];
    assign dac_preset = din[60:51];
    assign kp         = din[65:61];
    assign ki         = din[73:66];
    assign div_sel    = din[75:74];
    assign tdc_trim   = din[80:76];

    // Synchronise the reset
    reset_sync ref_reset (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .run   (run)
    );

    // Gate the accumulator with rst_n as well
    // This shows the preset from time zero, before any clk_ref edge. The
    // decoder keeps the flop-driven reset, because its done domain is only
    // cleared by an edge of that reset.
    assign integrate = run & rst_n;

    // Decode and integrate
    tdc_decode decode (
        .clk_ref    (clk_ref),
        .rst_n      (run),
        .raw        (raw),
        .valid      (valid),
        .error      (error),
        .start_code (),
        .stop_code  (),
        .delta      (),
        .sign       (),
        .magnitude  ()
    );

    integ_acc integral (
        .clk_ref (clk_ref),
        .run     (integrate),
        .preset  (dac_preset),
        .ki      (ki),
        .valid   (valid),
        .error   (error),
        .code    (),
        .therm   (therm),
        .bin     (bin)
    );

    // Pack outputs
    // Band, irange, kp, div_sel and tdc_trim follow the preset fields, which
    // stand for register writes in manual mode.
    assign dout[30:0]  = therm;
    assign dout[35:31] = bin;
    assign dout[39:36] = band;
    assign dout[42:40] = irange;
    assign dout[47:43] = kp;
    assign dout[49:48] = div_sel;
    assign dout[54:50] = tdc_trim;
    assign dout[55]    = 1'b1;

endmodule
