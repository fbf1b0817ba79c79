// Edge model of PFD, DAC, ICO and divider

`timescale 1ps / 1fs

module pfd_model #(
    parameter real ResetDelay = 40.0
) (
    input  logic ref_clk,
    input  logic fb,
    input  logic en,
    input  logic force_up,
    output logic up,
    output logic dn,
    output logic both
);

    logic up_q = 1'b0;
    logic dn_q = 1'b0;

    // Set on each input edge
    always @(posedge ref_clk) if (en) up_q <= 1'b1;
    always @(posedge fb) if (en) dn_q <= 1'b1;

    // Reset both after the delay, or at once while disabled
    always @(up_q or dn_q or en) begin
        if (!en) begin
            up_q = 1'b0;
            dn_q = 1'b0;
        end else if (up_q && dn_q) begin
            #(ResetDelay);
            up_q = 1'b0;
            dn_q = 1'b0;
        end
    end

    assign both = up_q & dn_q;
    assign up   = force_up | up_q;
    assign dn   = dn_q & ~force_up;

endmodule


module dac_model (
    input  logic [30:0] therm,
    input  logic [4:0]  bin,
    output logic [9:0]  code
);

    always_comb begin
        code = 10'(bin);
        for (int i = 0; i < 31; i++)
            code = code + (therm[i] ? 10'd32 : 10'd0);
    end

endmodule


module ico_model (
    input  logic       en,
    input  logic [3:0] band,
    input  logic [2:0] irange,
    input  logic [9:0] code,
    input  logic [4:0] kp,
    input  logic       up,
    input  logic       dn,
    output logic       clk
);

    real scale = 5e9, power = 1.0, dac_share = 5e-4, band_share = 0.1, band_power = 1.0;
    real prop_up_share = 0.02, prop_down_share = 0.02, settle_tau = 5e-9, tick = 2.0;

    real  phase = 0.0;
    real  freq = 0.0;
    real  t_last = 0.0;
    real  t_enable = 0.0;
    event changed;

    initial begin
        void'($value$plusargs("ico_scale=%f", scale));
        void'($value$plusargs("ico_power=%f", power));
        void'($value$plusargs("ico_dac_share=%f", dac_share));
        void'($value$plusargs("ico_band_share=%f", band_share));
        void'($value$plusargs("ico_band_power=%f", band_power));
        void'($value$plusargs("ico_prop_up_share=%f", prop_up_share));
        void'($value$plusargs("ico_prop_down_share=%f", prop_down_share));
        void'($value$plusargs("bias_tau=%f", settle_tau));

        // Start with the bias settled when asked
        if ($test$plusargs("bias_settled"))
            t_enable = -1e9;
    end

    function automatic real frequency(input real now);
        real current, load, bias;
        if (!en)
            return 0.0;
        bias = 1.0 - $exp(-(now - t_enable) * 1e-12 / settle_tau);
        current = (2.0 + irange) * (1.0 + dac_share * code);
        if (up && !dn)
            current = current + kp * prop_up_share;
        else if (dn && !up)
            current = current - kp * prop_down_share;
        current = current * bias;
        if (current <= 0.0)
            return 0.0;
        load = $pow(1.0 + band_share * (15 - band), band_power);
        return scale * $pow(current, power) / load;
    endfunction

    // Integrate phase up to now
    function automatic void advance();
        phase  = phase + freq * ($realtime - t_last) * 1e-12;
        t_last = $realtime;
    endfunction

    always @(posedge en) if (!$test$plusargs("bias_settled")) t_enable = $realtime;

    // Take every control change at its own instant
    always @(en or band or irange or code or kp or up or dn) begin
        advance();
        freq = frequency($realtime);
        ->changed;
    end

    // Toggle at each half cycle
    // The wait is cut short by any control change, so an edge is never late by
    // more than the time precision.
    initial begin
        real target, wait_ps;
        clk = 1'b0;
        forever begin
            advance();
            freq = frequency($realtime);
            target = $floor(phase * 2.0) + 1.0;
            if (freq > 0.0)
                wait_ps = (target / 2.0 - phase) / freq * 1e12;
            else
                wait_ps = 1e3;
            if (wait_ps > 50.0 * tick)
                wait_ps = 50.0 * tick;

            // never wait less than the time precision
            if (wait_ps < 0.002)
                wait_ps = 0.002;
            fork
                #(wait_ps);
                @(changed);
            join_any

            // Release the event wait before disabling it. Verilator leaves a
            // disabled wait queued on the event, and while no control changes
            // (the reference stopped) thousands pile up and slow every step.
            ->changed;
            disable fork;
            advance();
            if (phase * 2.0 >= target - 1e-6) begin
                clk = ($rtoi(target) % 2) == 1;
                if (phase * 2.0 < target)
                    phase = target / 2.0;
            end
        end
    end

endmodule


module div_model (
    input  logic       clk,
    input  logic [1:0] div_sel,
    output logic       fb,
    output logic       count
);

    int cycle = 0;
    int ratio;

    assign ratio = div_sel == 2'd0 ? 8 : div_sel == 2'd1 ? 12 : 16;

    initial begin
        fb = 1'b0;
        count = 1'b0;
    end

    // Count ICO cycles
    always @(posedge clk) begin
        count <= ~count;
        cycle = cycle + 1 >= ratio ? 0 : cycle + 1;
        fb <= cycle < ratio / 2;
    end

endmodule
