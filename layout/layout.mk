# layout/layout.mk: the drawn core, from layout/ensmill_core.tcl (Magic with
# the kit's device generators). Included by the top Makefile:
#   make layout    build/layout/ensmill_core.gds (and the generated cells)
#   make layout-png   doc/ensmill_core_layout.png from that GDS (committed)

PDK_ROOT ?= /opt/pdk
MAGIC    ?= magic
KLAYOUT  ?= klayout
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout

.PHONY: layout layout-png
# signoff judges the drawn core from this GDS: the build makes it
build: layout
layout: $(LAYOUT_DIR)/ensmill_core.gds

$(LAYOUT_DIR)/ensmill_core.gds: layout/ensmill_core.tcl
	@rm -rf $(LAYOUT_DIR); mkdir -p $(LAYOUT_DIR)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ensmill_core.tcl > $(LAYOUT_DIR)/magic.log 2>&1 </dev/null
	@grep -q '^ensmill_core: ' $(LAYOUT_DIR)/magic.log || { tail -20 $(LAYOUT_DIR)/magic.log; exit 1; }
	@grep '^ensmill_core: ' $(LAYOUT_DIR)/magic.log

layout-png: $(LAYOUT_DIR)/ensmill_core.gds
	$(KLAYOUT) -zz -r layout/layout_png.py -rd gds=$< -rd png=doc/ensmill_core_layout.png
