* ensmill_bias: constant-gm (beta-multiplier) bias with its start-up.
* nbias: gate of the core's NMOS sinks, copies of nfet_01v8 w=2 l=1 at 5 uA.
* pbias: gate of the core's PMOS sources, copies of pfet_01v8 w=4 l=1 at 5 uA.
* Loop: MN1 (the nbias diode) and MN2 (4 units) with RB in MN2's source,
* closed by the pfet_01v8_lvt mirror MP3/MP4; I = 2/(k'n (W/L) RB^2) (1 - 1/2)^2.
* Every device whose Vds follows vdd is cascoded (MC2, MC3, MC5): the start-up
* row wants the unit current within 2 % of final 10 us after vdd crosses
* 1.62 V on a 1 ms ramp, so it may move under 2 % from 1.62 to 1.98 V. It
* moves 0.3 % for nbias and 0.5 % for pbias (6 % and 11 % uncascoded).
* The pbias diode MP6 (Vsg 1.31 V at sf, -40 C) sits in a branch of its own
* fed by MN5, as in the loop it would leave MN2 no Vds at 1.62 V.
* Supply: 16.8 uA at tt, three branches and 0.05 uA of start-up.
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).
.subckt ensmill_bias vdd vss nbias pbias
* nbias diode: the unit itself
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* K = 4 units: I x RB = Vov1 / 2, 69 mV at tt
XMN2 n2 nbias sr vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RB 12.2 kOhm at tt: the unit current runs 5.4 uA at tt, 3.7 uA at ss,
* -40 C (res high, mobility up) and 5.1 uA at ff, -40 C (res low)
XRB sr vss vss sky130_fd_pr__res_high_po w=0.35 l=11.3
* cascode of MN2 on nbias: lvt and wide (weak inversion), so that its Vgs
* leaves MN2 0.15 V of Vds (Vdsat 0.07 V)
XMC2 pc nbias n2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* RP, 66 kOhm, drops 0.28 to 0.42 V under the MP4 diode's gate pm: pc, the
* gate of MP3's cascode MC3, leaves MP3 0.28 to 0.41 V of Vsd (Vdsat 0.15 V)
XRP pm pc vss sky130_fd_pr__res_high_po w=0.35 l=65
* PMOS mirror, lvt for headroom: at 1.62 V, -40 C MP4 (Vsg 0.85 to 0.91 V),
* RP, MC2 and MN2 stack under vdd; L = 2 for output resistance
XMP4 pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3 p3 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode of MP3, wide for a low Vsg
XMC3 nbias pc p3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pbias branch: MN5 copies MN1 at a Vds of only 0.18 V (what is left under
* the pbias diode at 1.62 V), where a unit carries 11 % less than the diode
* at 0.7 V: so it is 12 % wider. Its cascode MC5 on nbias, as MC2, keeps
* that Vds from following vdd, and has 0.15 V left itself (sf, 1.62 V,
* -40 C; Vdsat 0.06 V).
XMN5 n5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XMC5 pbias nbias n5 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pbias diode: the unit itself
XMP6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up: the inverter MS3/MS2 holds su at vdd while nbias is low, and MS1
* then pulls pm down and charges nbias. Running, nbias (0.70 to 0.75 V) holds
* su near vss and MS1 off (Vgs -0.7 V); MS3 is long and weak, so the
* inverter then draws 0.05 uA at tt, 0.13 uA at ff, 1.98 V, -40 C, and at
* most 0.32 uA (ff, 1.98 V, 85 C). MS3's Vth sets where it acts: from
* vdd = 1.26 V at ss, -40 C.
XMS1 pm su nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 su nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 su nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ensmill_bias
