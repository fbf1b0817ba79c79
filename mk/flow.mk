# Stock flow on the loop logic and the layout picture

PYTHON_EXE ?= python3
FLOW_WORK  ?= build/flow
FLOW_GDS   := $(FLOW_WORK)/results/asap7/lanclk_logic/base/6_final.gds

.PHONY: flow layout-plot

flow:
	flow/run.sh $(FLOW_WORK)

# Draw the routed layout from the last make flow
layout-plot:
	$(PYTHON_EXE) scripts/plot_layout.py $(FLOW_GDS) doc/logic_layout.png $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp
