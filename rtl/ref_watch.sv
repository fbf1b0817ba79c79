// Reference watchdog

`timescale 1ps / 1ps

module ref_watch #(
    parameter int Limit = 16
) (
    input  logic clk_ref,
    input  logic fb,
    input  logic rst_n,
    output logic ref_toggle,
    output logic ref_lost
);

    logic [2:0] toggle_sync;
    logic [4:0] missed;

    // Toggle on every reference edge
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= ~ref_toggle;
    end

    // Count fb cycles without a reference toggle
    // This runs on fb because clk_ref is the clock that goes missing. The
    // flag reaches the PFD enable and the lock output without a clk_ref edge.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            toggle_sync <= '0;
            missed      <= '0;
            ref_lost    <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};
            if (toggle_sync[2] != toggle_sync[1]) begin
                missed   <= '0;
                ref_lost <= 1'b0;
            end else if (missed == 5'(Limit - 1)) begin
                ref_lost <= 1'b1;
            end else begin
                missed <= missed + 5'd1;
            end
        end
    end

endmodule
