// Feedback frequency counter

`timescale 1ps / 1ps

module fb_count #(
    parameter int Window = 16,
    parameter int Width = 11
) (
    input  logic             clk_ref,
    input  logic             run,
    input  logic             rst_n,
    input  logic             count,
    input  logic             start,
    input  logic             long_window,
    output logic             busy,
    output logic             valid,
    output logic [Width-1:0] value,
    output logic             timeout
);

    logic [7:0]       length;
    logic [7:0]       timer;
    logic             gate;
    logic [1:0]       done_sync;
    logic             done_seen;
    logic             returned;
    logic [2:0]       gate_sync;
    logic [Width-1:0] counter;
    logic [Width-1:0] held;
    logic             done_toggle;

    assign length = long_window ? 8'(2 * Window) : 8'(Window);

    // Open and close the window on clk_ref
    // The gate is high for exactly one window of clk_ref cycles. Both of its
    // edges pass the same synchroniser, so the counted window is exact to one
    // tap cycle. A count that has not come back within two windows times out.
    always_ff @(posedge clk_ref) begin
        if (!run) begin
            busy      <= 1'b0;
            gate      <= 1'b0;
            timer     <= '0;
            valid     <= 1'b0;
            timeout   <= 1'b0;
            done_sync <= '0;
            done_seen <= 1'b0;
        end else begin
            done_sync <= {done_sync[0], done_toggle};
            done_seen <= done_sync[1];
            valid     <= 1'b0;
            timeout   <= 1'b0;
            if (!busy) begin
                if (start) begin
                    busy  <= 1'b1;
                    gate  <= 1'b1;
                    timer <= 8'd1;
                end
            end else begin
                timer <= timer + 8'd1;
                if (timer == length)
                    gate <= 1'b0;
                if (returned && !gate) begin
                    busy  <= 1'b0;
                    valid <= 1'b1;
                end else if (timer == 2 * length) begin
                    busy    <= 1'b0;
                    gate    <= 1'b0;
                    timeout <= 1'b1;
                end
            end
        end
    end

    assign returned = done_sync[1] ^ done_seen;
    assign value = held;

    // Count tap edges inside the synchronised gate
    always_ff @(posedge count or negedge rst_n) begin
        if (!rst_n) begin
            gate_sync   <= '0;
            counter     <= '0;
            held        <= '0;
            done_toggle <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[1:0], gate};
            if (gate_sync[1] && !gate_sync[2])
                counter <= Width'(1);
            else if (gate_sync[1] && counter != '1)
                counter <= counter + Width'(1);

            // Hold the count and hand it back with a toggle
            if (!gate_sync[1] && gate_sync[2]) begin
                held        <= counter;
                done_toggle <= ~done_toggle;
            end
        end
    end

endmodule
