// Request and acknowledge crossing

`timescale 1ps / 1ps

module cdc_handshake #(
    parameter int Width = 8
) (
    input  logic             src_clk,
    input  logic             src_run,
    input  logic             send,
    input  logic [Width-1:0] data,
    input  logic [Width-1:0] reset_value,
    output logic             busy,
    output logic [Width-1:0] held,
    input  logic             dst_clk,
    input  logic             dst_run,
    output logic             received,
    output logic             update,
    output logic [Width-1:0] dst_data
);

    logic       request;
    logic [1:0] ack_sync;
    logic [1:0] request_sync;
    logic       acknowledge;

    // Hold the word until its acknowledge comes back
    // held changes only while no request is open, so the destination can
    // never take a mix of two words. held resets to reset_value rather than
    // zero because a reset of this side alone can leave one request open.
    always_ff @(posedge src_clk) begin
        if (!src_run) begin
            request  <= 1'b0;
            ack_sync <= '0;
            held     <= reset_value;
        end else begin
            ack_sync <= {ack_sync[0], acknowledge};
            if (!busy && send) begin
                held    <= data;
                request <= ~request;
            end
        end
    end

    assign busy = request ^ ack_sync[1];

    // Take the word when the request toggles
    always_ff @(posedge dst_clk) begin
        if (!dst_run) begin
            request_sync <= '0;
            acknowledge  <= 1'b0;
            received     <= 1'b0;
            update       <= 1'b0;
            dst_data     <= '0;
        end else begin
            request_sync <= {request_sync[0], request};
            update       <= 1'b0;
            if (request_sync[1] != acknowledge) begin
                dst_data    <= held;
                acknowledge <= request_sync[1];
                received    <= 1'b1;
                update      <= 1'b1;
            end
        end
    end

`ifndef SYNTHESIS
    // Check that no word changes while its request is open
    int failures;
    int src_failures;
    int dst_failures;

    initial begin
        src_failures = 0;
        dst_failures = 0;
    end

    assign failures = src_failures + dst_failures;

    logic [Width-1:0] held_before;
    logic             busy_before;

    always @(posedge src_clk) begin
        if (src_run && busy_before && held != held_before) begin
            src_failures <= src_failures + 1;
            $display("lanclk_checks: %m word changed while its request was open at %0t ps", $time);
        end
        held_before <= held;
        busy_before <= src_run && busy;
    end

    // Check that the destination takes a word only while its request is open
    always @(posedge dst_clk) begin
        if (dst_run && request_sync[1] != acknowledge && !busy) begin
            dst_failures <= dst_failures + 1;
            $display("lanclk_checks: %m took a word with no request open at %0t ps", $time);
        end
    end
`endif

endmodule
