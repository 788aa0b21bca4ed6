* ensmill_input: the input stage and the inverting current buffer.
* nfet_01v8_lvt pair (inp drives the v1 side), NMOS tail from nbias, and the
* pfet_01v8_lvt mirror whose diode node vx takes the compensation current:
* current pushed into vx is taken off v1 (inverting current buffer, gm_m).
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).
.subckt ensmill_input vdd vss inp inn v1 vx nbias
* tail: three bias units (nfet_01v8 2/1 carries 5 uA each) -> 15 uA, 7.5 uA
* a side. The tail sets how fast a large step is slewed, hence the charge it
* leaves on CSMC, whose decay (tau_h) is the settling tail (10 uA: 4.3 us,
* 15 uA: 1.8 us, 20 uA: 0.5 us at tt); gm1 rises with it, and the UGF with
* gm1: 15 uA is the heavy range's phase-margin compromise
* (notes/settle-tail-slew.md)
XMT  tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pair: lvt keeps Vgs low (headroom at inp = 1.2 V, 1.62 V); W/L = 2 at
* 7.5 uA, weak to moderate inversion: gm1 about 85 uS, Vgs about 0.56 V,
* which leaves the tail 0.15 V at inp = 0.8 V (W/L = 1 put it in triode);
* WL = 32 um2: sigma(Vth) = 5.46 / sqrt(32) = 0.97 mV
XM1  v1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2  vx inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror: pfet_01v8_lvt (|Vth| 0.6 V; a pfet_01v8 leaves the pair no Vds at
* inp = 1.2 V, 1.62 V). W/L = 4 at 7.5 uA: gm_m about 55 uS, 1/gm_m about
* 18 kOhm (part of Rc, kept small so the light range's Rc falls far), and a
* small WL (4 um2) keeps the vx pole (gm_m + 1/Rstring)/C_vx high. Its
* mismatch (10.9 / sqrt(4) = 5.5 mV, times gm_m/gm1) is the offset's weak
* point: the mirror's area is the next issue's trade (F4).
XM4  vx vx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3  v1 vx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ensmill_input
