# Range logic: abc took a power-gating cell for sel_light_b

What failed: with the second range pin, Yosys's abc (rtl/ensmill_range.ys,
`-dont_use sky130_fd_sc_hd__clk*` only) mapped sel_light_b = heavy & ~bare
onto sky130_fd_sc_hd__lpflow_isobufsrc_1 (X = A & !SLEEP), an isolation
cell of the kit's power-gating (lpflow) set, in the SPICE netlist's logic.

Cause: abc picks the smallest cell of the Liberty that fits the function,
and the lpflow cells are in the same Liberty as the plain logic.

Fix: `-dont_use sky130_fd_sc_hd__lpflow*` beside the clk* cells; abc then
takes nor2b_1 for sel_light_b and nand2b_1 for sel_light, which the
script maps to their x2 cells like the buffer on sel_bare.
