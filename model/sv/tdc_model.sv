// TDC ring and sampler model

`timescale 1ps / 1fs

module tdc_model #(
    parameter real StopSteps = 2.0,
    parameter real DoneDelay = 350.0,
    parameter real DoneWidth = 300.0
) (
    input  logic        en,
    input  logic        up,
    input  logic        dn,
    input  logic        both,
    input  logic        ref_clk,
    input  logic        cal,
    input  logic [1:0]  range_code,
    input  logic [4:0]  trim,
    output logic [41:0] raw
);

    real rate0 = 1.0 / 30e-12, rate1 = 2.0 / 30e-12, rate2 = 4.0 / 30e-12, rate3 = 4.0 / 30e-12;
    real trim_slope = 0.03, settle_tau = 5e-9, sign_offset = 0.0;

    real  ring = 0.0;
    real  speed = 0.0;
    real  t_last = 0.0;
    real  t_enable = 0.0;
    real  t_start;
    real  t_up;
    real  t_dn;
    logic busy = 1'b0;
    logic waiting_stop = 1'b0;
    logic first_up;
    logic sign_pending = 1'b0;

    initial begin
        raw = '0;
        void'($value$plusargs("tdc_rate0=%f", rate0));
        void'($value$plusargs("tdc_rate1=%f", rate1));
        void'($value$plusargs("tdc_rate2=%f", rate2));
        void'($value$plusargs("tdc_rate3=%f", rate3));
        void'($value$plusargs("tdc_trim_slope=%f", trim_slope));
        void'($value$plusargs("bias_tau=%f", settle_tau));
        void'($value$plusargs("tdc_sign_offset=%f", sign_offset));

        // Start with the bias settled when asked
        if ($test$plusargs("bias_settled"))
            t_enable = -1e9;
    end

    // Compute ring steps per second
    function automatic real ring_speed(input real now);
        real rate;
        if (!en)
            return 0.0;
        case (range_code)
            2'd0: rate = rate0;
            2'd1: rate = rate1;
            2'd2: rate = rate2;
            default: rate = rate3;
        endcase
        return rate * (1.0 + trim_slope * trim) * (1.0 - $exp(-(now - t_enable) * 1e-12 / settle_tau));
    endfunction

    function automatic void advance();
        ring   = ring + speed * ($realtime - t_last) * 1e-12;
        t_last = $realtime;
        speed  = ring_speed($realtime);
    endfunction

    always @(posedge en) if (!$test$plusargs("bias_settled")) t_enable = $realtime;
    always @(en or range_code or trim) advance();

    // Read the ring code as 4-bit cycle count and 4-bit phase state
    function automatic logic [7:0] ring_code();
        advance();
        return 8'($rtoi($floor(ring)) % 256);
    endfunction

    // Form the bank bits of one code
    // The phase word is a thermometer whose first stage decides the half cycle,
    // and all three counter samples agree, so the decode's majority table passes
    // the count unchanged.
    function automatic logic [19:0] bank(input logic [7:0] code);
        logic [7:0] phase;
        logic [3:0] state;
        state = code[3:0];
        for (int k = 0; k < 8; k++)
            phase[k] = state == 4'd0 ? 1'b0 : state <= 4'd8 ? (k < state) : (k >= state - 8);
        return {code[7:4], code[7:4], code[7:4], phase};
    endfunction

    // Accept a start while armed
    always @(posedge up or posedge dn) begin
        if (!cal && !busy) begin
            busy = 1'b1;
            waiting_stop = 1'b1;
            t_start = $realtime;
            raw[19:0] = bank(ring_code());
        end
    end

    always @(posedge up) t_up = $realtime;
    always @(posedge dn) t_dn = $realtime;

    // Stop two steps after both, then raise done
    always @(posedge both) begin
        if (!cal && waiting_stop) begin
            sign_pending = 1'b1;
            waiting_stop = 1'b0;
            convert();
        end
    end

    task automatic convert();
        real delay;
        delay = speed > 0.0 ? StopSteps / speed * 1e12 : 0.0;
        #(delay);

        // Take the sign after the stop delay, when both edge times are in.
        // UP reads first only when it leads by more than the arbiter's offset.
        if (sign_pending)
            first_up = t_dn - t_up > sign_offset;
        sign_pending = 1'b0;
        raw[39:20] = bank(ring_code());
        raw[40] = first_up;
        #(DoneDelay);
        raw[41] = 1'b1;
        #(DoneWidth);
        raw[41] = 1'b0;
        busy = 1'b0;
    endtask

    // Calibrate from two successive reference edges
    always @(posedge ref_clk) begin
        if (cal && busy && waiting_stop) begin
            // End a conversion left without its stop, as the sampler does once cal
            // selects the reference as its stop source.
            waiting_stop = 1'b0;
            fork
                convert();
            join_none
        end else if (cal && !busy) begin
            if (!waiting_stop) begin
                waiting_stop = 1'b1;
                raw[19:0] = bank(ring_code());
            end else begin
                busy = 1'b1;
                waiting_stop = 1'b0;
                first_up = 1'b1;
                fork
                    convert();
                join_none
            end
        end
    end

    // Drop a half-started calibration when cal falls
    always @(negedge cal) if (!busy) waiting_stop = 1'b0;

endmodule
