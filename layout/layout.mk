# ==============================================================================
# layout.mk  Drawn layout of fw_bias
# ==============================================================================

MAGIC        ?= magic
MAGIC_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := build/layout

.PHONY: layout layout-picture

layout: $(LAYOUT_BUILD)/fw_bias.gds $(LAYOUT_BUILD)/fw_bias.pex.spice

# Magic leaves EXTBlock out of rppd, so it is added to the GDS afterwards
$(LAYOUT_BUILD)/fw_bias.gds: layout/fw_bias.tcl layout/extblock.py
	mkdir -p $(LAYOUT_BUILD)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/fw_bias.tcl > $(LAYOUT_BUILD)/fw_bias.log 2>&1
	test -s $@
	$(PYTHON_EXE) layout/extblock.py $@

# Magic leaves each resistor body as a net that only capacitors reach, which
# the simulator sees as a floating node, and drops the schematic's selft=0 on
# the npn13G2. The bodies go to their ends and selft=0 is put back.
$(LAYOUT_BUILD)/fw_bias.pex.spice: $(LAYOUT_BUILD)/fw_bias.gds frowake/pex.py cells/fw_bias.spice
	signoff extract layout/extract.toml fw_bias
	python3 -m frowake.pex build/extracted/fw_bias.spice cells/fw_bias.spice $@

# The datasheet's picture of the layout, committed in doc/
layout-picture: $(LAYOUT_BUILD)/fw_bias.gds
	$(PYTHON_EXE) -m frowake.layout_png $< doc/fw_bias_layout.png
