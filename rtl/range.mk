# rtl/range.mk: range logic, RTL -> sky130_fd_sc_hd cells -> SPICE subckt.
# Included by the top Makefile; also runs alone from the project root:
#   make -f rtl/range.mk range

PDK_ROOT ?= /opt/pdk
YOSYS    ?= yosys
PYTHON3  ?= python3

RANGE_DIR  := build/range
RANGE_SCHD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
RANGE_LIB  := $(RANGE_SCHD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RANGE_CDL  := $(RANGE_SCHD)/spice/sky130_fd_sc_hd.spice

.PHONY: range
range: $(RANGE_DIR)/ensmill_range.spice

# A .ys script cannot read $(PDK_ROOT): link the Liberty to a fixed name.
$(RANGE_DIR)/sc_hd.lib: $(RANGE_LIB)
	@mkdir -p $(@D)
	ln -sf $< $@

# One Yosys run writes both; the JSON feeds the generator.
$(RANGE_DIR)/ensmill_range.json: rtl/ensmill_range.sv rtl/ensmill_range.ys \
                                 $(RANGE_DIR)/sc_hd.lib
	TMPDIR=/tmp $(YOSYS) -q -l $(RANGE_DIR)/yosys.log -s rtl/ensmill_range.ys

$(RANGE_DIR)/ensmill_range.spice: $(RANGE_DIR)/ensmill_range.json \
                                  rtl/range_spice.py $(RANGE_CDL)
	$(PYTHON3) rtl/range_spice.py --json $< --lib $(RANGE_CDL) -o $@
