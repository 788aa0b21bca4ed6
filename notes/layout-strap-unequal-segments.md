# layout: the r4 strap open over segments of unequal length

What failed: LVS on the first drawing of the merged cells: r4 split in two
nets, the TG's and R4's end on one, R5's end alone (signoff extract
signoff/ensmill_core.toml ensmill_core).

Cause: res_straps drew the strap between two terminals of a net at the
first terminal's y; R4 (10 um) and R5 (15 um, the kept segment) hang from
the channel to different depths, so the strap missed R5's end.

Fix: the strap runs at the end farthest from the channel, with a metal1 leg
from each terminal out to it (off the shorter segment's end, not over a
body).
