# DATASHEET
# make datasheet RUN="signoff run of abc1234", after a finished signoff run in SIGNOFF_BUILD

SIGNOFF_BUILD ?= build/signoff

.PHONY: datasheet

datasheet:
	$(PYTHON) scripts/datasheet.py --build $(SIGNOFF_BUILD) $(if $(RUN),--run "$(RUN)")
	PYTHONPATH=python $(PYTHON) scripts/plot_tone.py $(SIGNOFF_BUILD)/duntone/spec/tone/tt/tone.txt doc/tone.png \
		"$(if $(RUN),$(RUN),signoff run of $(shell git rev-parse --short HEAD)) at tt"
