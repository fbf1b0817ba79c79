// TDC decode

`timescale 1ps / 1ps

module tdc_decode (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic [41:0]        raw,
    input  logic               restart,
    output logic               valid,
    output logic signed [11:0] error,
    output logic [7:0]         start_code,
    output logic [7:0]         stop_code,
    output logic [7:0]         delta,
    output logic               sign,
    output logic [7:0]         magnitude,
    output logic [7:0]         period_steps
);

    localparam logic [7:0] StopDelay = 8'd2;
    localparam logic [7:0] Window = 8'd140;
    localparam logic [7:0] EarlyStop = 8'd240;

    logic        done;
    logic        toggle;
    logic [40:0] hold [2];
    logic [40:0] result;
    logic        toggle_sync;
    logic        toggle_seen;
    logic        fresh;
    logic [1:0]  discard;

    assign done = raw[41];

    // Load holding registers
    // Two banks alternate so that a result stays put for two reference
    // cycles while its toggle crosses, even with one result every cycle.
    always_ff @(posedge done or negedge rst_n) begin
        if (!rst_n) begin
            toggle  <= 1'b0;
            hold[0] <= '0;
            hold[1] <= '0;
        end else begin
            hold[toggle] <= raw[40:0];
            toggle       <= ~toggle;
        end
    end

    // Cross toggle to clk_ref
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            toggle_sync <= 1'b0;
            toggle_seen <= 1'b0;
            discard     <= 2'd2;
        end else begin
            toggle_sync <= toggle;
            toggle_seen <= toggle_sync;
            if (restart)
                discard <= 2'd2;
            else if (fresh && discard != 2'd0)
                discard <= discard - 2'd1;
        end
    end

    // Take each new result once
    assign fresh  = toggle_sync ^ toggle_seen;
    assign valid  = fresh && discard == 2'd0;
    assign result = hold[toggle_seen];

    // Decode both banks
    tdc_bank start_bank (
        .phase    (result[7:0]),
        .sample_a (result[11:8]),
        .sample_b (result[15:12]),
        .sample_c (result[19:16]),
        .code     (start_code)
    );

    tdc_bank stop_bank (
        .phase    (result[27:20]),
        .sample_a (result[31:28]),
        .sample_b (result[35:32]),
        .sample_c (result[39:36]),
        .code     (stop_code)
    );

    // Subtract the codes
    assign delta = stop_code - start_code;
    assign sign  = result[40];

    // Read a calibration period without the clamp
    // In cal mode start and stop are two reference edges, so the count can
    // pass the 140-step window and its wrap is left to the sequencer.
    assign period_steps = delta - StopDelay;

    // Remove stop delay and clamp
    always_comb begin
        if (delta <= StopDelay || delta >= EarlyStop)
            magnitude = 8'd0;
        else if (delta - StopDelay > Window)
            magnitude = Window;
        else
            magnitude = delta - StopDelay;
    end

    // Weight the error in eighths of a step
    // Inside one step only the sign is known, and it counts as 1/8 step.
    always_comb begin
        if (magnitude == 8'd0)
            error = sign ? 12'sd1 : -12'sd1;
        else if (sign)
            error = $signed({1'b0, magnitude, 3'b000});
        else
            error = -$signed({1'b0, magnitude, 3'b000});
    end

endmodule
