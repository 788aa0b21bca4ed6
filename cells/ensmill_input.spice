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
* CSMC (settling). Its least saturation margin is at inp = 0.8 V: 0.041 V
* at ss_hot, 0.065 V at tt (ledger bench).
XMT  tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pair: lvt keeps Vgs low (headroom at inp = 1.2 V, 1.62 V); W/L = 3 at
* 7 uA, weak to moderate inversion: gm1 90 uS at tt, 83 at ss_cold (ledger
* bench). WL = 48 um2: its offset share 0.97 mV at tt (model bench of the
* whole run; 1.06 mV at 10/4), and its gm1, 7 % over the 10/4 pair's,
* divides the mirror's share below. Its gates on inn and the tail node and
* M2's drain on vx cost the light inner loop: 10/4 -> 12/4 took 1.5 deg of
* inner_light and 2.1 deg of mid_pm_heavy at ss_cold, which the mirror's
* face (Rs, below) and the string's shorted segments (ensmill_comp) give
* back (notes/offset40-face-and-pair.md).
XM1  v1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2  vx inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* mirror: a degenerated pfet_01v8_lvt current buffer, each device in its
* own n-well with the well tied to its source. Its input share of the
* offset is dVt / (Z gm1), Z = 1/gm + Rs the impedance at vx, and dVt
* falls with the area (notes/offset2-rs-headroom.md).
* - area: 32/1 (24/1 before, design review S1): 10.9 / sqrt(32) = 1.9 mV a
*   device; L = 1 keeps ro (dc_gain; L = 0.5 and 0.75 lost 9 and 3 dB);
*   gm 98 uS at tt. Its share of the input offset 0.95 mV at tt (model
*   bench of the whole run; 1.18 mV with Rs at 68 um and the 10/4 pair);
*   with the pair's, sigma 1.44 to 1.47 mV over 300 samples.
* - Z: Rs res_high_po 1.41 x 86.8 um, about 20.3 kOhm at tt: Z 30.5 kOhm at
*   tt (26.1 ff_cold to 34.6 ss_hot), 1/(Z gm1) 0.35 to 0.36 over the five
*   corners (ledger bench). The 4.3 kOhm over the earlier 68 um came out of
*   the string's kept segment (ensmill_comp), so Rc_l is kept (36.7 kOhm at
*   tt) and Z || (Rkept + R_TG), vx's light-range resistance, falls: vx's
*   light pole 144 MHz at tt (97 MHz with 68 um), inner_light +3 deg at
*   ss_cold. M2's signal current then takes the string more than the
*   mirror (mid_ugf_light -6 %), which the pair's gm1 gives back. Rs
*   mismatch: 2.06 / sqrt(122) = 0.19 % of its drop, small beside the
*   devices.
* - vx's load: C_vx 216 fF at tt (ledger bench), vx's pole 44 MHz heavy,
*   144 MHz light at tt; each 20 fF on vx moves inner_light about 2.3 deg
*   at ss_cold (notes/loops-inner-light-levers.md).
* - vx's level: Rs's drop puts vx at v1's (P2's Vsg; v1 - vx -11 to +2 mV
*   over the five corners, ledger bench), so M3 and M4 see the same Vsd and
*   R3 = R4: systematic offset -0.16 to +0.10 mV over the five corners,
*   both returns and inp 0.8, 1.0 and 1.2 V (offset bench, --samples 0,
*   extracted core). With 68 um, vx sat 30 mV over v1 and R3 was 0.7 um
*   longer than R4 to trim it.
* Lever limit: Rs alone (8/1, Rs 1.41 x 74 um, Z 30 kOhm) put vx 117 mV
* under v1: the pair had 0.12 V of Vds at 1.2 V in, sf_cold, and the
* systematic offset there was 5.5 mV (notes/offset2-rs-headroom.md). Here
* vx sits at v1, and the pair's least Vds at 1.2 V in is 0.19 V (sf_cold).
XR4  vdd s4 vss sky130_fd_pr__res_high_po w=1.41 l=86.8
XR3  vdd s3 vss sky130_fd_pr__res_high_po w=1.41 l=86.8
XM4  vx vx s4 s4 sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM3  v1 vx s3 s3 sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* each n-well to the substrate sits on a source node, not on vdd (about
* 5 fF a well): the drawn core's extraction carries it
.ends ensmill_input
