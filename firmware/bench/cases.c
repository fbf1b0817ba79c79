/* Bring-up cases against the model */

#include <stdarg.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "environment.h"
#include "lanclk.h"

#define FB_TOLERANCE_PPM 1000
#define LOSS_POLLS       20u
#define HOLD_NS          1000u
#define LOSS_NS          400u

static int checks;
static int failures;

static void check(int good, const char *format, ...)
{
    va_list args;

    checks++;
    if (!good)
        failures++;
    printf(good ? "pass " : "miss ");
    va_start(args, format);
    vprintf(format, args);
    va_end(args);
    printf("\n");
    fflush(stdout);
}

static void figure(const char *name, double value)
{
    printf("figure %s %.6g\n", name, value);
}

static void show_trace(const char *label, const struct lanclk_trace *trace)
{
    printf("trace %s %u polls, states", label, trace->polls);
    for (unsigned i = 0; i < trace->count; i++)
        printf(" %u", trace->state[i]);
    printf("\n");
}

/* Whether the trace passes through every state from first to last in order */
static int trace_in_order(const struct lanclk_trace *trace, unsigned first, unsigned last)
{
    unsigned next = first;

    for (unsigned i = 0; i < trace->count && next <= last; i++) {
        if (trace->state[i] == next)
            next++;
        else if (trace->state[i] > next)
            return 0;
    }
    return next > last;
}

/* Check the loop in lock for a while */
static void check_held(const char *label, unsigned ratio)
{
    uint32_t pins;
    int32_t ppm;
    int result;

    env_wait_ns(HOLD_NS);
    result = lanclk_check();
    check(result == LANCLK_OK, "%s: lanclk_check returns %s after %u ns", label, lanclk_result_name(result), HOLD_NS);
    pins = env_pins();
    check(pins & ENV_PIN_CLK_EN, "%s: clk_en high", label);
    check((int)((pins & ENV_PIN_DIV_SEL_MASK) >> ENV_PIN_DIV_SEL_SHIFT) == lanclk_ratio_code(ratio),
          "%s: div_sel %u for N = %u", label, (pins & ENV_PIN_DIV_SEL_MASK) >> ENV_PIN_DIV_SEL_SHIFT, ratio);
    ppm = env_fb_error_ppm();
    figure("fb_error_ppm", ppm);
    check(ppm > -FB_TOLERANCE_PPM && ppm < FB_TOLERANCE_PPM, "%s: feedback frequency %d ppm off the reference",
          label, (int)ppm);
}

/* Power up and lock at one ratio */
static int lock_case(unsigned ratio)
{
    struct lanclk_trace trace;
    uint32_t started = env_time_ns();
    uint32_t ctrl;
    int result;

    result = lanclk_power_up();
    check(result == LANCLK_OK, "power-up returns %s", lanclk_result_name(result));
    result = lanclk_bring_up(ratio, &trace);
    show_trace("bring-up", &trace);
    check(result == LANCLK_OK, "bring-up at N = %u returns %s", ratio, lanclk_result_name(result));
    if (result != LANCLK_OK)
        return 0;
    figure("lock_us", (env_time_ns() - started) * 1e-3);
    figure("lock_polls", trace.polls);
    check(trace_in_order(&trace, LANCLK_STATE_BIAS, LANCLK_STATE_LOCKED),
          "states 1 to 7 seen in order");
    ctrl = lanclk_read(LANCLK_CTRL);
    check((ctrl & LANCLK_CTRL_ENABLE) &&
          (int)((ctrl & LANCLK_CTRL_N_SEL_MASK) >> LANCLK_CTRL_N_SEL_SHIFT) == lanclk_ratio_code(ratio),
          "CTRL reads 0x%x", ctrl);
    check_held("in lock", ratio);
    return 1;
}

/* Lose the reference in lock and recover */
static void ref_loss_case(void)
{
    struct lanclk_trace trace;
    uint32_t stopped, returned, status;
    unsigned polls = 0;
    int result = LANCLK_OK;

    if (!lock_case(16))
        return;

    /* Stop the reference and wait for the firmware to see it */
    env_stop_reference();
    stopped = env_time_ns();
    while (polls < LOSS_POLLS && result != LANCLK_ERR_REF_LOST) {
        result = lanclk_check();
        polls++;
    }
    figure("loss_detect_ns", env_time_ns() - stopped);
    check(result == LANCLK_ERR_REF_LOST, "lanclk_check returns %s after %u polls without reference",
          lanclk_result_name(result), polls);
    status = lanclk_read(LANCLK_STATUS);
    check(LANCLK_STATUS_ERROR(status) == LANCLK_IP_ERROR_REF_LOST && !(status & LANCLK_STATUS_LOCKED),
          "STATUS reads 0x%x while the reference is lost", status);
    check(!(env_pins() & ENV_PIN_PFD_EN), "pfd_en low while the reference is lost");
    env_wait_ns(LOSS_NS);
    result = lanclk_check();
    check(result == LANCLK_ERR_REF_LOST, "lanclk_check still returns %s after %u ns more", lanclk_result_name(result),
          LOSS_NS);

    /* Return the reference and lock again */
    env_start_reference();
    returned = env_time_ns();
    figure("loss_ns", returned - stopped);
    result = lanclk_recover(LANCLK_RECOVER_POLLS, &trace);
    show_trace("recovery", &trace);
    check(result == LANCLK_OK, "recovery returns %s", lanclk_result_name(result));
    if (result != LANCLK_OK)
        return;
    figure("relock_us", (env_time_ns() - returned) * 1e-3);
    check_held("after recovery", 16);
}

/* Target out of reach of every band */
static void no_band_case(unsigned ratio)
{
    struct lanclk_trace trace;
    uint32_t status;
    int result;

    result = lanclk_power_up();
    check(result == LANCLK_OK, "power-up returns %s", lanclk_result_name(result));
    result = lanclk_bring_up(ratio, &trace);
    show_trace("bring-up", &trace);
    check(result == LANCLK_ERR_NO_BAND, "bring-up at N = %u returns %s", ratio, lanclk_result_name(result));
    status = lanclk_read(LANCLK_STATUS);
    check(LANCLK_STATUS_STATE(status) == LANCLK_STATE_HALTED && !(status & LANCLK_STATUS_LOCKED),
          "STATUS reads 0x%x after the search", status);
    check(!(env_pins() & ENV_PIN_CLK_EN), "clk_en low after the search");
}

int bringup_case(const char *name)
{
    checks = 0;
    failures = 0;
    printf("case %s\n", name);
    if (strcmp(name, "lock_n8") == 0)
        lock_case(8);
    else if (strcmp(name, "lock_n12") == 0)
        lock_case(12);
    else if (strcmp(name, "lock_n16") == 0)
        lock_case(16);
    else if (strcmp(name, "ref_loss") == 0)
        ref_loss_case();
    else if (strcmp(name, "no_band_fast_n8") == 0)
        no_band_case(8);
    else if (strcmp(name, "no_band_slow_n16") == 0)
        no_band_case(16);
    else
        check(0, "unknown case %s", name);
    printf("checks %d\n", checks);
    printf("failures %d\n", failures);
    fflush(stdout);
    return failures;
}
