# flow/config.mk: the range logic (rtl/ensmill_range.sv) through the stock
# OpenROAD flow (ORFS under $FLOW_HOME), platform sky130hd. Run by
# flow/range_flow.sh, which sets WORK_HOME to a folder of the run's own.

# The project's root: this file's folder's parent (DESIGN_CONFIG is absolute).
ENSMILL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = ensmill_range
export DESIGN_NICKNAME = ensmill_range
export PLATFORM        = sky130hd

# USE_POWER_PINS stays undefined: vdd and vss are the SPICE netlist's ports,
# and the flow's supplies are its own grid (VDD, VSS), not signal pins.
export VERILOG_FILES = $(ENSMILL_ROOT)/rtl/ensmill_range.sv
export SDC_FILE      = $(ENSMILL_ROOT)/flow/constraint.sdc

# Timing at two corners, repaired at both (signoff help closing). The
# buffer runs from 1.62 to 1.98 V and -40 to 85 C; the kit has no view at
# those very points. Slow: ss at 1.60 V, -40 C, 20 mV under the least
# supply; at that low supply the cold view is the slower one (OpenSTA on
# the routed block with both range pins, flow of run build/try/flow, one
# view at a time in build/try/flow_views: worst setup slack 2.36 ns with
# ss_n40C_1v60, 2.71 ns with ss_100C_1v60; with heavy alone, run
# build/hl/flow1, 2.85 and 3.05 ns). Fast: ff at 1.95 V, -40 C, the fastest
# view (worst hold slack 0.260 ns, against 0.273 ns at ff 100 C, same runs;
# 0.230 and 0.248 ns in build/hl/flow1); it is 30 mV short of 1.98 V, and
# the 5 % early derate in the SDC covers more than that step's few per cent
# of delay.
SCHD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SCHD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SCHD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Three cells and their port buffers: a fixed 50 x 50 um die, big enough for
# one met4 and one met5 strap of the stock grid (pitch 27.14 and 27.2 um,
# offset 13.6 um) over the core; at 40 x 40 um the grid found no room for
# the met5 strap (PDN-0185).
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 44.88
export PLACE_DENSITY = 0.30

# The port buffers: left to itself, buffer_ports chose
# sky130_fd_sc_hd__clkdlybuf4s15_1, a clock delay cell (0.38 to 0.57 ns
# each at ss, 100 C; run build/hl/flow0, heavy alone), for heavy and both
# selects. Leave the clock delay cells out; hold repair keeps the dlygate
# cells.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s*
