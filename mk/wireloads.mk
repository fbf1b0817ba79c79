# Doubled wire loads

WIRE_BUILD    := build/wireloads
WIRE_DOC      := doc/wire_loads.md
WIRE_BENCHES  ?= osc tdc tdcglitch div biasstart pfd spur noise duty offset model loop step
WIRE_CORNERS  ?= tt ss ff
WIRE_BASE     ?= --base build/signoff/lanclk/spec/values.csv --base-run "the sign-off run in build/signoff/lanclk"
WIRE_TIME     ?= /usr/bin/time
WIRE_RUNS     := $(foreach bench,$(WIRE_BENCHES),$(foreach corner,$(WIRE_CORNERS),$(WIRE_BUILD)/$(bench)/$(corner).rc))

.PHONY: wire-loads wire-loads-doc wire-loads-clean

# Run every bench at every corner with wire = 2
# Each run is a target of its own, so `make -j N wire-loads` runs N at once and a
# finished run is not repeated. A run that fails still leaves its exit status.
wire-loads: $(WIRE_RUNS)
	@$(MAKE) --no-print-directory wire-loads-doc

$(WIRE_BUILD)/%.rc:
	@mkdir -p $(@D)
	@echo "== $(*D) at $(*F), wire 2"
	@{ git rev-parse --short HEAD; git status --porcelain -- circuits benches scripts model signoff | grep -q . && echo "with local changes" || true; } \
	    | paste -sd' ' > $(WIRE_BUILD)/$*.commit
	@-$(WIRE_TIME) -f "time: cpu %U %S wall %e" -o $(WIRE_BUILD)/$*.time \
	    $(SIGNOFF) sim signoff/lanclk.toml $(*D) --corner $(*F) --at wire=2 -j 1 \
	    --out $(WIRE_BUILD)/$* > $(WIRE_BUILD)/$*.log 2>&1; echo "$$?" > $@.part
	@mv $@.part $@
	@grep '^row ' $(WIRE_BUILD)/$*.log || tail -n 3 $(WIRE_BUILD)/$*.log

# Rewrite the table from the runs that exist
# WIRE_BASE holds one or more --base values.csv --base-run NAME pairs for the figures at wire 1.
wire-loads-doc:
	$(PYTHON) scripts/wire_table.py --config signoff/lanclk.toml $(WIRE_BASE) --runs $(WIRE_BUILD) \
	    --benches "$(WIRE_BENCHES)" --corners "$(WIRE_CORNERS)" --out $(WIRE_DOC)

wire-loads-clean:
	rm -rf $(WIRE_BUILD)
