# loop: no operating point in the light range at ss

What failed: every bench with the light range (loop_light, loop_safe,
loop_mid, inner_light) stopped at ss_cold and ss_hot: "Transient op failed,
timestep too small", "The operating point could not be simulated
successfully", after singular-matrix warnings on
`xrng.xpd.msky130_fd_pr__nfet_01v8#source`, and took 20 to 90 s doing it.
The heavy benches ran at both corners.

Cause: the range logic's pull-down `XPD` (nfet_01v8 w = 0.42, l = 20, gate on
vdd) sits at Vds = 0 when heavy is low. In the ss models that geometry has
no solution there: alone, Vgs = 1.62 V, its op fails at Vds = 0 and 0.1 V
(27, 85, 125 C; NaN at -40 C) and solves at Vds = vdd; w = 0.42, l = 10 and
w = 0.5, l = 20 solve at every temperature. The kit's model check (turned
off by the tool, ng_nomodcheck) gives "Pclm = -0.0043 is not positive" for
that bin. Heavy = vdd puts XPD in saturation, hence the heavy benches ran.
The same cause is in bench-supply-ramp-at-ss.md and range-pulldown-ss.md.

Fix: not in the benches (the circuit is the range logic's). rtl/range_spice.py
now draws XPD at l = 15 (PD_L); with build/range regenerated, every bench
solves its op at all five corners, and the light figures at ss are from
those runs.
