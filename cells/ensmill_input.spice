* ensmill_input: the input stage and the inverting current buffer.
* nfet_01v8_lvt pair (inp drives the v1 side), NMOS tail from nbias, and the
* pfet_01v8_lvt mirror whose diode node vx takes the compensation current:
* current pushed into vx is taken off v1 (inverting current buffer, gm_m).
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).
.subckt ensmill_input vdd vss inp inn v1 vx nbias
* tail: two bias units (nfet_01v8 2/1 carries 5 uA each) -> 10 uA, 5 uA a side
XMT  tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair: lvt keeps Vgs low (headroom at inp = 1.2 V, 1.62 V); W/L = 4 puts it in
* moderate inversion (gm1 about 60 uS at 5 uA); WL = 16 um2 gives sigma(Vth) 1.4 mV
XM1  v1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2  vx inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror: pfet_01v8_lvt (|Vth| 0.6 V; a pfet_01v8 leaves the pair no Vds at
* inp = 1.2 V, 1.62 V). W/L = 2 at 5 uA: Vsg about 0.78 V, gm_m about 25 uS,
* 1/gm_m about 40 kOhm (part of Rc); small WL keeps the vx pole high
XM4  vx vx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3  v1 vx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ensmill_input
