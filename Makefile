# lanclk build and test

SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: all test test-own signoff clean plots datasheet datasheet-ci

all: logic

include mk/logic.mk
include mk/crossings.mk
include mk/wireloads.mk
include mk/flow.mk
include model/model.mk
include mk/firmware.mk

test: all test-own signoff

test-own: test-logic test-firmware
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/lanclk.toml

plots:
	$(PYTHON) scripts/plot_lock.py build/signoff/lanclk/spec/loop/tt/loop_cycles.csv doc/lock_transient.png
	$(PYTHON) model/plot_step.py build/signoff/lanclk/spec/step/tt/step_compare.csv doc/step_response.png
	$(PYTHON) scripts/plot_noise.py doc/phase_noise.png --sources ss \
	    --corner tt build/signoff/lanclk/spec/noise/tt/phase_noise.csv \
	    --corner ss build/signoff/lanclk/spec/noise/ss/phase_noise.csv \
	    --corner ff build/signoff/lanclk/spec/noise/ff/phase_noise.csv \
	    --title "Closed-loop phase noise at 5.0 GHz: totals by corner, sources at ss (noise bench, model)"
	$(PYTHON) scripts/plot_tuning.py build/signoff/lanclk/spec/model/tt doc/tuning_curves.png \
	    "the sign-off run in build/signoff/lanclk"

# Results tables of the datasheet from a sign-off run
# The run's commit and date must be given, for example
# make datasheet DATASHEET_COMMIT=04f1a48 DATASHEET_DATE=2026-12-21
# The committed tables come from the clean-clone CI run of bd178e7. The figures of the CI run of
# 04f1a48, typed into a case folder, serve the generator's test: make datasheet-ci
DATASHEET_SPEC   ?= build/signoff/lanclk/spec
DATASHEET_REPORT ?= build/signoff/lanclk/report.json
DATASHEET_RUN    ?= the sign-off run (signoff run signoff/lanclk.toml)

datasheet:
	$(PYTHON) scripts/datasheet_tables.py --spec $(DATASHEET_SPEC) --report $(DATASHEET_REPORT) \
	    --run "$(DATASHEET_RUN)" --commit "$(DATASHEET_COMMIT)" --date "$(DATASHEET_DATE)" --out doc/datasheet_results.md

datasheet-ci:
	$(MAKE) --no-print-directory datasheet DATASHEET_SPEC=tests/cases/datasheet/ci_04f1a48 \
	    DATASHEET_REPORT=tests/cases/datasheet/ci_04f1a48/report.json DATASHEET_COMMIT=04f1a48 DATASHEET_DATE=2026-12-21 \
	    DATASHEET_RUN="the clean-clone CI run (bash .ci/run, figures typed from the README into tests/cases/datasheet/ci_04f1a48)"

clean:
	rm -rf build
