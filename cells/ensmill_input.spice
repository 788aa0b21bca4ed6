* ensmill_input: the input stage and the inverting current buffer.
* nfet_01v8_lvt pair (inp drives the v1 side), NMOS tail from nbias, and the
* pfet_01v8_lvt mirror whose diode node vx takes the compensation current:
* current pushed into vx is taken off v1 (inverting current buffer).
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).
.subckt ensmill_input vdd vss inp inn v1 vx nbias
* tail: two and a half bias units (nfet_01v8 2/1 carries 5 uA each), about
* 14 uA at tt. The tail sets gm1, hence the outer UGF against the inner
* crossover, and how fast a large step is slewed (the charge left on CSMC is
* the settling tail). On the drawn core (extraction, the five corners) three
* units left inner_light 42.7 deg at ss_cold; 2.5 units with the C1 trim at
* 11.5 um give 46.3 deg, mid_pm_heavy 58.6 deg, settle 2.82 us (sf_cold);
* 2.75 units gave 45.7 deg and 2.40 us (notes/attempts-loops.md, L19 to L22)
XMT  tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pair: lvt keeps Vgs low (headroom at inp = 1.2 V, 1.62 V); W/L = 2.5 at
* 7.5 uA, weak to moderate inversion: gm1 about 96 uS (tt). W/L = 2 (8/4)
* left the tail 0.148 V at inp = 0.8 V, ss_cold; 10/4 leaves it 0.161 V and
* the pair 0.192 V of Vds at inp = 1.2 V, sf_cold (bench ledger); 12/4 gave
* 0.170 / 0.182 V but gm1 +17 %. WL = 40 um2: sigma(Vth) = 5.46 / sqrt(40)
* = 0.86 mV a device. gm1 +9 % on 8/4 raised the UGFs by as much: the
* compensation string is shortened for it (ensmill_comp). Figures above
* at the three-unit tail; with 2.5 units, on the drawn core, gm1 84 uS, the
* tail 0.17 V at ss_cold and the pair 0.18 V at sf_cold (ledger bench)
XM1  v1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2  vx inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror: a degenerated pfet_01v8_lvt current buffer, each device in its
* own n-well with the well tied to its source. Its input share of the
* offset is dVt / (Z gm1), Z = 1/gm + Rs the impedance at vx, and dVt
* falls with the area: both are raised here (notes/offset2-rs-headroom.md).
* - area: 24/1, three times the 8/1 (10.9 / sqrt(24) = 2.2 mV a device);
*   L = 1 keeps ro (dc_gain; L = 0.5 and 0.75 lost 9 and 3 dB). The wider
*   device runs nearer weak inversion: gm about 109 uS and about 100 mV
*   less Vsd than the 8/1 at 8.5 uA (tt), which pays for the larger Rs
*   drop (Vsd + I Rs 0.691 V against 0.692), so vx stays at v1's level
*   (v1 - vx -1 to +16 mV over the five corners, bench ledger) and the
*   pair keeps its Vds at 1.2 V in.
* - Z: Rs res_high_po 1.41 x 68 um, about 15.9 kOhm (136 mV at 8.5 uA):
*   Z about 25 kOhm at tt (21.7 ff_cold to 28.4 ss_hot), 1/(Z gm1) = 0.42
*   against 0.68 before; the kept segment of the string gives up the same
*   resistance (ensmill_comp), so Rc of both ranges stays near its value.
*   Rs mismatch: 2.06 / sqrt(96) = 0.21 % of 136 mV, 0.3 mV of
*   equivalent Vt, small beside the devices' 2.2 mV.
* - vx's load: the gates (two 24 um2) sit behind 1 + gm Rs of about 2.7
*   (well on the source): C_vx about 170 fF in the ledger (77 fF before),
*   the vx pole 57 MHz heavy at tt; with the pair's gm1 the inner loops
*   lost 4 to 5 deg (inner_light 54.1 deg least, ss_cold; loop benches).
* Lever limit: Rs alone (8/1, Rs 1.41 x 74 um, Z 30 kOhm) met the offset
* row at tt (5.8 mV) but put vx 117 mV under v1: the pair had 0.12 V of
* Vds at 1.2 V in, sf_cold, and the systematic offset there was 5.5 mV
* (notes/offset2-rs-headroom.md).
* R3 trims the systematic offset: 0.2 um shorter than R4 (about 46 Ohm).
* Systematic offset (offset bench, --samples 0, schematic), 1.0 / 1.2 V
* in: -0.10 / -0.06 mV tt, -0.03 / +0.03 ss_cold, -0.12 / -0.07 sf_cold,
* -0.01 / +0.06 ss_hot, -0.14 / -0.11 ff_cold.
XR4  vdd s4 vss sky130_fd_pr__res_high_po w=1.41 l=68
XR3  vdd s3 vss sky130_fd_pr__res_high_po w=1.41 l=67.8
XM4  vx vx s4 s4 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM3  v1 vx s3 s3 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* each n-well to the substrate sits on a source node, not on vdd (about
* 5 fF a well): the drawn core's extraction carries it
.ends ensmill_input
