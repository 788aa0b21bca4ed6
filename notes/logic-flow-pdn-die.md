# Flow: no room for the power grid on a 40 x 40 um die

What failed: the first flow run of the range logic (die 40 x 40 um, core
about 29 x 28.6 um) stopped in 2_4_floorplan_pdn with PDN-0185,
"Insufficient width (27.20 um) to add straps on layer met5".

Cause: the stock sky130hd grid puts its met5 straps at a 27.2 um pitch with
a 13.6 um offset; the core, snapped to whole rows, was too short to hold one
strap and its spacing.

Fix: die 50 x 50 um, core 5.52..44.62 x 5.44..44.88 um (flow/config.mk);
the grid then has two met4 and two met5 straps and the run routes clean.
