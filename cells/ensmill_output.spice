* ensmill_output: the push-pull output. The PMOS, gate v1, is a scaled copy
* of stage 2's PMOS (same W and L a finger, 8 fingers): Iq = 8 x I2. The NMOS,
* gate v3, is a 5 x copy of stage 3's diode: it sinks 5 x the diode current.
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).
.subckt ensmill_output vdd vss v1 v3 out
XPO  out v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO  out v3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ensmill_output
