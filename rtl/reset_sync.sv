// Reset synchroniser

`timescale 1ps / 1ps

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic run
);

    logic [1:0] stage;

    // Assert at once, release on the second edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stage <= 2'b00;
        else
            stage <= {stage[0], 1'b1};
    end

    assign run = stage[1];

endmodule
