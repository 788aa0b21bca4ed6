* ensmill_core: the amplifier core, the four blocks wired. Nets v1 v2 v3 vx
* are the probed ones. vxc is the compensation string's end, joined to vx one
* level up (ensmill_amp): a port so that the inner loop can be broken there
* on this leaf cell, schematic or extracted.
.include ensmill_input.spice
.include ensmill_gain.spice
.include ensmill_output.spice
.include ensmill_comp.spice
.include ensmill_bare.spice
.subckt ensmill_core vdd vss inp inn out nbias pbias sel_light sel_light_b sel_bare vx vxc
XIN  vdd vss inp inn v1 vx nbias ensmill_input
XG   vdd vss v1 v2 v3 nbias pbias ensmill_gain
XOUT vdd vss v1 v3 out ensmill_output
XCMP vdd vss v3 vxc sel_light sel_light_b ensmill_comp
* the bare range's switched internal load on out (on when sel_bare = 1)
XBARE vss out sel_bare ensmill_bare
* No wire loads here: the drawn core's extraction supplies them
* (layout/ensmill_core.tcl; LVS refuses ideal elements).
.ends ensmill_core
