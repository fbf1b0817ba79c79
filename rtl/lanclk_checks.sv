// Loop logic assertions

`timescale 1ps / 1ps

// Simulation only, so synthesis can read every file in rtl/
`ifndef SYNTHESIS

module lanclk_checks
    import lanclk_pkg::*;
(
    input  logic               clk_ref,
    input  logic               run,
    input  logic               valid,
    input  logic signed [11:0] tdc_error,
    input  logic               locked,
    input  logic [30:0]        therm,
    input  logic [4:0]         bin,
    input  logic [9:0]         dac_code,
    input  logic [1:0]         div_sel,
    input  logic [4:0]         kp,
    input  logic               pfd_en,
    input  state_t             state,
    input  logic [2:0]         error,
    input  logic               count_valid,
    input  logic [10:0]        count_value
);

    // Failures are counted here and printed with a fixed prefix, so a bench
    // can read the count or grep the log. $error is not used, because a
    // Verilated model stops at the first one.
    int failures = 0;

    // Error above which locked must be low, 4 steps in eighths
    localparam int UnlockEighths = 32;

    logic        large_taken;
    logic [10:0] count_before;
    int          magnitude;

    function automatic void fail(input string what);
        failures++;
        $display("lanclk_checks: %s at %0t ps", what, $time);
    endfunction

    assign magnitude = (tdc_error < 0) ? -int'(tdc_error) : int'(tdc_error);

    always @(posedge clk_ref) begin
        if (run) begin
            // Check that codes stay in range
            // Icarus 13 gives $isunknown true for some wide concatenations
            // without an unknown bit, so the reduction is used instead.
            if ((^{therm, bin, dac_code, div_sel, kp, pfd_en, locked, error, state}) === 1'bx)
                fail($sformatf("unknown bit in therm %b bin %b code %b div_sel %b kp %b pfd_en %b locked %b error %b state %b",
                               therm, bin, dac_code, div_sel, kp, pfd_en, locked, error, state));
            else begin
                if ((therm & (therm + 31'd1)) != '0)
                    fail($sformatf("therm %b is no thermometer", therm));
                if (32 * $countones(therm) + int'(bin) != int'(dac_code))
                    fail($sformatf("therm and bin give %0d, code is %0d",
                                   32 * $countones(therm) + int'(bin), dac_code));
                if (div_sel == 2'd3)
                    fail("div_sel 3 selects no divide ratio");
                if (error > ErrorNoCount)
                    fail($sformatf("error code %0d", error));
                if (state > StateHalted)
                    fail($sformatf("state %0d", state));
            end

            // Check lock against the error just taken
            // locked must have fallen on the edge that took a large error.
            if (large_taken && locked)
                fail("locked high after an error above 4 steps");

            // Check that a returned count was held across its crossing
            if (count_valid && count_value != count_before)
                fail($sformatf("count changed from %0d to %0d as it crossed", count_before, count_value));
        end
        large_taken  <= run && valid && magnitude > UnlockEighths;
        count_before <= count_value;
    end

endmodule

`endif
