* ensmill_input: the input stage and the inverting current buffer.
* nfet_01v8_lvt pair (inp drives the v1 side), NMOS tail from nbias, and the
* pfet_01v8_lvt mirror whose diode node vx takes the compensation current:
* current pushed into vx is taken off v1 (inverting current buffer).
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
* mirror: a degenerated pfet_01v8_lvt current buffer, each device in its
* own n-well with the well tied to its source. The offset row wants more
* mirror area, the loops want vx's face kept: the impedance at vx is
* 1/gm + Rs (about 17 kOhm, as the plain 4/1 mirror's 1/gm_m), and with the
* well on the source both gates load vx only by Cgg / (1 + gm Rs), so twice
* the area costs vx little: alone, 8.5 uA into vx, tt, the buffer's gain
* phase is -11.9 deg at 27 MHz against -10.3 for the 4/1 mirror, and the
* four loop rows lose 0.3 to 1.9 deg at tt and ss_cold
* (notes/input-mirror-degeneration.md). Mismatch: dI = dVt / (1/gm + Rs), so at the same face
* the area is what lowers it: 10.9 / sqrt(8) = 3.9 mV a device against 5.5.
* pfet_01v8_lvt stays (|Vth| about 0.45 V): a pfet_01v8 leaves the pair no
* Vds at inp = 1.2 V, 1.62 V (F3).
* Rs: res_high_po 1.41 x 18 um, about 4.5 kOhm, 38 mV at 8.5 uA; area 25 um2
* (2.06 %um / 5 = 0.4 % a resistor, 0.2 mV of equivalent Vt: small).
* W/L = 8/1 at 8.5 uA: gm about 79 uS, Vsg 0.65 V at tt, so vx idles
* 80 mV above v1 (1.11 against 1.03 V); L = 1 keeps ro (dc_gain; L = 0.5
* and 0.75 lost 9 and 3 dB, notes/input-mirror-short-l.md).
* R3 trims the systematic offset: with stage 2's PMOS at 5/0.75, v1 sits
* above vx and M3 has less Vsd than M4; R3 0.1 um shorter than R4 (about
* 25 Ohm) takes that back. Systematic offset at 1.0 V in (offset bench,
* --samples 0, schematic): -0.03 mV at tt (+1.05 with R3 at 18.7 um),
* -0.06 to 0.00 mV at ss_cold, sf_cold, ss_hot and ff_cold.
XR4  vdd s4 vss sky130_fd_pr__res_high_po w=1.41 l=18
XR3  vdd s3 vss sky130_fd_pr__res_high_po w=1.41 l=17.9
XM4  vx vx s4 s4 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3  v1 vx s3 s3 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* each n-well to the substrate sits on a source node, not on vdd (about
* 5 fF a well): the drawn core's extraction carries it
.ends ensmill_input
