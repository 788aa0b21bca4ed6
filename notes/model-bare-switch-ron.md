# model: the bare load's switch read 63 Ohm from its op, 76 Ohm alone

What failed: the bare range's outer loop read 0.6 deg under the
transistors at every corner (outer_bare_pm_res_deg -0.61 tt, -0.43
ss_cold, -0.59 ff_cold; model bench, schematic core, scratch loop_bare
deck) and its UGF 0.425 % low, where the light range's residual is 0.2 deg.

Cause: the switch's on-resistance was 1/gds of its op (62.9 Ohm at tt).
The kit's nfet_01v8 carries its drain and source resistances (nrd = nrs =
0.028 squares) outside the channel that gds describes: an .ac of
ensmill_bare alone, sel_bare at vdd, read Re Z = 273.1 Ohm against R_b =
197.4 (lone XRB, 0.1 V) and 0 for the MIMs: 75.8 Ohm in the switch.

Fix: R_on is measured in the op run as a block of its own (XSW as drawn,
gate at vdd, 1 mV across: 75.9 Ohm tt, 75.7 ss_cold, 47.8 ff_cold) and
stamped in place of the op's gds; the op keeps its capacitances.
outer_bare_pm_res_deg -0.16, +0.07, -0.08; ugf_err_bare_pct 0.30, 0.34,
0.30 (tt, ss_cold, ff_cold).
