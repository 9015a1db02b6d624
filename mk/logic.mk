# RESONATOR LOGIC

COSIM_DIR     := build/cosim
COSIM_SOURCES := rtl/resonator.sv rtl/resonator_cosim.sv
COSIM_PRESET  ?= 0

.PHONY: cosim rtl-check

# vlnggen names its library after the first .v file it is given, so a small .v top that
# includes the sources is written first. vlnggen exits 0 on failure, hence the final test.
cosim: $(COSIM_DIR)/resonator_cosim.so

$(COSIM_DIR)/resonator_cosim.so: $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	printf '`include "resonator.sv"\n`include "resonator_cosim.sv"\n' > $(COSIM_DIR)/resonator_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -sv --top-module resonator_cosim -GPRESET=$(COSIM_PRESET) \
		-I$(CURDIR)/rtl resonator_cosim.v > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	@test -f $(COSIM_DIR)/resonator_cosim.so || (cat $(COSIM_DIR)/vlnggen.log; false)

rtl-check:
	python3 benches/rtl.py
	python3 benches/reset.py
	python3 -m pytest -q tests/test_resonator.py tests/test_reset_post.py tests/test_amplitude_limits.py tests/test_measure.py
