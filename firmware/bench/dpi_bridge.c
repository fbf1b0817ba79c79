/* DPI bridge between the testbench and the firmware */

#define _XOPEN_SOURCE 700

#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <ucontext.h>

#include "svdpi.h"

#include "environment.h"
#include "lanclk.h"

/* Request kinds, as tb_bringup decodes them */
enum request_kind {
    REQUEST_DONE      = 0,
    REQUEST_READ      = 1,
    REQUEST_WRITE     = 2,
    REQUEST_STOP_REF  = 3,
    REQUEST_START_REF = 4,
    REQUEST_WAIT_NS   = 5,
    REQUEST_TIME_NS   = 6,
    REQUEST_FB_PPM    = 7,
    REQUEST_PINS      = 8
};

#define STACK_BYTES (1u << 20)

static ucontext_t bench_context;
static ucontext_t firmware_context;
static char *stack;
static char case_name[64];
static int finished;
static int kind;
static uint32_t request_address;
static uint32_t request_data;
static uint32_t reply;

/* Hand one request to the testbench and wait for its reply
   Verilator 5.046 rejects timing controls in DPI-exported tasks, so the
   firmware runs as a coroutine and the testbench carries out each request. */
static uint32_t request(int what, uint32_t address, uint32_t data)
{
    kind = what;
    request_address = address;
    request_data = data;
    swapcontext(&firmware_context, &bench_context);
    return reply;
}

static void firmware_entry(void)
{
    int failures = bringup_case(case_name);

    fflush(stdout);
    finished = 1;
    kind = REQUEST_DONE;
    request_data = (uint32_t)failures;
    swapcontext(&firmware_context, &bench_context);
}

uint32_t lanclk_read(uint32_t offset)
{
    return request(REQUEST_READ, offset, 0);
}

void lanclk_write(uint32_t offset, uint32_t value)
{
    request(REQUEST_WRITE, offset, value);
}

void env_stop_reference(void)
{
    request(REQUEST_STOP_REF, 0, 0);
}

void env_start_reference(void)
{
    request(REQUEST_START_REF, 0, 0);
}

void env_wait_ns(uint32_t ns)
{
    request(REQUEST_WAIT_NS, 0, ns);
}

uint32_t env_time_ns(void)
{
    return request(REQUEST_TIME_NS, 0, 0);
}

int32_t env_fb_error_ppm(void)
{
    return (int32_t)request(REQUEST_FB_PPM, 0, 0);
}

uint32_t env_pins(void)
{
    return request(REQUEST_PINS, 0, 0);
}

/* DPI imports of tb_bringup */
int bringup_begin(const char *name)
{
    snprintf(case_name, sizeof case_name, "%s", name);
    stack = malloc(STACK_BYTES);
    if (stack == NULL)
        return -1;
    if (getcontext(&firmware_context) != 0)
        return -1;
    firmware_context.uc_stack.ss_sp = stack;
    firmware_context.uc_stack.ss_size = STACK_BYTES;
    firmware_context.uc_link = NULL;
    makecontext(&firmware_context, firmware_entry, 0);
    finished = 0;
    return 0;
}

int bringup_step(int reply_value, int *address, int *data)
{
    if (!finished) {
        reply = (uint32_t)reply_value;
        swapcontext(&bench_context, &firmware_context);
    }
    *address = (int)request_address;
    *data = (int)request_data;
    return kind;
}
