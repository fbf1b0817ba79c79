# Model parameters for the logic bench

MODEL_CORNERS ?= tt ss ff
MODEL_PARAMS  := $(MODEL_CORNERS:%=tests/cases/model_params_%.args)

.PHONY: model-params

model-params: $(MODEL_PARAMS)

# Fit the blocks at one corner
# The bench writes its parameters before it runs the logic, so a row that fails
# later (a lock time, say) does not stop the file; a missing file still does.
tests/cases/model_params_%.args: model/*.py model/sv/*.sv benches/model.py
	-$(SIGNOFF) sim signoff/lanclk.toml model --corner $* -j 1 --out build/model_params/$*
	$(PYTHON) model/write_params.py build/model_params/$*/spec/model/$*/model_params.json $* $@
