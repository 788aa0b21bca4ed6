* ensmill_input: the input stage and the inverting current buffer.
* nfet_01v8_lvt pair (inp drives the v1 side), NMOS tail from nbias, and the
* pfet_01v8_lvt mirror whose diode node vx takes the compensation current:
* current pushed into vx is taken off v1 (inverting current buffer).
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).
.subckt ensmill_input vdd vss inp inn v1 vx nbias
* tail: two and a half bias units (the nbias unit is nfet_01v8 4/2, 5.4 uA
* at tt), as two fingers of 5/2 (as drawn; one 10/2 carries 10 % more per
* um at ss_cold): 13.7 uA at tt, 9.2 uA at ss_cold (ledger bench of the
* whole run, `signoff run signoff/ensmill.toml`). L = 2 (was 5/1): four times the area for
* its flicker; on the filtered nbias line (ensmill_bias) the tail's share of
* the input noise is 8.3 nV/rtHz at 100 kHz (the noise bench's deck with each
* device's share, tt, as 10/2). The tail sets
* gm1, hence the outer UGF against the inner crossover, and the slew on
* CSMC (settling). Its least saturation margin is at inp = 0.8 V: 0.028 V
* at ss_hot, 0.054 V at tt (ledger bench).
XMT  tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pair: lvt keeps Vgs low (headroom at inp = 1.2 V, 1.62 V); W/L = 2.5 at
* 7 uA, weak to moderate inversion: gm1 84 uS at tt, 78 at ss_cold (ledger
* bench). WL = 40 um2: its offset share about 1.06 mV (model bench). A
* larger pair costs the light inner loop (its gates on inn, the tail node,
* M2's drain on vx): 12.5/5 lost 1.7 deg of inner_light and 1.5 deg of
* mid_pm_heavy at ss_cold (notes/loops-inner-light-levers.md), so the
* offset's sigma is taken from the mirror.
XM1  v1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2  vx inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror: a degenerated pfet_01v8_lvt current buffer, each device in its
* own n-well with the well tied to its source. Its input share of the
* offset is dVt / (Z gm1), Z = 1/gm + Rs the impedance at vx, and dVt
* falls with the area (notes/offset2-rs-headroom.md).
* - area: 32/1 (24/1 before, design review S1): 10.9 / sqrt(32) = 1.9 mV a
*   device; L = 1 keeps ro (dc_gain; L = 0.5 and 0.75 lost 9 and 3 dB);
*   gm 98 uS at tt. Its share of the input offset about 1.18 mV (model
*   bench), the sum with the pair's 1.55 to 1.64 mV over 300 samples.
* - Z: Rs res_high_po 1.41 x 68 um, about 15.9 kOhm at tt: Z 26.2 kOhm at
*   tt (22.5 ff_cold to 29.6 ss_hot), 1/(Z gm1) about 0.45. Rs mismatch:
*   2.06 / sqrt(96) = 0.21 % of its drop, small beside the devices.
* - vx's load: C_vx 214 fF at tt (ledger bench; 172 fF at 24/1), vx's pole
*   46 MHz heavy, 97 MHz light at tt; each 20 fF on vx moves inner_light
*   about 2.3 deg at ss_cold (notes/loops-inner-light-levers.md).
* Lever limit: Rs alone (8/1, Rs 1.41 x 74 um, Z 30 kOhm) met the offset
* row at tt (5.8 mV) but put vx 117 mV under v1: the pair had 0.12 V of
* Vds at 1.2 V in, sf_cold, and the systematic offset there was 5.5 mV
* (notes/offset2-rs-headroom.md).
* R3 trims the systematic offset: 0.7 um longer than R4 (about 160 Ohm).
* v1 sits 30 to 33 mV under vx (P2's Vsg, ledger bench), and without the
* trim the offset read -0.72 to -0.31 mV over the five corners, both
* returns and inp 0.8, 1.0 and 1.2 V (O6 of notes/attempts-offset300.md).
* With it, -0.22 to +0.20 mV (offset bench, --samples 0, five corners,
* extracted core, run P).
XR4  vdd s4 vss sky130_fd_pr__res_high_po w=1.41 l=68
XR3  vdd s3 vss sky130_fd_pr__res_high_po w=1.41 l=68.7
XM4  vx vx s4 s4 sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM3  v1 vx s3 s3 sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* each n-well to the substrate sits on a source node, not on vdd (about
* 5 fF a well): the drawn core's extraction carries it
.ends ensmill_input
