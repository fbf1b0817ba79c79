# lanclk build and test

SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: all test test-own signoff clean plots

all: logic

include mk/logic.mk
include mk/crossings.mk

test: all test-own signoff

test-own: test-logic
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/lanclk.toml

plots:
	$(PYTHON) scripts/plot_lock.py build/signoff/lanclk/spec/loop/tt/loop_cycles.csv doc/lock_transient.png

clean:
	rm -rf build
include model/model.mk
