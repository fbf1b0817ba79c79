/* lanclk driver */

#include "lanclk.h"

#include <stddef.h>

static void trace_clear(struct lanclk_trace *trace)
{
    if (trace == NULL)
        return;
    trace->polls = 0;
    trace->count = 0;
    trace->status = 0;
}

/* Record a poll and any new state */
static void trace_poll(struct lanclk_trace *trace, uint32_t status)
{
    unsigned state = LANCLK_STATUS_STATE(status);

    if (trace == NULL)
        return;
    trace->polls++;
    trace->status = status;
    if (trace->count == 0 || trace->state[trace->count - 1] != state) {
        if (trace->count < LANCLK_TRACE_LENGTH)
            trace->state[trace->count++] = (uint8_t)state;
    }
}

int lanclk_ratio_code(unsigned ratio)
{
    switch (ratio) {
    case 8:
        return 0;
    case 12:
        return 1;
    case 16:
        return 2;
    default:
        return LANCLK_ERR_ARGUMENT;
    }
}

int lanclk_map_error(unsigned ip_error)
{
    switch (ip_error) {
    case LANCLK_IP_ERROR_NONE:
        return LANCLK_OK;
    case LANCLK_IP_ERROR_NO_BAND:
        return LANCLK_ERR_NO_BAND;
    case LANCLK_IP_ERROR_TRIM:
        return LANCLK_ERR_TRIM;
    case LANCLK_IP_ERROR_REF_LOST:
        return LANCLK_ERR_REF_LOST;
    case LANCLK_IP_ERROR_DIVIDER:
        return LANCLK_ERR_RATIO;
    case LANCLK_IP_ERROR_DRIFT:
        return LANCLK_ERR_DRIFT;
    case LANCLK_IP_ERROR_NO_COUNT:
        return LANCLK_ERR_NO_COUNT;
    default:
        return LANCLK_ERR_UNKNOWN;
    }
}

const char *lanclk_result_name(int result)
{
    switch (result) {
    case LANCLK_OK:
        return "ok";
    case LANCLK_ERR_ARGUMENT:
        return "argument";
    case LANCLK_ERR_RESET:
        return "reset";
    case LANCLK_ERR_TIMEOUT:
        return "timeout";
    case LANCLK_ERR_SEQUENCE:
        return "sequence";
    case LANCLK_ERR_NO_BAND:
        return "no_band";
    case LANCLK_ERR_TRIM:
        return "trim";
    case LANCLK_ERR_REF_LOST:
        return "ref_lost";
    case LANCLK_ERR_RATIO:
        return "ratio";
    case LANCLK_ERR_DRIFT:
        return "drift";
    case LANCLK_ERR_NO_COUNT:
        return "no_count";
    default:
        return "unknown";
    }
}

/* Halt reason of a halted sequencer */
static int halt_result(uint32_t status)
{
    int result = lanclk_map_error(LANCLK_STATUS_ERROR(status));

    /* A halt with no error code is not a defined outcome. */
    return result == LANCLK_OK ? LANCLK_ERR_UNKNOWN : result;
}

int lanclk_power_up(void)
{
    uint32_t lock_cfg = lanclk_read(LANCLK_LOCK_CFG);
    uint32_t ctrl = lanclk_read(LANCLK_CTRL);
    uint32_t status = lanclk_read(LANCLK_STATUS);

    /* Check the reset values */
    if (lock_cfg != LANCLK_LOCK_CFG_RESET)
        return LANCLK_ERR_RESET;
    if ((ctrl & ~LANCLK_CTRL_USED) != 0 || !(ctrl & LANCLK_CTRL_ENABLE))
        return LANCLK_ERR_RESET;
    if ((ctrl & LANCLK_CTRL_N_SEL_MASK) == LANCLK_CTRL_N_SEL_MASK)
        return LANCLK_ERR_RATIO;
    if (ctrl & LANCLK_CTRL_MANUAL)
        return LANCLK_ERR_RESET;
    if ((status & ~LANCLK_STATUS_USED) != 0)
        return LANCLK_ERR_RESET;

    /* Report a missing reference before anything is started */
    if (status & LANCLK_STATUS_REF_LOST)
        return LANCLK_ERR_REF_LOST;
    return LANCLK_OK;
}

int lanclk_start(unsigned ratio, unsigned polls, struct lanclk_trace *trace)
{
    int code = lanclk_ratio_code(ratio);
    unsigned highest = LANCLK_STATE_IDLE;
    int restarted = 0;

    if (code < 0)
        return code;
    trace_clear(trace);

    /* Restart at the new ratio in one write */
    lanclk_write(LANCLK_CTRL, LANCLK_CTRL_ENABLE | ((uint32_t)code << LANCLK_CTRL_N_SEL_SHIFT) |
                                  LANCLK_CTRL_RESTART);

    /* Follow the sequencer up to acquisition */
    while (polls-- > 0) {
        uint32_t status = lanclk_read(LANCLK_STATUS);
        unsigned state = LANCLK_STATUS_STATE(status);

        trace_poll(trace, status);
        if (status & LANCLK_STATUS_REF_LOST)
            return LANCLK_ERR_REF_LOST;

        /* STATUS can show the old state for a few cycles after the write,
           so states count only from the first Idle or Bias. */
        if (!restarted) {
            restarted = state <= LANCLK_STATE_BIAS;
            if (trace != NULL && !restarted)
                trace->count = 0;
            highest = state;
            continue;
        }
        if (state == LANCLK_STATE_HALTED)
            return halt_result(status);
        if (state > LANCLK_STATE_LOCKED)
            return LANCLK_ERR_SEQUENCE;
        if (state < highest && highest > LANCLK_STATE_BIAS)
            return LANCLK_ERR_SEQUENCE;
        if (state > highest)
            highest = state;
        if (state >= LANCLK_STATE_ACQUIRE)
            return LANCLK_OK;
    }
    return LANCLK_ERR_TIMEOUT;
}

int lanclk_wait_lock(unsigned polls, struct lanclk_trace *trace)
{
    while (polls-- > 0) {
        uint32_t status = lanclk_read(LANCLK_STATUS);
        unsigned state = LANCLK_STATUS_STATE(status);

        trace_poll(trace, status);
        if (status & LANCLK_STATUS_REF_LOST)
            return LANCLK_ERR_REF_LOST;
        if (state == LANCLK_STATE_HALTED)
            return halt_result(status);
        if (state != LANCLK_STATE_ACQUIRE && state != LANCLK_STATE_LOCKED)
            return LANCLK_ERR_SEQUENCE;
        if (state == LANCLK_STATE_LOCKED && (status & LANCLK_STATUS_LOCKED))
            return LANCLK_OK;
    }
    return LANCLK_ERR_TIMEOUT;
}

int lanclk_bring_up(unsigned ratio, struct lanclk_trace *trace)
{
    int result = lanclk_start(ratio, LANCLK_START_POLLS, trace);

    if (result != LANCLK_OK)
        return result;
    return lanclk_wait_lock(LANCLK_LOCK_POLLS, trace);
}

int lanclk_check(void)
{
    uint32_t status = lanclk_read(LANCLK_STATUS);
    unsigned state = LANCLK_STATUS_STATE(status);

    if (status & LANCLK_STATUS_REF_LOST)
        return LANCLK_ERR_REF_LOST;
    if (state == LANCLK_STATE_HALTED)
        return halt_result(status);

    /* Drift past the last band leaves the loop tracking, so it is reported
       ahead of the lock flag. */
    if (LANCLK_STATUS_ERROR(status) != LANCLK_IP_ERROR_NONE)
        return lanclk_map_error(LANCLK_STATUS_ERROR(status));
    if (state != LANCLK_STATE_LOCKED || !(status & LANCLK_STATUS_LOCKED))
        return LANCLK_ERR_SEQUENCE;
    return LANCLK_OK;
}

int lanclk_recover(unsigned polls, struct lanclk_trace *trace)
{
    trace_clear(trace);

    /* Wait for the reference */
    while (polls > 0) {
        uint32_t status = lanclk_read(LANCLK_STATUS);

        polls--;
        trace_poll(trace, status);
        if (LANCLK_STATUS_STATE(status) == LANCLK_STATE_HALTED)
            return halt_result(status);
        if (!(status & LANCLK_STATUS_REF_LOST))
            break;
    }

    /* Wait for lock and the error to clear */
    while (polls-- > 0) {
        uint32_t status = lanclk_read(LANCLK_STATUS);
        unsigned state = LANCLK_STATUS_STATE(status);

        trace_poll(trace, status);
        if (state == LANCLK_STATE_HALTED)
            return halt_result(status);
        if (state == LANCLK_STATE_LOCKED && (status & LANCLK_STATUS_LOCKED) &&
            LANCLK_STATUS_ERROR(status) == LANCLK_IP_ERROR_NONE)
            return LANCLK_OK;
    }
    return LANCLK_ERR_TIMEOUT;
}

int lanclk_disable(void)
{
    uint32_t ctrl = lanclk_read(LANCLK_CTRL);

    lanclk_write(LANCLK_CTRL, ctrl & ~(LANCLK_CTRL_ENABLE | LANCLK_CTRL_RESTART));
    return LANCLK_OK;
}
