# model: benches/loop_bare.sp and inner_bare.sp not yet in the worktree

What failed: the model bench runs the transistors' bare-range loops by
name (benches/loop_bare.sp, inner_bare.sp); on branch model3 neither
file exists yet, so the bench stops with "benches/loop_bare.sp is
missing: the transistors' outer_bare loop cannot run" (exit 1, no figure).

Cause: the decks are being written on another branch.

Fix, meanwhile: scratch decks build/scratch/loop_bare.sp and inner_bare.sp
(loop_light.sp and inner_light.sp with the pin bare at vdd and cl=5p),
copied into a scratch copy of the worktree (build/scratch/tree), from
which the model bench was run at tt, ss_cold and ff_cold with
--schematic. Every bare-range residual in the commit messages is from
those decks; the run is to be repeated once the benches land.
