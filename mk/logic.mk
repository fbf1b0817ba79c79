# Logic build and RTL tests

LOGIC_SAVED_GOAL := $(.DEFAULT_GOAL)

LOGIC_BUILD     := build/logic
LOGIC_RTL       := rtl/lanclk_pkg.sv rtl/reset_sync.sv rtl/cdc_handshake.sv rtl/tdc_bank.sv \
                   rtl/tdc_decode.sv rtl/integ_acc.sv rtl/fb_count.sv rtl/ref_watch.sv \
                   rtl/lock_detect.sv rtl/prop_trim.sv rtl/startup_seq.sv rtl/apb_regs.sv \
                   rtl/lanclk_checks.sv rtl/lanclk_logic.sv
LOGIC_COSIM     := $(LOGIC_RTL) rtl/cosim/lanclk_cosim.sv
LOGIC_DECODE    := rtl/tdc_bank.sv rtl/tdc_decode.sv
LOGIC_VERILATOR ?= verilator
LOGIC_IVERILOG  ?= iverilog
LOGIC_VVP       ?= vvp
LOGIC_NGSPICE   ?= ngspice
LOGIC_VLNGGEN   ?= /usr/local/share/ngspice/scripts/vlnggen
LOGIC_SHIM_SRC  ?= $(dir $(LOGIC_VLNGGEN))src
LOGIC_CFLAGS    := -O2
LOGIC_BENCHES   := tb_tdc_decode tb_integ_acc tb_fb_count tb_lock_detect tb_ref_watch tb_apb_regs \
                   tb_startup_seq tb_sequence tb_lanclk_logic

.PHONY: logic test-logic

logic: $(LOGIC_BUILD)/lanclk_logic.so $(LOGIC_BUILD)/tdc_decode_cli

# Decode command line
$(LOGIC_BUILD)/tdc_decode_cli: $(LOGIC_DECODE) rtl/cosim/tdc_decode_cli.cpp mk/logic.mk
	@mkdir -p $(LOGIC_BUILD)
	$(LOGIC_VERILATOR) -Wall -Wno-PINCONNECTEMPTY --cc --exe --build -j 2 --top-module tdc_decode \
	    --Mdir $(LOGIC_BUILD)/cli_obj -CFLAGS "$(LOGIC_CFLAGS)" \
	    -o $(abspath $@) $(LOGIC_DECODE) $(abspath rtl/cosim/tdc_decode_cli.cpp)
	@touch $@

# Shared library for d_cosim
# vlnggen takes its shim from the first folder on sourcepath that holds one,
# so a folder with the wide-port shim and the kit's headers is put first.
$(LOGIC_BUILD)/lanclk_logic.so: $(LOGIC_COSIM) rtl/cosim/verilator_shim.cpp mk/logic.mk
	rm -rf $(LOGIC_BUILD)/cosim
	mkdir -p $(LOGIC_BUILD)/cosim/shim
	cp rtl/cosim/verilator_shim.cpp $(LOGIC_BUILD)/cosim/shim/
	ln -s $(LOGIC_SHIM_SRC)/ngspice $(LOGIC_BUILD)/cosim/shim/ngspice
	ln -s $(LOGIC_SHIM_SRC)/verilator_main.cpp $(LOGIC_BUILD)/cosim/shim/verilator_main.cpp
	echo 'set sourcepath = ( $(abspath $(LOGIC_BUILD)/cosim/shim) $$sourcepath )' > $(LOGIC_BUILD)/cosim/.spiceinit
	cd $(LOGIC_BUILD)/cosim && $(LOGIC_NGSPICE) $(LOGIC_VLNGGEN) -- -Wall -Wno-PINCONNECTEMPTY --top-module lanclk_cosim \
	    --CFLAGS "$(LOGIC_CFLAGS)" $(abspath $(LOGIC_COSIM)) < /dev/null > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@# vlnggen names the library after a .v source, and the sources are .sv
	@library=$$(find $(LOGIC_BUILD)/cosim -maxdepth 1 -name '*.so'); \
	test -n "$$library" || { cat $(LOGIC_BUILD)/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }; \
	cp "$$library" $@

# RTL benches
$(LOGIC_BUILD)/tb_%.vvp: tests/logic/tb_%.sv $(LOGIC_COSIM)
	@mkdir -p $(LOGIC_BUILD)
	$(LOGIC_IVERILOG) -g2012 -Wall -Wno-sensitivity-entire-vector -o $@ -s tb_$* $(LOGIC_COSIM) $< \
	    2> $(LOGIC_BUILD)/tb_$*.compile.log || { cat $(LOGIC_BUILD)/tb_$*.compile.log; exit 1; }

test-logic: $(LOGIC_BENCHES:%=$(LOGIC_BUILD)/%.vvp) $(LOGIC_BUILD)/tdc_decode_cli $(LOGIC_BUILD)/lanclk_logic.so
	@passed=0; failed=0; \
	for bench in $(LOGIC_BENCHES); do \
	    echo "== $$bench"; \
	    $(LOGIC_VVP) -n $(LOGIC_BUILD)/$$bench.vvp > $(LOGIC_BUILD)/$$bench.log 2>&1; \
	    cat $(LOGIC_BUILD)/$$bench.log; \
	    if grep -q '^PASS' $(LOGIC_BUILD)/$$bench.log; then \
	        passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "== tdc_decode_cli"; \
	if sh tests/logic/check_cli.sh $(LOGIC_BUILD)/tdc_decode_cli; then \
	    passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	echo "$$passed passed, $$failed failed"; \
	test $$failed -eq 0

.DEFAULT_GOAL := $(LOGIC_SAVED_GOAL)
