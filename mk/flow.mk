# STOCK OPENROAD FLOW OF THE LOGIC

FLOW_GDS    := build/flow/results/sky130hd/duntone_logic/base/6_final.gds
FLOW_INPUTS := rtl/resonator.sv rtl/duntone_logic.sv scripts/flow.sh flow/config.mk flow/duntone_logic.sdc flow/corners.tcl

.PHONY: flow

flow: doc/flow.png
	$(PYTHON) benches/flow.py --reports-only

$(FLOW_GDS): $(FLOW_INPUTS)
	scripts/flow.sh

doc/flow.png: $(FLOW_GDS) scripts/flow_png.py
	$(PYTHON_EXE) scripts/flow_png.py
