// Start-up sequencer

`timescale 1ps / 1ps

module startup_seq
    import lanclk_pkg::*;
#(
    parameter int BiasCycles = 20,
    parameter int SearchWindow = 16,
    parameter int Width = 11
) (
    input  logic             clk_ref,
    input  logic             run,
    /* verilator lint_off UNUSEDSIGNAL */
    input  settings_t        settings,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic             ref_lost,

    // TDC results
    input  logic             tdc_valid,
    input  logic [7:0]       period_steps,
    output logic             decoder_hold,

    // Feedback counter
    output logic             count_start,
    output logic             count_long,
    input  logic             count_valid,
    input  logic [Width-1:0] count_value,
    input  logic             count_timeout,

    // Integral path and lock
    input  logic [9:0]       dac_now,
    output logic             integ_run,
    output logic [9:0]       integ_preset,
    output logic             integ_load,
    output logic [9:0]       integ_load_code,
    output logic             integ_freeze,
    input  logic             locked_now,
    output logic             lock_enable,

    // Analog controls
    output logic             en,
    output logic             pfd_en,
    output logic             force_up,
    output logic             clk_en,
    output logic             tdc_cal,
    output logic [1:0]       tdc_range,
    output logic [4:0]       tdc_trim,
    output logic [3:0]       band,
    output logic [2:0]       irange,
    output logic [4:0]       kp,
    output logic [7:0]       ki,
    output logic [1:0]       div_sel,
    output state_t           state,
    output logic [2:0]       error
);

    // Calibration window, 160 steps to a reference period within 5%
    localparam logic [7:0] CalLow  = 8'd152;
    localparam logic [7:0] CalHigh = 8'd168;

    // Hop thresholds, 5% of the DAC range from either end
    localparam logic [9:0] HopLow      = 10'd51;
    localparam logic [9:0] HopHigh     = 10'd972;
    localparam logic [4:0] HopHoldoff  = 5'd16;
    localparam logic [9:0] DacCentre   = 10'd512;

    // Search steps
    typedef enum logic [1:0] {
        Successive, Lower, Pick
    } search_t;

    state_t           state_q;
    logic             restart_seen;
    logic             dac_write_seen;
    logic             restart_now;
    logic             dac_write_now;
    logic             was_lost;
    logic [7:0]       timer;
    logic             en_q;
    logic             pfd_en_q;
    logic [9:0]       preset_q;
    logic [9:0]       hop_codes;

    // Calibration
    logic             cal_fine;
    logic             cal_retried;
    logic [1:0]       cal_age;
    logic             cal_fresh;
    logic             cal_stride_one;
    logic [7:0]       base_steps;
    logic [4:0]       base_trim;
    logic [1:0]       skip;
    logic [7:0]       period_q;
    logic             in_window;
    logic             below;
    logic [4:0]       next_trim;

    // Search
    search_t          search;
    logic [1:0]       sar_bit;
    logic [3:0]       sar_code;
    logic [3:0]       trial;
    logic             keep;
    logic [Width-1:0] target;
    logic             kept_any;
    logic             rejected_any;
    logic [Width-1:0] kept_count;
    logic [Width-1:0] rejected_count;
    logic [3:0]       lower_band;
    logic [Width-1:0] lower_count;
    logic [Width-1:0] upper_count;
    logic [Width-1:0] band_step_count;
    logic [Width:0]   below_gap;
    logic [Width:0]   above_gap;
    logic [Width:0]   miss;
    logic [Width+4:0] miss_scaled;

    // Gain trim
    logic             trim_start;
    logic             trim_count_start;
    logic [9:0]       trim_dac;
    logic             trim_force;
    logic             trim_done;
    logic             trim_failed;
    logic [4:0]       trim_kp;
    logic [7:0]       trim_ki;
    logic [9:0]       trim_hop;

    // Hops
    logic [4:0]       hop_wait;
    logic             hop_apply;
    logic [3:0]       hop_band;
    logic             tracking;
    logic             trimming;

    assign restart_now   = settings.restart != restart_seen;
    assign dac_write_now = settings.dac_write != dac_write_seen;
    assign tracking      = state_q == StateAcquire || state_q == StateLocked;
    assign trimming      = state_q == StateTrim;
    assign cal_fresh     = tdc_valid && tdc_cal && cal_age[1];

    // Target count of one search window
    always_comb begin
        case (div_sel)
            2'd0:    target = Width'(4 * SearchWindow);
            2'd1:    target = Width'(6 * SearchWindow);
            default: target = Width'(8 * SearchWindow);
        endcase
    end

    // Judge a calibration reading
    // A reading below the last one means the count wrapped past 256.
    assign in_window = period_steps >= CalLow && period_steps <= CalHigh;
    assign below     = period_steps < CalLow && period_steps >= base_steps;
    assign next_trim = (5'd31 - tdc_trim < (cal_stride_one ? 5'd1 : 5'd4))
                       ? 5'd31 : tdc_trim + (cal_stride_one ? 5'd1 : 5'd4);

    // Judge a search count
    assign trial = sar_code | (4'd1 << sar_bit);
    assign keep  = count_value <= target;

    // Pick the nearer of two neighbouring bands
    assign below_gap   = {1'b0, target} - {1'b0, lower_count};
    assign above_gap   = {1'b0, upper_count} - {1'b0, target};

    always_comb begin
        if (below_gap[Width] || (!above_gap[Width] && below_gap <= above_gap))
            miss = below_gap[Width] ? -below_gap : below_gap;
        else
            miss = above_gap[Width] ? -above_gap : above_gap;
        miss_scaled = 5'd12 * (Width + 5)'(miss);
    end

    // Measure the gains
    prop_trim #(.Width(Width)) trim (
        .clk_ref         (clk_ref),
        .run             (run),
        .start           (trim_start),
        .count_valid     (count_valid && trimming),
        .count_value     (count_value),
        .band_step_count (band_step_count),
        .period_steps    (period_q),
        .count_start     (trim_count_start),
        .dac_code        (trim_dac),
        .force_up        (trim_force),
        .done            (trim_done),
        .failed          (trim_failed),
        .kp              (trim_kp),
        .ki              (trim_ki),
        .hop_codes       (trim_hop)
    );

    // Step through the sequence
    always_ff @(posedge clk_ref) begin
        if (!run) begin
            if (settings.manual)
                state_q <= StateManual;
            else
                state_q <= StateIdle;
            error           <= ErrorNone;
            restart_seen    <= settings.restart;
            dac_write_seen  <= settings.dac_write;
            was_lost        <= 1'b0;
            timer           <= '0;
            en_q            <= settings.manual;
            pfd_en_q        <= settings.manual;
            clk_en          <= settings.manual;
            tdc_cal         <= 1'b0;
            tdc_range       <= settings.tdc_range;
            tdc_trim        <= settings.tdc_trim;
            band            <= settings.band;
            irange          <= settings.irange;
            kp              <= settings.kp;
            ki              <= settings.ki;
            div_sel         <= (settings.n_sel == 2'd3) ? 2'd0 : settings.n_sel;
            integ_run       <= 1'b0;
            preset_q        <= settings.dac;
            integ_load      <= 1'b0;
            integ_load_code <= settings.dac;
            count_start     <= 1'b0;
            trim_start      <= 1'b0;
            hop_codes       <= '0;
            hop_wait        <= '0;
            hop_apply       <= 1'b0;
            hop_band        <= settings.band;
            cal_fine        <= 1'b0;
            cal_retried     <= 1'b0;
            cal_age         <= '0;
            cal_stride_one  <= 1'b0;
            base_steps      <= '0;
            base_trim       <= '0;
            skip            <= '0;
            period_q        <= 8'd160;
            search          <= Successive;
            sar_bit         <= '0;
            sar_code        <= '0;
            kept_any        <= 1'b0;
            rejected_any    <= 1'b0;
            kept_count      <= '0;
            rejected_count  <= '0;
            lower_band      <= '0;
            lower_count     <= '0;
            upper_count     <= '0;
            band_step_count <= '0;
        end else begin
            restart_seen   <= settings.restart;
            dac_write_seen <= settings.dac_write;
            count_start    <= 1'b0;
            trim_start     <= 1'b0;
            integ_load     <= 1'b0;

            if (settings.manual) begin
                // Follow the registers in manual mode
                // The DAC code is loaded on entry and on each DAC write, and
                // the integral path moves it in between.
                state_q   <= StateManual;
                en_q      <= 1'b1;
                pfd_en_q  <= 1'b1;
                clk_en    <= 1'b1;
                tdc_cal   <= 1'b0;
                tdc_range <= settings.tdc_range;
                tdc_trim  <= settings.tdc_trim;
                band      <= settings.band;
                irange    <= settings.irange;
                kp        <= settings.kp;
                ki        <= settings.ki;
                div_sel   <= (settings.n_sel == 2'd3) ? 2'd0 : settings.n_sel;
                if (settings.n_sel == 2'd3)
                    error <= ErrorDivider;
                else if (ref_lost)
                    error <= ErrorRefLost;
                else if (locked_now && error == ErrorRefLost)
                    error <= ErrorNone;
                integ_run <= 1'b1;
                preset_q  <= settings.dac;
                if (state_q != StateManual || dac_write_now) begin
                    integ_load      <= 1'b1;
                    integ_load_code <= settings.dac;
                end
            end else if (!settings.enable || restart_now || state_q == StateManual) begin
                // Return to idle on disable, restart or leaving manual mode
                state_q   <= StateIdle;
                error     <= ErrorNone;
                en_q      <= 1'b0;
                pfd_en_q  <= 1'b0;
                clk_en    <= 1'b0;
                tdc_cal   <= 1'b0;
                integ_run <= 1'b0;
                preset_q  <= DacCentre;
                was_lost  <= 1'b0;
            end else if (ref_lost) begin
                // Wait for the reference
                if (state_q != StateHalted)
                    error <= ErrorRefLost;
                was_lost <= 1'b1;
            end else if (was_lost) begin
                // Restart acquisition, or the whole sequence before it
                was_lost <= 1'b0;
                if (tracking) begin
                    state_q <= StateAcquire;
                end else if (state_q != StateHalted) begin
                    state_q   <= StateBias;
                    timer     <= '0;
                    tdc_cal   <= 1'b0;
                    pfd_en_q  <= 1'b0;
                    integ_run <= 1'b0;
                    preset_q  <= DacCentre;
                end
            end else begin
                case (state_q)
                    StateIdle: begin
                        div_sel  <= (settings.n_sel == 2'd3) ? 2'd0 : settings.n_sel;
                        preset_q <= DacCentre;
                        timer    <= '0;
                        if (settings.n_sel == 2'd3) begin
                            error   <= ErrorDivider;
                            state_q <= StateHalted;
                        end else begin
                            en_q    <= 1'b1;
                            state_q <= StateBias;
                        end
                    end

                    StateBias: begin
                        // Wait for the bias, then calibrate from the slowest ring
                        timer <= timer + 8'd1;
                        if (timer == 8'(BiasCycles - 1)) begin
                            state_q        <= StateCalibrate;
                            tdc_cal        <= 1'b1;
                            tdc_range      <= 2'd0;
                            tdc_trim       <= 5'd0;
                            cal_fine       <= 1'b0;
                            cal_retried    <= 1'b0;
                            cal_age        <= '0;
                            cal_stride_one <= 1'b0;
                            base_steps     <= '0;
                            base_trim      <= '0;
                            skip           <= 2'd2;
                            timer          <= '0;
                        end
                    end

                    StateCalibrate: begin
                        // Age cal mode, and restart it once when no result comes
                        // A conversion started before cal rose can end on any of
                        // the first two reference edges with a meaningless
                        // reading, so results are taken only after that.
                        timer <= timer + 8'd1;
                        if (tdc_cal && !cal_age[1])
                            cal_age <= cal_age + 2'd1;
                        if (!tdc_cal) begin
                            tdc_cal <= 1'b1;
                            cal_age <= '0;
                            timer   <= '0;
                        end else if (timer == 8'd16 && !cal_retried) begin
                            tdc_cal        <= 1'b0;
                            tdc_range      <= 2'd0;
                            tdc_trim       <= 5'd0;
                            cal_fine       <= 1'b0;
                            cal_retried    <= 1'b1;
                            cal_stride_one <= 1'b0;
                            base_steps     <= '0;
                            base_trim      <= '0;
                            skip           <= 2'd2;
                            timer          <= '0;
                        end else if (timer == 8'd16) begin
                            error   <= ErrorTrim;
                            state_q <= StateHalted;
                        end
                        if (cal_fresh && timer != 8'd16) begin
                            timer <= '0;
                            if (skip != 2'd0) begin
                                skip <= skip - 2'd1;
                            end else begin
                                skip <= 2'd2;
                                if (in_window) begin
                                    // Keep the range and trim, leave cal mode
                                    period_q     <= period_steps;
                                    tdc_cal      <= 1'b0;
                                    state_q      <= StateRange;
                                    search       <= Successive;
                                    sar_bit      <= 2'd2;
                                    sar_code     <= '0;
                                    irange       <= 3'd4;
                                    band         <= 4'd8;
                                    count_start  <= 1'b1;
                                end else if (!cal_fine) begin
                                    // Step the range up while its slowest code reads low
                                    if (below && tdc_range != 2'd3) begin
                                        base_steps <= period_steps;
                                        tdc_range  <= tdc_range + 2'd1;
                                    end else if (below) begin
                                        base_steps <= period_steps;
                                        cal_fine   <= 1'b1;
                                        tdc_trim   <= 5'd4;
                                    end else if (tdc_range == 2'd0) begin
                                        error   <= ErrorTrim;
                                        state_q <= StateHalted;
                                    end else begin
                                        tdc_range <= tdc_range - 2'd1;
                                        cal_fine  <= 1'b1;
                                        tdc_trim  <= 5'd4;
                                    end
                                end else if (below) begin
                                    // Step the trim up by four, then by one
                                    base_steps <= period_steps;
                                    base_trim  <= tdc_trim;
                                    if (tdc_trim == 5'd31) begin
                                        error   <= ErrorTrim;
                                        state_q <= StateHalted;
                                    end else begin
                                        tdc_trim <= next_trim;
                                    end
                                end else if (!cal_stride_one) begin
                                    cal_stride_one <= 1'b1;
                                    tdc_trim       <= base_trim + 5'd1;
                                end else begin
                                    error   <= ErrorTrim;
                                    state_q <= StateHalted;
                                end
                            end
                        end
                    end

                    StateRange, StateBand: begin
                        if (count_timeout) begin
                            error   <= ErrorNoCount;
                            state_q <= StateHalted;
                        end else if (count_valid) begin
                            case (search)
                                Successive: begin
                                    if (state_q == StateBand) begin
                                        if (keep) begin
                                            kept_any   <= 1'b1;
                                            kept_count <= count_value;
                                        end else begin
                                            rejected_any   <= 1'b1;
                                            rejected_count <= count_value;
                                        end
                                    end
                                    if (sar_bit != 2'd0) begin
                                        // Try the next bit
                                        sar_code    <= keep ? trial : sar_code;
                                        sar_bit     <= sar_bit - 2'd1;
                                        count_start <= 1'b1;
                                        if (state_q == StateRange)
                                            irange <= 3'((keep ? trial : sar_code) | (4'd1 << (sar_bit - 2'd1)));
                                        else
                                            band <= (keep ? trial : sar_code) | (4'd1 << (sar_bit - 2'd1));
                                    end else if (state_q == StateRange) begin
                                        // Keep the range, search the bands
                                        irange       <= 3'(keep ? trial : sar_code);
                                        state_q      <= StateBand;
                                        sar_bit      <= 2'd3;
                                        sar_code     <= '0;
                                        band         <= 4'd8;
                                        kept_any     <= 1'b0;
                                        rejected_any <= 1'b0;
                                        count_start  <= 1'b1;
                                    end else begin
                                        // Measure a missing neighbour at either end
                                        if (!kept_any && !keep) begin
                                            band        <= 4'd0;
                                            lower_band  <= 4'd0;
                                            upper_count <= count_value;
                                            search      <= Lower;
                                            count_start <= 1'b1;
                                        end else if (!rejected_any && keep) begin
                                            band        <= 4'd14;
                                            lower_band  <= 4'd14;
                                            upper_count <= count_value;
                                            search      <= Lower;
                                            count_start <= 1'b1;
                                        end else begin
                                            lower_band  <= keep ? trial : sar_code;
                                            lower_count <= keep ? count_value : kept_count;
                                            upper_count <= keep ? rejected_count : count_value;
                                            search      <= Pick;
                                        end
                                    end
                                end
                                Lower: begin
                                    lower_count <= count_value;
                                    search      <= Pick;
                                end
                                default: ;
                            endcase
                        end else if (search == Pick) begin
                            // Take the nearer band, or stop if neither reaches
                            if (upper_count <= lower_count || miss_scaled > (Width + 5)'(target)) begin
                                error   <= ErrorNoBand;
                                state_q <= StateHalted;
                            end else begin
                                band            <= (below_gap[Width] || (!above_gap[Width] && below_gap <= above_gap))
                                                   ? lower_band : lower_band + 4'd1;
                                band_step_count <= upper_count - lower_count;
                                state_q         <= StateTrim;
                                trim_start      <= 1'b1;
                            end
                        end
                    end

                    StateTrim: begin
                        count_start <= trim_count_start;
                        kp          <= trim_kp;
                        if (count_timeout) begin
                            error   <= ErrorNoCount;
                            state_q <= StateHalted;
                        end else if (trim_failed) begin
                            error   <= ErrorTrim;
                            state_q <= StateHalted;
                        end else if (trim_done) begin
                            // Acquire from the DAC centre with the trimmed gains
                            ki        <= trim_ki;
                            hop_codes <= trim_hop;
                            preset_q  <= DacCentre;
                            pfd_en_q  <= 1'b1;
                            integ_run <= 1'b1;
                            hop_wait  <= '0;
                            state_q   <= StateAcquire;
                        end
                    end

                    StateAcquire, StateLocked: begin
                        // Keep counting fb, and halt when a count does not return
                        // The TDC gives no result once fb stops, so lock_detect
                        // alone would hold the lock flag.
                        count_start <= 1'b1;
                        if (count_timeout) begin
                            error     <= ErrorNoCount;
                            state_q   <= StateHalted;
                            clk_en    <= 1'b0;
                            pfd_en_q  <= 1'b0;
                            integ_run <= 1'b0;
                        end else if (locked_now) begin
                            state_q <= StateLocked;
                            clk_en  <= 1'b1;
                            if (error == ErrorRefLost)
                                error <= ErrorNone;
                        end else begin
                            state_q <= StateAcquire;
                        end

                        // Hop a band when the DAC nears either end
                        // The band is applied one edge after the decision, on
                        // the edge where the accumulator takes its load, so the
                        // band and the DAC code change together.
                        if (hop_apply) begin
                            band      <= hop_band;
                            hop_apply <= 1'b0;
                        end
                        if (count_timeout) begin
                            hop_wait <= '0;
                        end else if (hop_wait != '0) begin
                            hop_wait <= hop_wait - 5'd1;
                        end else if (dac_now > HopHigh || dac_now < HopLow) begin
                            if ((dac_now > HopHigh && band == 4'd15) || (dac_now < HopLow && band == 4'd0)) begin
                                error <= ErrorDrift;
                            end else begin
                                hop_band        <= (dac_now > HopHigh) ? band + 4'd1 : band - 4'd1;
                                hop_apply       <= 1'b1;
                                integ_load      <= 1'b1;
                                integ_load_code <= (dac_now > HopHigh)
                                                   ? ((dac_now > hop_codes) ? dac_now - hop_codes : 10'd0)
                                                   : ((10'd1023 - dac_now > hop_codes) ? dac_now + hop_codes : 10'd1023);
                                hop_wait        <= HopHoldoff;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // Drive the outputs
    // The trim owns the DAC code, kp and the PFD override while it counts.
    assign state         = state_q;
    assign en            = en_q;
    assign force_up      = trimming && trim_force;
    assign pfd_en        = trimming ? trim_force : pfd_en_q;
    assign integ_preset  = trimming ? trim_dac : preset_q;
    assign integ_freeze  = ref_lost;
    assign count_long    = trimming;
    assign lock_enable   = (tracking || state_q == StateManual) && !ref_lost && !was_lost;
    assign decoder_hold  = ref_lost || was_lost
                           || !(tracking || state_q == StateCalibrate || state_q == StateManual);

endmodule
