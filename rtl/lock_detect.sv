// Lock detector

`timescale 1ps / 1ps

module lock_detect (
    input  logic               clk_ref,
    input  logic               run,
    input  logic               enable,
    input  logic               valid,
    input  logic signed [11:0] error,
    input  logic [3:0]         lock_steps,
    input  logic [3:0]         unlock_steps,
    input  logic [7:0]         lock_count,
    output logic               locked
);

    logic [11:0] magnitude;
    logic        within_lock;
    logic        beyond_unlock;
    logic [7:0]  good;

    // Compare the error in eighths of a step
    assign magnitude = error[11] ? 12'(-error) : 12'(error);
    assign within_lock = magnitude <= {5'd0, lock_steps, 3'd0};
    assign beyond_unlock = magnitude > {5'd0, unlock_steps, 3'd0};

    // Count good results, drop lock on a beyond_unlock one
    // locked falls on the same clk_ref edge that takes the beyond_unlock error, so it
    // is never high while such an error is in the loop.
    always_ff @(posedge clk_ref) begin
        if (!run || !enable) begin
            locked <= 1'b0;
            good   <= '0;
        end else if (valid) begin
            if (beyond_unlock) begin
                locked <= 1'b0;
                good   <= '0;
            end else if (!within_lock) begin
                good <= '0;
            end else if (good + 8'd1 >= lock_count) begin
                locked <= 1'b1;
            end else begin
                good <= good + 8'd1;
            end
        end
    end

endmodule
