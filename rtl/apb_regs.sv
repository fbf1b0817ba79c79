// APB registers

`timescale 1ps / 1ps

module apb_regs
    import lanclk_pkg::*;
#(
    parameter int MissingLimit = 64
) (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  settings_t   straps,
    input  logic        clk_ref,
    input  logic        run,
    output settings_t   settings,
    input  readback_t   live,
    input  logic        ref_toggle,
    input  logic        ref_lost,
    output logic        ref_missing
);

    logic       pclk_run;
    settings_t  shadow;
    settings_t  crossed;
    logic       pending;
    logic       settings_busy;
    logic       settings_received;
    readback_t  readback;
    readback_t  readback_crossed;
    readback_t  readback_reset;
    logic       readback_received;
    logic       access;
    logic       write;
    logic [5:0] index;
    logic       manual;
    logic       known;
    logic       code_register;
    logic       refused;
    logic [2:0] toggle_sync;
    logic [6:0] idle;
    logic [1:0] lost_sync;
    logic       ref_flag;

    // Reset the pclk side with either reset
    reset_sync pclk_reset (
        .clk   (pclk),
        .rst_n (presetn & rst_n),
        .run   (pclk_run)
    );

    // Decode the access
    assign access = psel && penable;
    assign index  = paddr[7:2];
    assign manual = shadow.manual | straps.manual;
    assign known  = paddr[1:0] == 2'b00 && index <= AddrLockCfg;
    assign code_register = index >= AddrBand && index <= AddrTdcRange;
    assign refused = !known || (pwrite && (index == AddrStatus || (code_register && !manual)));
    assign write  = access && pwrite && !refused;
    assign pready = 1'b1;
    assign pslverr = access && refused;

    // Write registers
    // Code registers take writes only in manual mode, where they drive the
    // analog codes. LOCK_CFG and CTRL can be written at any time.
    always_ff @(posedge pclk) begin
        if (!pclk_run) begin
            shadow  <= straps;
            pending <= 1'b0;
        end else begin
            if (!settings_busy)
                pending <= 1'b0;
            if (write) begin
                pending <= 1'b1;
                case (index)
                    AddrCtrl: begin
                        shadow.enable <= pwdata[0];
                        shadow.n_sel  <= pwdata[2:1];
                        shadow.manual <= pwdata[3];
                        if (pwdata[4])
                            shadow.restart <= ~shadow.restart;
                    end
                    AddrBand:     shadow.band      <= pwdata[3:0];
                    AddrIrange:   shadow.irange    <= pwdata[2:0];
                    AddrDac: begin
                        shadow.dac       <= pwdata[9:0];
                        shadow.dac_write <= ~shadow.dac_write;
                    end
                    AddrKp:       shadow.kp        <= pwdata[4:0];
                    AddrKi:       shadow.ki        <= pwdata[7:0];
                    AddrTdcTrim:  shadow.tdc_trim  <= pwdata[4:0];
                    AddrTdcRange: shadow.tdc_range <= pwdata[1:0];
                    AddrLockCfg: begin
                        shadow.lock_steps   <= pwdata[3:0];
                        shadow.unlock_steps <= pwdata[7:4];
                        shadow.lock_count   <= pwdata[15:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Send the settings to clk_ref
    cdc_handshake #(.Width($bits(settings_t))) settings_link (
        .src_clk     (pclk),
        .src_run     (pclk_run),
        .send        (pending),
        .data        (shadow),
        .reset_value (straps),
        .busy        (settings_busy),
        .held        (),
        .dst_clk     (clk_ref),
        .dst_run     (run),
        .received    (settings_received),
        .update      (),
        .dst_data    (crossed)
    );

    // Show the straps until the first write arrives
    // This is combinational in rst_n, so the codes are right from time zero,
    // before any clock edge.
    always_comb begin
        settings = (rst_n && settings_received) ? crossed : straps;
        settings.manual = settings.manual | straps.manual;
    end

    // Bring the live values to pclk
    cdc_handshake #(.Width($bits(readback_t))) readback_link (
        .src_clk     (clk_ref),
        .src_run     (run),
        .send        (1'b1),
        .data        (live),
        .reset_value (live),
        .busy        (),
        .held        (),
        .dst_clk     (pclk),
        .dst_run     (pclk_run),
        .received    (readback_received),
        .update      (),
        .dst_data    (readback_crossed)
    );

    always_comb begin
        readback_reset = '0;
        readback_reset.band      = straps.band;
        readback_reset.irange    = straps.irange;
        readback_reset.dac       = straps.dac;
        readback_reset.kp        = straps.kp;
        readback_reset.ki        = straps.ki;
        readback_reset.tdc_range = straps.tdc_range;
        readback_reset.tdc_trim  = straps.tdc_trim;
        readback = readback_received ? readback_crossed : readback_reset;
    end

    // Watch the reference from pclk
    // At power-up no clock but pclk may run, so only this counter can report
    // a missing reference.
    always_ff @(posedge pclk) begin
        if (!pclk_run) begin
            toggle_sync <= '0;
            idle        <= '0;
            ref_missing <= 1'b0;
            lost_sync   <= '0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};
            lost_sync   <= {lost_sync[0], ref_lost};
            if (toggle_sync[2] != toggle_sync[1]) begin
                idle        <= '0;
                ref_missing <= 1'b0;
            end else if (idle == 7'(MissingLimit - 1)) begin
                ref_missing <= 1'b1;
            end else begin
                idle <= idle + 7'd1;
            end
        end
    end

    assign ref_flag = ref_missing | lost_sync[1];

    // Read registers
    // The read-back word goes stale once clk_ref stops, so the pclk-side
    // reference flag masks the lock bit.
    always_comb begin
        prdata = '0;
        if (psel && !pwrite) begin
            case (index)
                AddrCtrl:     prdata[3:0] = {manual, shadow.n_sel, shadow.enable};
                AddrStatus:   prdata[8:0] = {ref_flag ? ErrorRefLost : readback.error, ref_flag,
                                             readback.locked & ~ref_flag, readback.state};
                AddrBand:     prdata[3:0] = readback.band;
                AddrIrange:   prdata[2:0] = readback.irange;
                AddrDac:      prdata[9:0] = readback.dac;
                AddrKp:       prdata[4:0] = readback.kp;
                AddrKi:       prdata[7:0] = readback.ki;
                AddrTdcTrim:  prdata[4:0] = readback.tdc_trim;
                AddrTdcRange: prdata[1:0] = readback.tdc_range;
                AddrLockCfg:  prdata[15:0] = {shadow.lock_count, shadow.unlock_steps, shadow.lock_steps};
                default: ;
            endcase
        end
    end

endmodule
