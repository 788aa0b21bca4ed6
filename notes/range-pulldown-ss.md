# range logic: the heavy pull-down stopped power-up at ss

What failed: the buffer bench (whole circuit from a supply ramp, uic) and
the supply bench from a ramp stopped at ss_cold and ss_hot with "TRAN:
Timestep too small; initial timepoint".

Cause: the weak pull-down on heavy (nfet_01v8 0.42 / 20 in the generated
ensmill_range) has no operating point at zero bias in the ss models (found
by the supply bench's helper: alone on a load it fails at vdd = 0 and
converges from 0.1 V; l = 15 to 18 converge at 0 V).

Fix: l = 15 in rtl/range_spice.py; it draws 3.8 uA at tt with heavy driven
high (tests/cases/range_levels.sp), and the buffer bench now powers up at
ss_cold.
