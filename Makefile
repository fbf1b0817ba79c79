# lanclk build and test

SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: all test test-own signoff clean plots

all: logic

include mk/logic.mk
include mk/crossings.mk
include mk/wireloads.mk
include mk/flow.mk
include model/model.mk

test: all test-own signoff

test-own: test-logic
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/lanclk.toml

plots:
	$(PYTHON) scripts/plot_lock.py build/signoff/lanclk/spec/loop/tt/loop_cycles.csv doc/lock_transient.png
	$(PYTHON) model/plot_step.py build/signoff/lanclk/spec/step/tt/step_compare.csv doc/step_response.png
	$(PYTHON) scripts/plot_noise.py build/signoff/lanclk/spec/noise/ss/phase_noise.csv doc/phase_noise.png \
	    "Phase noise by source at ss, 5.0 GHz (noise bench, model estimate)"

clean:
	rm -rf build
