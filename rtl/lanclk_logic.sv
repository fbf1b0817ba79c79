// lanclk loop logic

`timescale 1ps / 1ps

module lanclk_logic
    import lanclk_pkg::*;
(
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [41:0] raw,
    input  logic        fb,
    input  logic        count,
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        strap_manual,
    input  logic [1:0]  strap_n_sel,
    input  logic [3:0]  strap_band,
    input  logic [2:0]  strap_irange,
    input  logic [9:0]  strap_dac,
    input  logic [4:0]  strap_kp,
    input  logic [7:0]  strap_ki,
    input  logic [1:0]  strap_tdc_range,
    input  logic [4:0]  strap_tdc_trim,
    output logic        en,
    output logic        pfd_en,
    output logic        force_up,
    output logic        clk_en,
    output logic        tdc_cal,
    output logic [1:0]  tdc_range,
    output logic [4:0]  tdc_trim,
    output logic [3:0]  band,
    output logic [2:0]  irange,
    output logic [30:0] therm,
    output logic [4:0]  bin,
    output logic [4:0]  kp,
    output logic [1:0]  div_sel,
    output logic        locked,
    output logic [2:0]  error
);

    localparam int CountWidth = 11;

    logic                  run_sync;
    logic                  run;
    settings_t             straps;
    settings_t             settings;
    readback_t             live;
    logic                  ref_toggle;
    logic                  ref_lost_fb;
    logic                  ref_lost_now;
    logic                  ref_missing;
    logic [1:0]            lost_sync;

    logic                  valid;
    logic signed [11:0]    tdc_error;
    logic [7:0]            period_steps;
    logic                  decoder_hold;

    logic                  count_start;
    logic                  count_long;
    logic                  count_valid;
    logic [CountWidth-1:0] count_value;
    logic                  count_timeout;

    logic [9:0]            dac_code;
    logic                  integ_run;
    logic [9:0]            integ_preset;
    logic                  integ_load;
    logic [9:0]            integ_load_code;
    logic                  integ_freeze;
    logic                  locked_q;
    logic                  lock_enable;

    logic                  seq_en;
    logic                  seq_pfd_en;
    logic                  seq_force_up;
    logic                  seq_clk_en;
    logic                  seq_tdc_cal;
    logic [1:0]            seq_tdc_range;
    logic [4:0]            seq_tdc_trim;
    logic [3:0]            seq_band;
    logic [2:0]            seq_irange;
    logic [4:0]            seq_kp;
    logic [7:0]            seq_ki;
    logic [1:0]            seq_div_sel;
    state_t                seq_state;
    logic [2:0]            seq_error;

    // Synchronise the reset
    // run is also gated by rst_n itself, so every output shows its reset
    // value from time zero, before any clk_ref edge.
    reset_sync ref_reset (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .run   (run_sync)
    );

    assign run = run_sync & rst_n;

    // Pack the straps as register reset values
    always_comb begin
        straps              = '0;
        straps.enable       = 1'b1;
        straps.n_sel        = strap_n_sel;
        straps.manual       = strap_manual;
        straps.band         = strap_band;
        straps.irange       = strap_irange;
        straps.dac          = strap_dac;
        straps.kp           = strap_kp;
        straps.ki           = strap_ki;
        straps.tdc_range    = strap_tdc_range;
        straps.tdc_trim     = strap_tdc_trim;
        straps.lock_steps   = LockSteps;
        straps.unlock_steps = UnlockSteps;
        straps.lock_count   = LockCount;
    end

    // Registers
    always_comb begin
        live.state     = seq_state;
        live.locked    = locked;
        live.error     = error;
        live.band      = band;
        live.irange    = irange;
        live.dac       = dac_code;
        live.kp        = kp;
        live.ki        = seq_ki;
        live.tdc_range = tdc_range;
        live.tdc_trim  = tdc_trim;
    end

    apb_regs registers (
        .pclk        (pclk),
        .presetn     (presetn),
        .rst_n       (rst_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .pready      (pready),
        .pslverr     (pslverr),
        .straps      (straps),
        .clk_ref     (clk_ref),
        .run         (run),
        .settings    (settings),
        .live        (live),
        .ref_toggle  (ref_toggle),
        .ref_lost    (ref_lost_fb),
        .ref_missing (ref_missing)
    );

    // Watch the reference from fb
    ref_watch watch (
        .clk_ref    (clk_ref),
        .fb         (fb),
        .rst_n      (rst_n),
        .ref_toggle (ref_toggle),
        .ref_lost   (ref_lost_fb)
    );

    assign ref_lost_now = ref_lost_fb & rst_n;

    always_ff @(posedge clk_ref) begin
        if (!run)
            lost_sync <= '0;
        else
            lost_sync <= {lost_sync[0], ref_lost_fb};
    end

    // Decode the TDC
    tdc_decode decode (
        .clk_ref      (clk_ref),
        .rst_n        (run_sync),
        .raw          (raw),
        .restart      (decoder_hold),
        .valid        (valid),
        .error        (tdc_error),
        .start_code   (),
        .stop_code    (),
        .delta        (),
        .sign         (),
        .magnitude    (),
        .period_steps (period_steps)
    );

    // Count the divider tap
    fb_count #(.Width(CountWidth)) feedback_counter (
        .clk_ref     (clk_ref),
        .run         (run),
        .rst_n       (rst_n),
        .count       (count),
        .start       (count_start),
        .long_window (count_long),
        .busy        (),
        .valid       (count_valid),
        .value       (count_value),
        .timeout     (count_timeout)
    );

    // Sequence the start-up and track drift
    startup_seq #(.Width(CountWidth)) sequencer (
        .clk_ref         (clk_ref),
        .run             (run),
        .settings        (settings),
        .ref_lost        (lost_sync[1]),
        .tdc_valid       (valid),
        .period_steps    (period_steps),
        .decoder_hold    (decoder_hold),
        .count_start     (count_start),
        .count_long      (count_long),
        .count_valid     (count_valid),
        .count_value     (count_value),
        .count_timeout   (count_timeout),
        .dac_now         (dac_code),
        .integ_run       (integ_run),
        .integ_preset    (integ_preset),
        .integ_load      (integ_load),
        .integ_load_code (integ_load_code),
        .integ_freeze    (integ_freeze),
        .locked_now      (locked_q),
        .lock_enable     (lock_enable),
        .en              (seq_en),
        .pfd_en          (seq_pfd_en),
        .force_up        (seq_force_up),
        .clk_en          (seq_clk_en),
        .tdc_cal         (seq_tdc_cal),
        .tdc_range       (seq_tdc_range),
        .tdc_trim        (seq_tdc_trim),
        .band            (seq_band),
        .irange          (seq_irange),
        .kp              (seq_kp),
        .ki              (seq_ki),
        .div_sel         (seq_div_sel),
        .state           (seq_state),
        .error           (seq_error)
    );

    // Integrate the TDC error
    integ_acc integral (
        .clk_ref   (clk_ref),
        .run       (run & integ_run),
        .preset    (run ? integ_preset : settings.dac),
        .ki        (seq_ki),
        .freeze    (integ_freeze),
        .load      (integ_load),
        .load_code (integ_load_code),
        .valid     (valid),
        .error     (tdc_error),
        .code      (dac_code),
        .therm     (therm),
        .bin       (bin)
    );

    // Detect lock
    lock_detect lock (
        .clk_ref      (clk_ref),
        .run          (run),
        .enable       (lock_enable),
        .valid        (valid),
        .error        (tdc_error),
        .lock_steps   (settings.lock_steps),
        .unlock_steps (settings.unlock_steps),
        .lock_count   (settings.lock_count),
        .locked       (locked_q)
    );

    // Drive the outputs
    // Until run rises they follow the straps or the registers, so the codes
    // are defined before the first clk_ref edge.
    assign en        = run ? seq_en : settings.manual;
    assign pfd_en    = (run ? seq_pfd_en : settings.manual) & ~ref_lost_now;
    assign force_up  = run & seq_force_up;
    assign clk_en    = run ? seq_clk_en : settings.manual;
    assign tdc_cal   = run & seq_tdc_cal;
    assign tdc_range = run ? seq_tdc_range : settings.tdc_range;
    assign tdc_trim  = run ? seq_tdc_trim : settings.tdc_trim;
    assign band      = run ? seq_band : settings.band;
    assign irange    = run ? seq_irange : settings.irange;
    assign kp        = run ? seq_kp : settings.kp;
    assign div_sel   = run ? seq_div_sel : (settings.n_sel == 2'd3) ? 2'd0 : settings.n_sel;
    assign locked    = run & locked_q & ~ref_lost_now;
    assign error     = (ref_lost_now | (ref_missing & rst_n)) ? ErrorRefLost : run ? seq_error : ErrorNone;

`ifndef SYNTHESIS
    // Count assertion failures for the benches
    /* verilator lint_off UNUSEDSIGNAL */
    int assertion_failures;
    /* verilator lint_on UNUSEDSIGNAL */

    assign assertion_failures = checks.failures + registers.settings_link.failures
                                + registers.readback_link.failures;

    lanclk_checks checks (
        .clk_ref     (clk_ref),
        .run         (run),
        .valid       (valid),
        .tdc_error   (tdc_error),
        .locked      (locked),
        .therm       (therm),
        .bin         (bin),
        .dac_code    (dac_code),
        .div_sel     (div_sel),
        .kp          (kp),
        .pfd_en      (pfd_en),
        .state       (seq_state),
        .error       (error),
        .count_valid (count_valid),
        .count_value (count_value)
    );
`endif

endmodule
