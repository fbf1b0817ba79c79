# Firmware build and tests

FIRMWARE_BUILD  := build/firmware
FIRMWARE_CC     ?= gcc
FIRMWARE_CFLAGS := -O2 -std=c11 -Wall -Wextra -Werror
FIRMWARE_SOURCES := firmware/lanclk.c firmware/lanclk.h firmware/lanclk_regs.h

.PHONY: test-firmware test-driver test-bringup

test-firmware: test-driver test-bringup

# Driver against the register model in C
$(FIRMWARE_BUILD)/test_lanclk: firmware/tests/test_lanclk.c $(FIRMWARE_SOURCES)
	@mkdir -p $(FIRMWARE_BUILD)
	$(FIRMWARE_CC) $(FIRMWARE_CFLAGS) -I firmware -o $@ firmware/tests/test_lanclk.c firmware/lanclk.c

test-driver: $(FIRMWARE_BUILD)/test_lanclk
	$(FIRMWARE_BUILD)/test_lanclk

# Bring-up through DPI against the committed tt fit
test-bringup:
	$(PYTHON) model/bringup.py tests/cases/model_params_tt.args --out $(FIRMWARE_BUILD)/bringup_tt
