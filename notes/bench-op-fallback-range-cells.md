# benches: more loop decks reach their operating point by the transient fallback at sf_cold

What failed: the whole run with the bare range (`signoff run
signoff/ensmill.toml`, extracted core) notes that loop_heavy, loop_light,
inner_heavy, inner_light, loop_safe and loop_least reached their operating
point at sf_cold only by ngspice's transient fallback (optran); the landed
run before it noted loop_heavy, inner_heavy and offset (design review T5).
loop_wrong falls back at ss_cold and sf_cold (4 and 6 times in one run of
four combinations, about eight minutes a corner with a separate op before
each AC run). The figures equal the earlier ones to 0.2 deg (loop_light at
sf_cold: 67.83 against 67.70 deg), so the fallback reached the running
state, but no figure may rest on it.

Cause, by edits of loop_light's sf_cold run folder (its cells.spice, the
same .spiceinit): the new range logic's cells, not the bare load. Without
the bare load's devices, or with a 1 GOhm from its floating node nb to vss,
Newton, gmin and source stepping still fail; with sel_light from an inv_2
on heavy (the one-pin logic's cell) in place of nand2b_2, true gmin
stepping completes. itl1 = 500, gminsteps = 50 and srcsteps = 50 do not
help. The basin that gmin stepping finds depends on the logic's cells
because the bias holds a second, zero-current state and a power-up hold
(design review T5): the bias is the trap, the logic only moves where the
stepping lands.

Fix: not in this issue. The bias's operating point without the fallback
is the issue "The bias made robust" (part 2, T5); until then the case
stands on signoff/pending (op_fallback_sf_cold) and loop_wrong runs no
separate op before each AC run.
