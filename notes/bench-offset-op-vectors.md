# bench offset: the first op's figure lost after the second op

What failed: `echo "offset_mv = $&o10"` after the second `op` gave
"&o10: no such variable", which voids the run.

Cause: `let` puts a vector in the current plot; the second `op` makes a new
plot current, and o10 stays behind in the first.

Fix: each figure is printed right after its own op.
