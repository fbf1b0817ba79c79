// Integral accumulator

`timescale 1ps / 1ps

module integ_acc (
    input  logic               clk_ref,
    input  logic               run,
    input  logic [9:0]         preset,
    input  logic [7:0]         ki,
    input  logic               freeze,
    input  logic               load,
    input  logic [9:0]         load_code,
    input  logic               valid,
    input  logic signed [11:0] error,
    output logic [9:0]         code,
    output logic [30:0]        therm,
    output logic [4:0]         bin
);

    // ki has 8 fractional bits and the error is in eighths of a step, so
    // their product is exact with 11 fractional bits in the accumulator.
    localparam int Fraction = 11;
    localparam int Width = 10 + Fraction;
    localparam logic [Width-1:0] Half = Width'(1) << (Fraction - 1);
    localparam logic [Width-1:0] Top = {10'd1023, 1'b1, {(Fraction-1){1'b0}}};

    logic [Width-1:0]        acc;
    logic [Width-1:0]        acc_next;
    logic signed [Width+1:0] product;
    logic signed [Width+1:0] sum;
    logic [Width-1:0]        sum_low;
    logic [9:0]              code_next;
    logic [30:0]             therm_next;
    logic [30:0]             therm_q;
    logic [4:0]              bin_q;
    logic [30:0]             therm_preset;

    function automatic logic [30:0] thermometer(input logic [4:0] msb);
        for (int i = 0; i < 31; i++)
            thermometer[i] = msb > 5'(i);
    endfunction

    // Multiply and add
    assign product = $signed({1'b0, ki}) * error;
    assign sum = $signed({2'b00, acc}) + product;
    assign sum_low = sum[Width-1:0];

    // Load, hold or saturate the sum
    // The accumulator starts, and saturates, half an LSB above a whole code
    // so that the code moves after about the same error in either direction.
    always_comb begin
        if (!run)
            acc_next = {preset, Half[Fraction-1:0]};
        else if (load)
            acc_next = {load_code, Half[Fraction-1:0]};
        else if (freeze || !valid)
            acc_next = acc;
        else if (sum < $signed({2'b00, Half}))
            acc_next = Half;
        else if (sum > $signed({2'b00, Top}))
            acc_next = Top;
        else
            acc_next = sum_low;
    end

    // Register the code with its decoded form
    assign code_next = acc_next[Width-1:Fraction];
    assign therm_next = thermometer(code_next[9:5]);

    always_ff @(posedge clk_ref) begin
        acc     <= acc_next;
        therm_q <= therm_next;
        bin_q   <= code_next[4:0];
    end

    // Show the preset until the first clocked load
    assign therm_preset = thermometer(preset[9:5]);
    assign code  = run ? acc[Width-1:Fraction] : preset;
    assign therm = run ? therm_q : therm_preset;
    assign bin   = run ? bin_q : preset[4:0];

endmodule
