PYTHON ?= python3
SIGNOFF_CONFIG := signoff/duntone.toml
CORNER ?= tt

.PHONY: build kit test tone signoff recorded clean

build: kit cosim layout

# KIT CELLS WITH JUNCTION AREAS
kit: build/kit/sky130_fd_sc_hd__buf_2.spice

build/kit/%.spice: scripts/kit_cells.py
	$(PYTHON) scripts/kit_cells.py $*

include mk/*.mk

test: build
	$(PYTHON) -m pytest -q tests

# MAIN JOB
tone: build
	signoff sim $(SIGNOFF_CONFIG) tone --corner $(CORNER)
	PYTHONPATH=python $(PYTHON) scripts/plot_tone.py build/signoff/duntone.sim.tone/spec/tone/$(CORNER)/tone.txt doc/tone.png "tone bench at $(CORNER)"

signoff: build
	status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# RECORDED BLOCK RUNS
# make recorded BENCH=bsw_ron CORNER=ss_cold
recorded: build
	signoff sim benches/recorded.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
