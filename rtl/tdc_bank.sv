// TDC bank code

`timescale 1ps / 1ps

module tdc_bank (
    input  logic [7:0] phase,
    input  logic [3:0] sample_a,
    input  logic [3:0] sample_b,
    input  logic [3:0] sample_c,
    output logic [7:0] code
);

    logic [3:0] ones;
    logic [3:0] state;
    logic [3:0] count;
    logic       lead;
    logic       late;

    // Count phase bits
    always_comb begin
        ones = '0;
        for (int k = 0; k < 8; k++)
            ones = ones + {3'b000, phase[k]};
    end

    // Pick the halves of the ring cycle
    assign lead = phase[0];
    assign late = state[3];

    // Decode phase state
    // Stage 0 leads the ring, so it decides which half of the cycle is read
    // and a bubble further down moves the state by one step at most.
    always_comb begin
        if (lead)
            state = ones;
        else if (ones == 4'd0)
            state = 4'd0;
        else
            state = 4'd0 - ones;
    end

    // Compensate counter glitches
    // This is the three-sample majority table of "Design of a Time-to-Digital
    // Converter with 13-ps/LSB Resolution and 106-ns Range" (section II,
    // Table 1), read at the phase sampling instant E instead of at the last
    // sample. A step between A and B lies before E in the early half of the
    // ring cycle and after it in the late half, which keeps the count aligned
    // with the phase state.
    always_comb begin
        if (sample_a == sample_b)
            count = sample_a;
        else if (sample_b == sample_c)
            count = late ? sample_b - 4'd1 : sample_b;
        else
            count = sample_a;
    end

    assign code = {count, state};

endmodule
