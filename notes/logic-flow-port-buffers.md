# Flow: clock delay cells as port buffers

What failed: with the stock settings, buffer_ports put a
sky130_fd_sc_hd__clkdlybuf4s15_1 on heavy and on both selects (run
build/hl/flow0): 0.38 to 0.57 ns each at ss, 100 C, a clock delay cell on a
data path. Timing still met, but the selects went through two delay cells.

Cause: the resizer picks its port buffer from every buffer in the Liberty
that is not on the dont-use list, and the sky130hd platform does not list
the clkdlybuf4s cells.

Fix: DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* in flow/config.mk; the
port buffers are buf_1 (run build/hl/flow1). The dlygate cells stay usable
for hold repair.
