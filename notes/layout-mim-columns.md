# layout: MIM columns not joined by the generator

What failed: LVS: "cap_mim_m3_1: 7 in the layout, 3 in the schematic" and a
lone bottom plate (signoff extract, first drawing).

Cause: sky130::sky130_fd_pr__cap_mim_m3_1_draw with nx > 1 links the units
of a column (top plates on metal4, bottom plates through via3 to a metal4
strip) but leaves the columns apart; a single unit has no top-plate stub.

Fix: the script draws one metal4 stub a column from the lowest unit's top
plate to a metal4 strap under the array, and joins the bottom plates'
metal4 strips on a strap above it.
