# model: the off switch's leak pole set closed_loop_max_re_mhz to -2e-7 MHz

What failed: with the bare load in the heavy and light ranges as its
switch's full op (leak gds 20 pS at tt), closed_loop_max_re_mhz read
-2.3e-7 MHz (tt, schematic core) where it read -0.170 before: the figure
that says how far the closed loop is from instability said "just stable".

Cause: nb is then reached only by capacitors and the 20 pS leak, a real
pole at g/(2 pi (C_b + C_nb)) = 0.23 Hz. It is the slowest pole of the
closed loop; out does not see it (the pole and its zero coincide).

Fix: off (the switch's channel under 1/(1000 R_b)), the leak is left out
and nb is eliminated from C by Kron reduction (Nodal.eliminate, exact for
a node of capacitors alone): out sees R_b and C_b in series with C_nb
(9.5 fF tt). closed_loop_max_re_mhz -0.170 again; the heavy and light
margins are unchanged to 0.01 deg.
