# flow/constraint.sdc: timing of the range logic (combinational, no clock).
# heavy and bare come from two bits of the chip's analog control register;
# sel_light and sel_light_b drive the gates of the transmission gate in
# ensmill_comp (cells/ensmill_comp.spice), sel_bare the gate of the bare
# range's load switch. The paths are timed against a virtual clock, that
# register's, with budgets on either side.
current_design ensmill_range

# Assumed: the control register runs on a 50 MHz bus clock (20 ns).
set period 20.0
create_clock -name ctrl_clk -period $period
set_clock_uncertainty 0.25 [get_clocks ctrl_clk]

# Inputs: the register's clock-to-q plus the chip-level wire to each pin take
# at most 40 % of the period; at least 0.3 ns (a fast flop's clock-to-q at
# ff), so hold is timed against a real minimum. The register's flops drive
# them.
set pins [get_ports {heavy bare}]
set_input_delay -max [expr {0.4 * $period}] -clock ctrl_clk $pins
set_input_delay -min 0.3 -clock ctrl_clk $pins
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $pins

# Outputs: the transmission gate and the compensation string, and the load
# switch, are given the next 40 % of the period to switch before the
# register may change again, so each select must arrive with 40 % left; no
# hold requirement at a gate.
set sels [get_ports {sel_light sel_light_b sel_bare}]
set_output_delay -max [expr {0.4 * $period}] -clock ctrl_clk $sels
set_output_delay -min 0.0 -clock ctrl_clk $sels

# Loads: the TG's gates plus about 200 um of wire (about 10 fF). Gate charge
# over a 0 to 1.8 V swing with the channel at vx's 1.0 V, ngspice at tt
# (build/hl/tgcap): XTN (nfet_01v8 4/0.15) 6.0 fC = 3.3 fF on sel_light,
# XTP (pfet_01v8_lvt 8/0.35) 15.2 fC = 8.5 fF on sel_light_b. Rounded up.
# sel_bare: the bare load's switch as drawn is nfet_01v8 2 x 5/0.15
# (cells/ensmill_bare.spice), half the 20/0.15 whose gate charge over 0 to
# 1.8 V with source and drain at 0 V is 45.8 fC = 25.5 fF (ngspice at tt,
# build/try/swcap), so about 13 fF, plus the wire; the load stays at the
# 40 fF set for 20/0.15, which times the select with room to spare.
set_load 0.015 [get_ports sel_light]
set_load 0.020 [get_ports sel_light_b]
set_load 0.040 [get_ports sel_bare]

# The specification's 5 % derate on every delay.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
