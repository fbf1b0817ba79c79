// TDC model against the decode

`timescale 1ps / 1fs

module tb_tdc_model;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b1;
    logic        up = 1'b0;
    logic        dn = 1'b0;
    logic        both = 1'b0;
    logic        cal = 1'b0;
    logic [41:0] raw;
    logic        valid;
    logic signed [11:0] error;
    real         intervals [6] = '{100.0, -100.0, 250.0, -250.0, 10.0, -10.0};

    tdc_model tdc (
        .en         (en),
        .up         (up),
        .dn         (dn),
        .both       (both),
        .ref_clk    (clk_ref),
        .cal        (cal),
        .range_code (2'd0),
        .trim       (5'd0),
        .raw        (raw)
    );

    tdc_decode decode (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .raw        (raw),
        .valid      (valid),
        .error      (error),
        .start_code (),
        .stop_code  (),
        .delta      (),
        .sign       (),
        .magnitude  ()
    );

    always #1600 clk_ref = ~clk_ref;

    // Report each decoded result in eighths of a step
    always @(posedge clk_ref) if (valid) $display("decoded %0d", error);

    // Convert each interval twice, then calibrate
    initial begin
        #5000 rst_n = 1'b1;
        for (int i = 0; i < 14; i++) begin
            @(posedge clk_ref);
            #200;
            if (intervals[(i / 2) % 6] >= 0.0) begin
                up = 1'b1;
                #(intervals[(i / 2) % 6]);
                dn = 1'b1;
            end else begin
                dn = 1'b1;
                #(-intervals[(i / 2) % 6]);
                up = 1'b1;
            end
            both = 1'b1;
            #40;
            up = 1'b0;
            dn = 1'b0;
            both = 1'b0;
            $display("interval %.1f", intervals[(i / 2) % 6]);
        end
        repeat (3) @(posedge clk_ref);
        cal = 1'b1;
        repeat (12) @(posedge clk_ref);
        $display("raw_cal %0d %0d", raw[7:0], raw[27:20]);
        $display("cal_delta %0d", 8'(decode.stop_code - decode.start_code));
        $finish;
    end

endmodule
