# benches: the transient fallback at sf_cold is back with the mirror's face and the 12/4 pair

What failed: the whole run of the new core (.ci/run on a clean clone of
518e0a3 and of e5f68b1) notes that eleven benches reached their operating
point at sf_cold only by ngspice's transient fallback: loop_light,
inner_light, loop_safe, loop_mid, loop_least, loop_bare, loop_bare_least,
inner_bare, loop_change, closed_bare and loop_wrong (and the model bench's
transistor runs of the light and bare loops there). On the core before,
every bench reached it by Newton or gmin stepping. The five-corner runs of
the attempts fell back in the same way; their logs were not read for it
before the design was taken, so this was found after CI.

Cause: not mended. In a copy of loop_light's sf_cold run folder (its
cells.spice, ngbehavior hsa and optran as signoff sets them), dynamic and
true gmin stepping and source stepping all fail, as on the landed core of
notes/bench-op-fallback-range-cells.md; itl1 = 1000, gminsteps = 100 and
srcsteps = 100 do not help. The point the fallback reaches is the running
state (out at 1.000 V for 1.0 V in, the bias on: the benches fail a dead
bias). The bias's second, zero-current state is the trap, and the resized
devices only move where the stepping lands (design review T5).

Fix: none in this issue; the case stands on signoff/pending
(op_fallback_sf_cold). Its fix is the issue "The bias made robust", part 2.
