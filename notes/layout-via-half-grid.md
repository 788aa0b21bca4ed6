# layout: a via1 lost on a half-grid centre (R1's bottom open)

What failed: LVS: R1's bottom terminal (vc) and the R4-R5 strap (r4) were
nets of their own (signoff extract signoff/ensmill_core.toml ensmill_core).

Cause: the terminals' centres lie on half the 5 nm grid; each edge of the
0.26 um via1 box was rounded on its own, the box came out 0.255 um, and
Magic wrote no cut for a contact under its minimum size.

Fix: the via procs snap the centre first, then add half-sizes that are
multiples of the grid.
