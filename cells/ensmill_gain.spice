* ensmill_gain: stage 2 (PMOS common source, gate v1, NMOS current-sink
* load, a series Rz-Cz shunt at v2) and stage 3 (NMOS common source, gate v2,
* into a diode-connected NMOS at v3 against a PMOS current source).
* Inside the inner Miller loop both stages must be fast: v2's pole is
* 1/(R2 C2) with R2 its own node resistance, v3's is gm_d/C3. At DC the
* Cz branch is open and stage 2 has its full gain gm2 ro (DC gain of the
* amplifier); above 1/(2 pi Rz Cz) the shunt sets R2 = Rz, so A2 = gm2 Rz
* is low and v2's pole, 1/(Rz C2), sits far above the inner crossover.
* Stage 3 works in current mode: the diode keeps v3 at 1/gm_d, and the
* output NMOS (gate v3) is a mirror of the diode.
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).
.subckt ensmill_gain vdd vss v1 v2 v3 nbias pbias
* stage 2: P2 sets v1's DC level against its 10 uA load. Current density
* W/L = 4 at 10 uA is near the mirror's (4 at 7.5 uA), so v1 idles near vx
* (systematic offset, F10). The output PMOS is 10 copies: Iq = 10 x I2.
XP2  v2 v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
* C1 trim: 0.16 pF MIM from v1 to vdd (9 x 9 um) sets the inner crossover
* A2 A3 / (Rc C1) with the gates on v1
XC1  vdd v1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 m=1
* stage 2 load: two bias units (nfet_01v8 2/1 at 5 uA each), 10 uA
XN2L v2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* shunt: Rz about 40 kOhm (0.35 x 37 um res_high_po), so A2 = gm2 Rz is
* about 2.7 above the zero; Cz 2.6 pF MIM (36 x 36 um): zero 1/(2 pi Rz Cz)
* about 1.5 MHz, well under the inner crossover; pole 1/(2 pi (R2 + Rz) Cz)
* about 0.1 MHz, where the inner loop's gain is still high
XRZ  v2 z2 vss sky130_fd_pr__res_high_po w=0.35 l=74
XCZ  v3 z2 sky130_fd_pr__cap_mim_m3_1 w=18 l=18 m=4
* stage 3: P3 sources fourteen bias units (70 uA). The diode ND takes half
* the output NMOS's current (up to 60 uA at 0.8 V out), N3 the rest:
* P3 must exceed the diode's largest idle current, or N3 starves and A3
* collapses at 0.8 V out (notes/stage3-starved.md). A3 = gm3/gm_d about 0.9.
XP3  v3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XN3  v3 v2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode: two fingers of 1/1; the output NMOS is four of the same finger.
* gm_d about 190 uS against C3 (bottom plate, gates) about 0.2 pF: v3's pole
* near 150 MHz
XND  v3 v3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* v3 clamp (settling): on a large rising step N3 pulled v3 to 0.06 V, far
* under the output NMOS's cut-off, and v3 then climbed back at the tail
* current over CSMC (about 0.5 V/us at ss_cold): 1 to 1.5 us of the settling.
* XMCL, a follower from vdd, holds v3 near vm, the level at which the
* diode would carry one bias unit (replica XNDR, a copy of ND, fed by one
* pbias unit XPCL through XNCL, the follower's own replica at a quarter of
* its width). In normal operation v3 sits 80 mV or more above vm and XMCL
* is off (about 1 uA at 1.2 V out into ground, ss_cold).
XPCL vb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCL vb vb vm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDR vm vm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL vdd vb v3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ensmill_gain
