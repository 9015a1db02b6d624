# FIRST INTEGRATOR LAYOUT

MAGIC_RC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR    := build/layout
LVS_DIR       := build/lvs
INT1_SOURCES  := circuits/int1.spice circuits/ota.spice circuits/bswr.spice

.PHONY: layout

layout: $(LAYOUT_DIR)/int1.gds $(LVS_DIR)/int1.spice

# Magic exits 0 after a Tcl error, so the GDS is removed first and tested after.
$(LAYOUT_DIR)/int1.gds: layout/int1.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/int1.tcl > $(LAYOUT_DIR)/magic.log 2>&1 \
		|| (cat $(LAYOUT_DIR)/magic.log; false)
	@test -f $@ || (cat $(LAYOUT_DIR)/magic.log; false)

$(LVS_DIR)/int1.spice: scripts/load_free.py $(INT1_SOURCES) mk/layout.mk
	mkdir -p $(LVS_DIR)
	$(PYTHON) scripts/load_free.py $@ $(INT1_SOURCES)
