// Loop logic types

`timescale 1ps / 1ps

package lanclk_pkg;

    // Sequencer states
    typedef enum logic [3:0] {
        StateIdle      = 4'd0,
        StateBias      = 4'd1,
        StateCalibrate = 4'd2,
        StateRange     = 4'd3,
        StateBand      = 4'd4,
        StateTrim      = 4'd5,
        StateAcquire   = 4'd6,
        StateLocked    = 4'd7,
        StateManual    = 4'd8,
        StateHalted    = 4'd9
    } state_t;

    // Error codes
    localparam logic [2:0] ErrorNone     = 3'd0;
    localparam logic [2:0] ErrorNoBand   = 3'd1;
    localparam logic [2:0] ErrorTrim     = 3'd2;
    localparam logic [2:0] ErrorRefLost  = 3'd3;
    localparam logic [2:0] ErrorDivider  = 3'd4;
    localparam logic [2:0] ErrorDrift    = 3'd5;
    localparam logic [2:0] ErrorNoCount  = 3'd6;

    // Register fields that cross from pclk to clk_ref
    // restart and dac_write are toggles, so a write is seen once.
    typedef struct packed {
        logic       enable;
        logic [1:0] n_sel;
        logic       manual;
        logic       restart;
        logic [3:0] band;
        logic [2:0] irange;
        logic [9:0] dac;
        logic       dac_write;
        logic [4:0] kp;
        logic [7:0] ki;
        logic [1:0] tdc_range;
        logic [4:0] tdc_trim;
        logic [3:0] lock_steps;
        logic [3:0] unlock_steps;
        logic [7:0] lock_count;
    } settings_t;

    // Live values that cross from clk_ref to pclk
    typedef struct packed {
        logic [3:0] state;
        logic       locked;
        logic [2:0] error;
        logic [3:0] band;
        logic [2:0] irange;
        logic [9:0] dac;
        logic [4:0] kp;
        logic [7:0] ki;
        logic [1:0] tdc_range;
        logic [4:0] tdc_trim;
    } readback_t;

    // Register addresses
    localparam logic [5:0] AddrCtrl     = 6'd0;
    localparam logic [5:0] AddrStatus   = 6'd1;
    localparam logic [5:0] AddrBand     = 6'd2;
    localparam logic [5:0] AddrIrange   = 6'd3;
    localparam logic [5:0] AddrDac      = 6'd4;
    localparam logic [5:0] AddrKp       = 6'd5;
    localparam logic [5:0] AddrKi       = 6'd6;
    localparam logic [5:0] AddrTdcTrim  = 6'd7;
    localparam logic [5:0] AddrTdcRange = 6'd8;
    localparam logic [5:0] AddrLockCfg  = 6'd9;

    // LOCK_CFG reset values
    localparam logic [3:0] LockSteps   = 4'd2;
    localparam logic [3:0] UnlockSteps = 4'd4;
    localparam logic [7:0] LockCount   = 8'd64;

endpackage
