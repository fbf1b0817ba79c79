/* lanclk driver */

#ifndef LANCLK_H
#define LANCLK_H

#include <stdint.h>

#include "lanclk_regs.h"

/* Return codes */
enum lanclk_result {
    LANCLK_OK            = 0,
    LANCLK_ERR_ARGUMENT  = -1,
    LANCLK_ERR_RESET     = -2,
    LANCLK_ERR_TIMEOUT   = -3,
    LANCLK_ERR_SEQUENCE  = -4,
    LANCLK_ERR_NO_BAND   = -5,
    LANCLK_ERR_TRIM      = -6,
    LANCLK_ERR_REF_LOST  = -7,
    LANCLK_ERR_RATIO     = -8,
    LANCLK_ERR_DRIFT     = -9,
    LANCLK_ERR_NO_COUNT  = -10,
    LANCLK_ERR_UNKNOWN   = -11
};

/* Poll budgets */
#define LANCLK_START_POLLS    400u
#define LANCLK_LOCK_POLLS     400u
#define LANCLK_RECOVER_POLLS  400u

/* States seen while following the sequencer */
#define LANCLK_TRACE_LENGTH 16u

struct lanclk_trace {
    unsigned polls;
    unsigned count;
    uint8_t  state[LANCLK_TRACE_LENGTH];
    uint32_t status;
};

/* Bus access, provided by the platform */
uint32_t lanclk_read(uint32_t offset);
void lanclk_write(uint32_t offset, uint32_t value);

/* Bring-up */
int lanclk_power_up(void);
int lanclk_start(unsigned ratio, unsigned polls, struct lanclk_trace *trace);
int lanclk_wait_lock(unsigned polls, struct lanclk_trace *trace);
int lanclk_bring_up(unsigned ratio, struct lanclk_trace *trace);

/* Operation */
int lanclk_check(void);
int lanclk_recover(unsigned polls, struct lanclk_trace *trace);
int lanclk_disable(void);

/* Helpers */
int lanclk_ratio_code(unsigned ratio);
int lanclk_map_error(unsigned ip_error);
const char *lanclk_result_name(int result);

#endif
