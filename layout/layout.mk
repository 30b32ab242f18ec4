# ==============================================================================
# layout.mk  Drawn layouts of the analog blocks
# ==============================================================================

MAGIC        ?= magic
MAGIC_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := build/layout
DRAWN        := fw_bias fw_bb fw_cmp

.PHONY: layout layout-picture

layout: $(foreach cell,$(DRAWN),$(LAYOUT_BUILD)/$(cell).gds $(LAYOUT_BUILD)/$(cell).pex.spice)

# Magic leaves EXTBlock out of rppd, so it is added to the GDS afterwards
$(LAYOUT_BUILD)/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	mkdir -p $(LAYOUT_BUILD)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< > $(LAYOUT_BUILD)/$*.log 2>&1
	test -s $@
	$(PYTHON_EXE) layout/extblock.py $@

# Magic leaves each resistor body as a net that only capacitors reach, which
# the simulator sees as a floating node, drops the schematic's selft=0 on the
# npn13G2 and gives every drawn finger an instance of its own. The bodies go to
# their ends, selft=0 is put back, and parallel fingers become one device.
$(LAYOUT_BUILD)/%.pex.spice: $(LAYOUT_BUILD)/%.gds frowake/pex.py cells/%.spice
	signoff extract layout/extract.toml $*
	python3 -m frowake.pex build/extracted/$*.spice cells/$*.spice $@

# The datasheet's pictures of the layouts, committed in doc/
layout-picture: $(foreach cell,$(DRAWN),$(LAYOUT_BUILD)/$(cell).gds)
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) -m frowake.layout_png $(LAYOUT_BUILD)/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done
