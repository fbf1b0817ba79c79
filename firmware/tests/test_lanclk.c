/* Driver tests against a register model */

#include <stdint.h>
#include <stdio.h>
#include <string.h>

#include "lanclk.h"

#define ERROR(code) ((uint32_t)(code) << LANCLK_STATUS_ERROR_SHIFT)
#define LOCKED LANCLK_STATUS_LOCKED
#define LOST LANCLK_STATUS_REF_LOST

/* Register model
   STATUS plays a script, one entry a read, and holds its last entry. */
static uint32_t registers[10];
static const uint32_t *script;
static unsigned script_length;
static unsigned script_index;
static unsigned reads;
static unsigned writes;
static uint32_t written_offset;
static uint32_t written_value;

static int failures;
static int checks;

static void reset_model(const uint32_t *status, unsigned length)
{
    memset(registers, 0, sizeof registers);
    registers[LANCLK_CTRL / 4] = LANCLK_CTRL_ENABLE | (2u << LANCLK_CTRL_N_SEL_SHIFT);
    registers[LANCLK_BAND / 4] = 8;
    registers[LANCLK_IRANGE / 4] = 4;
    registers[LANCLK_DAC / 4] = 512;
    registers[LANCLK_KP / 4] = 16;
    registers[LANCLK_KI / 4] = 8;
    registers[LANCLK_TDC_TRIM / 4] = 16;
    registers[LANCLK_LOCK_CFG / 4] = LANCLK_LOCK_CFG_RESET;
    script = status;
    script_length = length;
    script_index = 0;
    reads = 0;
    writes = 0;
    written_offset = 0xFFFFFFFFu;
    written_value = 0;
}

uint32_t lanclk_read(uint32_t offset)
{
    reads++;
    if (offset == LANCLK_STATUS) {
        uint32_t value = script_length ? script[script_index < script_length ? script_index : script_length - 1] : 0;
        script_index++;
        return value;
    }
    return offset / 4 < 10 ? registers[offset / 4] : 0;
}

void lanclk_write(uint32_t offset, uint32_t value)
{
    writes++;
    written_offset = offset;
    written_value = value;
    if (offset / 4 < 10 && offset != LANCLK_STATUS)
        registers[offset / 4] = value & ~LANCLK_CTRL_RESTART;
}

static void expect(int good, const char *test, const char *what)
{
    checks++;
    if (!good) {
        failures++;
        printf("  FAIL %s: %s\n", test, what);
    }
}

static void expect_result(int result, int wanted, const char *test)
{
    char text[96];

    snprintf(text, sizeof text, "returned %s, expected %s", lanclk_result_name(result), lanclk_result_name(wanted));
    expect(result == wanted, test, text);
}

#define COUNT(array) (sizeof(array) / sizeof((array)[0]))

static void test_ratio(void)
{
    expect(lanclk_ratio_code(8) == 0 && lanclk_ratio_code(12) == 1 && lanclk_ratio_code(16) == 2, "ratio",
           "codes of 8, 12, 16");
    expect(lanclk_ratio_code(10) == LANCLK_ERR_ARGUMENT && lanclk_ratio_code(0) == LANCLK_ERR_ARGUMENT &&
               lanclk_ratio_code(20) == LANCLK_ERR_ARGUMENT,
           "ratio", "10, 0 and 20 refused");

    /* Refuse a bad ratio without a bus access */
    reset_model(NULL, 0);
    expect_result(lanclk_bring_up(10, NULL), LANCLK_ERR_ARGUMENT, "ratio");
    expect(reads == 0 && writes == 0, "ratio", "no access for N = 10");
}

static void test_map(void)
{
    static const int wanted[8] = {LANCLK_OK, LANCLK_ERR_NO_BAND, LANCLK_ERR_TRIM, LANCLK_ERR_REF_LOST,
                                  LANCLK_ERR_RATIO, LANCLK_ERR_DRIFT, LANCLK_ERR_NO_COUNT, LANCLK_ERR_UNKNOWN};

    for (unsigned code = 0; code < 8; code++)
        expect_result(lanclk_map_error(code), wanted[code], "map");
}

static void test_power_up(void)
{
    static const uint32_t quiet[] = {LANCLK_STATE_BIAS};
    static const uint32_t lost[] = {LOST | ERROR(3)};

    reset_model(quiet, COUNT(quiet));
    expect_result(lanclk_power_up(), LANCLK_OK, "power_up");
    expect(writes == 0, "power_up", "no write");

    reset_model(quiet, COUNT(quiet));
    registers[LANCLK_LOCK_CFG / 4] = 0x4043;
    expect_result(lanclk_power_up(), LANCLK_ERR_RESET, "power_up");

    reset_model(quiet, COUNT(quiet));
    registers[LANCLK_CTRL / 4] |= LANCLK_CTRL_MANUAL;
    expect_result(lanclk_power_up(), LANCLK_ERR_RESET, "power_up");

    reset_model(quiet, COUNT(quiet));
    registers[LANCLK_CTRL / 4] &= ~LANCLK_CTRL_ENABLE;
    expect_result(lanclk_power_up(), LANCLK_ERR_RESET, "power_up");

    reset_model(quiet, COUNT(quiet));
    registers[LANCLK_CTRL / 4] |= LANCLK_CTRL_N_SEL_MASK;
    expect_result(lanclk_power_up(), LANCLK_ERR_RATIO, "power_up");

    reset_model(lost, COUNT(lost));
    expect_result(lanclk_power_up(), LANCLK_ERR_REF_LOST, "power_up");
}

static void test_start(void)
{
    static const uint32_t normal[] = {3, 1, 1, 2, 3, 3, 4, 5, 6};
    static const uint32_t from_idle[] = {0, 1, 2, 3, 4, 5, 6};
    static const uint32_t backwards[] = {1, 2, 3, 4, 3};
    static const uint32_t manual[] = {1, 2, LANCLK_STATE_MANUAL};
    static const uint32_t stuck[] = {1, 2, 3};
    static const uint32_t lost[] = {1, 2, LOST | ERROR(3) | 2};
    struct lanclk_trace trace;
    static const unsigned ratios[3] = {8, 12, 16};

    /* Restart with the ratio in one write */
    for (unsigned i = 0; i < 3; i++) {
        reset_model(normal, COUNT(normal));
        expect_result(lanclk_start(ratios[i], 50, &trace), LANCLK_OK, "start");
        expect(writes == 1 && written_offset == LANCLK_CTRL &&
                   written_value == (LANCLK_CTRL_ENABLE | LANCLK_CTRL_RESTART | (i << LANCLK_CTRL_N_SEL_SHIFT)),
               "start", "one CTRL write with enable, n_sel and restart");
    }

    /* Skip the stale state ahead of the restart */
    expect(trace.count == 6 && trace.state[0] == 1 && trace.state[5] == 6 && trace.polls == COUNT(normal), "start",
           "trace 1 to 6 after the stale Range");
    reset_model(from_idle, COUNT(from_idle));
    expect_result(lanclk_start(16, 50, &trace), LANCLK_OK, "start");
    expect(trace.count == 7 && trace.state[0] == 0, "start", "trace from Idle");

    reset_model(backwards, COUNT(backwards));
    expect_result(lanclk_start(16, 50, NULL), LANCLK_ERR_SEQUENCE, "start");
    reset_model(manual, COUNT(manual));
    expect_result(lanclk_start(16, 50, NULL), LANCLK_ERR_SEQUENCE, "start");
    reset_model(lost, COUNT(lost));
    expect_result(lanclk_start(16, 50, NULL), LANCLK_ERR_REF_LOST, "start");

    /* Count the time-out in polls */
    reset_model(stuck, COUNT(stuck));
    expect_result(lanclk_start(16, 37, NULL), LANCLK_ERR_TIMEOUT, "start");
    expect(reads == 37, "start", "37 polls before the time-out");
    reset_model(stuck, COUNT(stuck));
    expect_result(lanclk_start(16, 0, NULL), LANCLK_ERR_TIMEOUT, "start");
}

static void test_halt(void)
{
    static const unsigned errors[] = {1, 2, 4, 6, 0};
    static const int wanted[] = {LANCLK_ERR_NO_BAND, LANCLK_ERR_TRIM, LANCLK_ERR_RATIO, LANCLK_ERR_NO_COUNT,
                                 LANCLK_ERR_UNKNOWN};
    uint32_t script_halt[5] = {1, 2, 3, 4, 0};
    struct lanclk_trace trace;

    for (unsigned i = 0; i < COUNT(errors); i++) {
        script_halt[4] = LANCLK_STATE_HALTED | ERROR(errors[i]);
        reset_model(script_halt, 5);
        expect_result(lanclk_bring_up(16, &trace), wanted[i], "halt");
        expect(trace.count == 5 && trace.state[4] == LANCLK_STATE_HALTED, "halt", "trace ends halted");
    }
}

static void test_lock(void)
{
    static const uint32_t locking[] = {1, 2, 3, 4, 5, 6, 6, 7, 7 | LOCKED};
    static const uint32_t lost[] = {6, 6, LOST | ERROR(3) | 6};
    static const uint32_t never[] = {6};
    static const uint32_t halted[] = {6, LANCLK_STATE_HALTED | ERROR(6)};
    struct lanclk_trace trace;

    reset_model(locking, COUNT(locking));
    expect_result(lanclk_bring_up(12, &trace), LANCLK_OK, "lock");
    expect(trace.polls == COUNT(locking) && trace.count == 7 && trace.state[6] == 7, "lock", "one trace through both calls");

    reset_model(lost, COUNT(lost));
    expect_result(lanclk_wait_lock(20, NULL), LANCLK_ERR_REF_LOST, "lock");
    reset_model(never, COUNT(never));
    expect_result(lanclk_wait_lock(20, NULL), LANCLK_ERR_TIMEOUT, "lock");
    expect(reads == 20, "lock", "20 polls before the time-out");
    reset_model(halted, COUNT(halted));
    expect_result(lanclk_wait_lock(20, NULL), LANCLK_ERR_NO_COUNT, "lock");
}

static void test_check(void)
{
    static const uint32_t locked[] = {7 | LOCKED};
    static const uint32_t drift[] = {7 | LOCKED | ERROR(5)};
    static const uint32_t lost[] = {7 | LOST | ERROR(3)};
    static const uint32_t unlocked[] = {7};
    static const uint32_t halted[] = {LANCLK_STATE_HALTED | ERROR(6)};

    reset_model(locked, 1);
    expect_result(lanclk_check(), LANCLK_OK, "check");
    reset_model(drift, 1);
    expect_result(lanclk_check(), LANCLK_ERR_DRIFT, "check");
    reset_model(lost, 1);
    expect_result(lanclk_check(), LANCLK_ERR_REF_LOST, "check");
    reset_model(unlocked, 1);
    expect_result(lanclk_check(), LANCLK_ERR_SEQUENCE, "check");
    reset_model(halted, 1);
    expect_result(lanclk_check(), LANCLK_ERR_NO_COUNT, "check");
}

static void test_recover(void)
{
    static const uint32_t back[] = {LOST | ERROR(3) | 7, LOST | ERROR(3) | 7, ERROR(3) | 6, ERROR(3) | 7 | LOCKED,
                                    7 | LOCKED};
    static const uint32_t never[] = {LOST | ERROR(3) | 7};
    static const uint32_t halted[] = {LOST | ERROR(3) | 7, LANCLK_STATE_HALTED | ERROR(2)};
    struct lanclk_trace trace;

    reset_model(back, COUNT(back));
    expect_result(lanclk_recover(20, &trace), LANCLK_OK, "recover");
    expect(trace.polls == COUNT(back), "recover", "waits for the error to clear");
    reset_model(never, COUNT(never));
    expect_result(lanclk_recover(20, NULL), LANCLK_ERR_TIMEOUT, "recover");
    expect(reads == 20, "recover", "20 polls before the time-out");
    reset_model(halted, COUNT(halted));
    expect_result(lanclk_recover(20, NULL), LANCLK_ERR_TRIM, "recover");
}

static void test_disable(void)
{
    reset_model(NULL, 0);
    expect_result(lanclk_disable(), LANCLK_OK, "disable");
    expect(written_offset == LANCLK_CTRL && written_value == (2u << LANCLK_CTRL_N_SEL_SHIFT), "disable",
           "enable cleared, n_sel kept");
}

int main(void)
{
    static const struct {
        const char *name;
        void (*run)(void);
    } tests[] = {
        {"ratio", test_ratio},   {"map", test_map},     {"power_up", test_power_up},
        {"start", test_start},   {"halt", test_halt},   {"lock", test_lock},
        {"check", test_check},   {"recover", test_recover}, {"disable", test_disable},
    };
    int failed_tests = 0;

    for (unsigned i = 0; i < COUNT(tests); i++) {
        int before = failures;
        int checks_before = checks;

        tests[i].run();
        printf("%-9s %s (%d checks)\n", tests[i].name, failures == before ? "pass" : "FAIL", checks - checks_before);
        fflush(stdout);
        if (failures != before)
            failed_tests++;
    }
    printf("%d of %u driver tests failed, %d checks\n", failed_tests, (unsigned)COUNT(tests), checks);
    return failed_tests ? 1 : 0;
}
