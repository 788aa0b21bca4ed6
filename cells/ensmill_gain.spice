* ensmill_gain: stage 2 (PMOS common source, gate v1, NMOS current-sink load)
* and stage 3 (NMOS common source, gate v2, into a diode-connected NMOS at v3
* against a PMOS current source). Stage 3 works in current mode: the diode
* keeps v3 at low impedance (1/gm_d), so v3's pole (MIM bottom plate, gate
* of the output NMOS) sits far above the inner loop's crossover, and the
* output NMOS, gate v3, is a mirror of the diode.
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).
.subckt ensmill_gain vdd vss v1 v2 v3 nbias pbias
* stage 2: P2 sets v1's DC level against its 10 uA load; its current density
* is near the mirror's so that v1 sits near vx (systematic offset). The output
* PMOS is 8 copies of this device, so Iq = 8 x I2 = 80 uA.
XP2  v2 v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage 2 load: two bias units, 10 uA
XN2L v2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage 3: P3 sources six bias units (30 uA); N3 takes part of it, the diode
* ND takes the rest (16 uA at idle, so the output NMOS idles at 5 x 16 uA)
XP3  v3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XN3  v3 v2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode: the output NMOS is five of these (ensmill_output), same L
XND  v3 v3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ensmill_gain
