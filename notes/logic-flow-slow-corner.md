# Flow: the slow corner taken hot, where the cold view is slower

What failed: the first flow config took ss_100C_1v60 as its slow corner,
on the reasoning that 100 C and 1.60 V lie just beyond the buffer's hot,
low-supply corner (85 C, 1.62 V) and so bound it. On the routed block the
cold view at the same supply is slower: setup slack 2.853 ns with
ss_n40C_1v60 against 3.048 ns with ss_100C_1v60 (OpenSTA on run
build/hl/flow1, one view at a time, 5 % derate).

Cause: at 1.6 V the threshold voltage's rise in the cold outweighs the
mobility's gain (temperature inversion), so sky130_fd_sc_hd's cells are
slower at -40 C than at 100 C.

Fix: SLOW_LIB_FILES = sky130_fd_sc_hd__ss_n40C_1v60.lib (flow/config.mk).
The fast corner stays ff_n40C_1v95, whose hold slack (0.230 ns) is below
ff_100C_1v95's (0.248 ns).
