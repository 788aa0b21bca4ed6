* ensmill_core: the amplifier core, the four blocks wired. Nets v1 v2 v3 vx
* are the probed ones. vxc is the compensation string's end, joined to vx one
* level up (ensmill_amp): a port so that the inner loop can be broken there
* on this leaf cell, schematic or extracted.
.include ensmill_input.spice
.include ensmill_gain.spice
.include ensmill_output.spice
.include ensmill_comp.spice
.subckt ensmill_core vdd vss inp inn out nbias pbias sel_light sel_light_b vx vxc
XIN  vdd vss inp inn v1 vx nbias ensmill_input
XG   vdd vss v1 v2 v3 nbias pbias ensmill_gain
XOUT vdd vss v1 v3 out ensmill_output
XCMP vdd vss v3 vxc sel_light sel_light_b ensmill_comp
* Estimated wire loads (go when the core is drawn):
* v3 carries the CSMC bottom plate: five stacked units, M3 over substrate,
* about 4,200 um2 at 12.4 aF/um2 (0.052 pF), plus its route
Cw_v3  v3  vss 0.06p
* v1: about 60 um of metal 1/2 from the mirror to stage 2 and the output PMOS
Cw_v1  v1  vss 10f
* v2, vx: short local routes
Cw_v2  v2  vss 5f
Cw_vx  vx  vss 10f
* out: the wide output route to the pin's pad side
Cw_out out vss 50f
.ends ensmill_core
