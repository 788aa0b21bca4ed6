# layout: a stacked MIM drawn by overlaying the two generators shorts

What failed: cap_mim_m3_2 arrays laid over cap_mim_m3_1 arrays of the same
units (the stacked CSMC of the loops branch): Magic's extraction put v3 and
vc on one net; with the units aligned one by one instead, Magic's DRC gave
791 of cap2m.11 (capm2 to unrelated metal4 < 1.34 um). Scratch copy, cells
of the loops branch at d524db6.

Cause: every cap_mim_m3_1 unit keeps a via3 strip to metal4 for its bottom
plate (v3) 1.14 um outside its capm; cap_mim_m3_2's metal4 bottom plate (vc)
runs 3.1 um out to its end tab on the same side, and its unit pitch differs
from cap_mim_m3_1's.

Fix: a cap_mim_m3_2 unit is placed over each cap_mim_m3_1 unit, mirrored so
that its tab lies in the gap left of its column; the cap_mim_m3_1 array is
drawn with 3.5 um more between units (wide_cap_spacing) and its via3 strips
0.4 um further out (end_spacing 1.6), and the straps sit 0.6 um further
from the array. LVS match and zero DRC errors in the scratch copy.
