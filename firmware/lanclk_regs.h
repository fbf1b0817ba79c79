/* lanclk register map */

#ifndef LANCLK_REGS_H
#define LANCLK_REGS_H

/* Register offsets */
#define LANCLK_CTRL       0x00u
#define LANCLK_STATUS     0x04u
#define LANCLK_BAND       0x08u
#define LANCLK_IRANGE     0x0Cu
#define LANCLK_DAC        0x10u
#define LANCLK_KP         0x14u
#define LANCLK_KI         0x18u
#define LANCLK_TDC_TRIM   0x1Cu
#define LANCLK_TDC_RANGE  0x20u
#define LANCLK_LOCK_CFG   0x24u

/* CTRL fields */
#define LANCLK_CTRL_ENABLE        0x01u
#define LANCLK_CTRL_N_SEL_SHIFT   1u
#define LANCLK_CTRL_N_SEL_MASK    0x06u
#define LANCLK_CTRL_MANUAL        0x08u
#define LANCLK_CTRL_RESTART       0x10u
#define LANCLK_CTRL_USED          0x0Fu

/* STATUS fields */
#define LANCLK_STATUS_STATE_MASK   0x00Fu
#define LANCLK_STATUS_LOCKED       0x010u
#define LANCLK_STATUS_REF_LOST     0x020u
#define LANCLK_STATUS_ERROR_SHIFT  6u
#define LANCLK_STATUS_ERROR_MASK   0x1C0u
#define LANCLK_STATUS_USED         0x1FFu

#define LANCLK_STATUS_STATE(status)  ((status) & LANCLK_STATUS_STATE_MASK)
#define LANCLK_STATUS_ERROR(status)  (((status) & LANCLK_STATUS_ERROR_MASK) >> LANCLK_STATUS_ERROR_SHIFT)

/* Code register widths */
#define LANCLK_BAND_MASK       0x00Fu
#define LANCLK_IRANGE_MASK     0x007u
#define LANCLK_DAC_MASK        0x3FFu
#define LANCLK_KP_MASK         0x01Fu
#define LANCLK_KI_MASK         0x0FFu
#define LANCLK_TDC_TRIM_MASK   0x01Fu
#define LANCLK_TDC_RANGE_MASK  0x003u

/* LOCK_CFG fields and reset value */
#define LANCLK_LOCK_CFG_LOCK_STEPS_MASK    0x000Fu
#define LANCLK_LOCK_CFG_UNLOCK_STEPS_SHIFT 4u
#define LANCLK_LOCK_CFG_UNLOCK_STEPS_MASK  0x00F0u
#define LANCLK_LOCK_CFG_COUNT_SHIFT        8u
#define LANCLK_LOCK_CFG_COUNT_MASK         0xFF00u
#define LANCLK_LOCK_CFG_RESET              0x4042u

/* Sequencer states (STATUS.state) */
enum lanclk_state {
    LANCLK_STATE_IDLE      = 0,
    LANCLK_STATE_BIAS      = 1,
    LANCLK_STATE_CALIBRATE = 2,
    LANCLK_STATE_RANGE     = 3,
    LANCLK_STATE_BAND      = 4,
    LANCLK_STATE_TRIM      = 5,
    LANCLK_STATE_ACQUIRE   = 6,
    LANCLK_STATE_LOCKED    = 7,
    LANCLK_STATE_MANUAL    = 8,
    LANCLK_STATE_HALTED    = 9
};

/* Error codes of the IP (STATUS.error) */
enum lanclk_ip_error {
    LANCLK_IP_ERROR_NONE     = 0,
    LANCLK_IP_ERROR_NO_BAND  = 1,
    LANCLK_IP_ERROR_TRIM     = 2,
    LANCLK_IP_ERROR_REF_LOST = 3,
    LANCLK_IP_ERROR_DIVIDER  = 4,
    LANCLK_IP_ERROR_DRIFT    = 5,
    LANCLK_IP_ERROR_NO_COUNT = 6
};

#endif
