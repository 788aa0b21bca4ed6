# Range logic: a check on the mapped cells stopped the planted fault's build

What failed: the first check in rtl/ensmill_range.ys after the x2 maps
asserted the exact cells (one nand2b_2, one nor2b_2, one buf_2). With the
planted fault tests/faults/logic_sel_light_b.patch applied (in a copy),
`make range` stopped there: both selects are then one function, mapped to
one nand2b_2 and a buf_2 between the two outputs, so no netlist was made and
the bench could not count the fault.

Cause: the check asserted one mapping of the correct logic rather than
what it guards, that no select is left on an x1 cell the maps missed.

Fix: `select -assert-none t:*_0 t:*_1`, and the inverter's map (inv_1 to
inv_2) kept beside the new ones; the faulty copy builds and the bench counts
172 failures (146 RTL, 26 gate level), the correct logic builds as before.
