# RESONATOR LOGIC

COSIM_DIR       := build/cosim
COSIM_LOGIC_DIR := build/cosim_logic
LOGIC_SOURCES   := rtl/resonator.sv rtl/duntone_logic.sv
COSIM_PRESET    ?= 0

.PHONY: cosim rtl-check

# vlnggen names its library after the first .v file it is given, so a small .v top that
# includes the sources is written first. vlnggen exits 0 on failure, hence the final test.
# Each library has its own folder, because each rule clears its folder first.
cosim: $(COSIM_DIR)/resonator_cosim.so $(COSIM_LOGIC_DIR)/duntone_logic_cosim.so

$(COSIM_DIR)/resonator_cosim.so: $(LOGIC_SOURCES) rtl/resonator_cosim.sv
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	printf '`include "resonator.sv"\n`include "duntone_logic.sv"\n`include "resonator_cosim.sv"\n' > $(COSIM_DIR)/resonator_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -sv --top-module resonator_cosim -GPRESET=$(COSIM_PRESET) \
		-I$(CURDIR)/rtl resonator_cosim.v > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	@test -f $(COSIM_DIR)/resonator_cosim.so || (cat $(COSIM_DIR)/vlnggen.log; false)

$(COSIM_LOGIC_DIR)/duntone_logic_cosim.so: $(LOGIC_SOURCES) rtl/duntone_logic_cosim.sv
	rm -rf $(COSIM_LOGIC_DIR)
	mkdir -p $(COSIM_LOGIC_DIR)
	printf '`include "resonator.sv"\n`include "duntone_logic.sv"\n`include "duntone_logic_cosim.sv"\n' > $(COSIM_LOGIC_DIR)/duntone_logic_cosim.v
	cd $(COSIM_LOGIC_DIR) && ngspice vlnggen -- -sv --top-module duntone_logic_cosim -GPRESET=$(COSIM_PRESET) \
		-I$(CURDIR)/rtl duntone_logic_cosim.v > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	@test -f $(COSIM_LOGIC_DIR)/duntone_logic_cosim.so || (cat $(COSIM_LOGIC_DIR)/vlnggen.log; false)

rtl-check:
	python3 benches/rtl.py
	python3 benches/reset.py
	python3 -m pytest -q tests/test_resonator.py tests/test_reset_post.py tests/test_amplitude_limits.py tests/test_measure.py tests/test_patterns.py
