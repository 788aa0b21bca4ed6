* ensmill_gain: stage 2 (PMOS common source, gate v1, NMOS current-sink
* load, a series Rz-Cz shunt from v2 to v3) and stage 3 (NMOS common source,
* gate v2, into a diode-connected NMOS at v3 against a PMOS current source).
* Inside the inner Miller loop both stages must be fast: v2's pole is
* 1/(R2 C2) with R2 its own node resistance, v3's is gm_d/C3. At DC the
* Cz branch is open and stage 2 has its full gain gm2 ro (DC gain of the
* amplifier). Above 1/(2 pi Rz Cz) the shunt is a local feedback from v3
* to v2: R2 = Rz/(1 + A3) and A2 A3 = gm2 Rz A3/(1 + A3), which compresses
* the spread of A3 = gm3/gm_d with the load current (A3 about 1 at 0.8 V
* out, 0.9 V return, and 2.5 at 1.2 V out into ground, where the diode's
* current is least): the light inner crossover no longer runs away at
* 1.2 V into ground (notes/loops-a3-spread.md).
* Stage 3 works in current mode: the diode keeps v3 at 1/gm_d, and the
* output NMOS (gate v3) is a mirror of the diode.
* Figures quoted below: schematic op and AC runs (build/loops/ana.py on the
* signoff corner headers), heavy range, 20 kOhm // 100 pF.
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).
.subckt ensmill_gain vdd vss v1 v2 v3 nbias pbias
* stage 2: P2 sets v1's DC level against its 11.5 uA load (tt). W/L = 6.7
* (5/0.75): Vsg 0.68 V at tt, so v1 sits 44 mV above vx. The lower Vsg
* lifts v1 and gives the v1-side pair device its Vds at 1.2 V in, 1.62 V,
* sf_cold (at 4/1, v1 44 mV under vx, the margin was 0.02 V and dc_gain
* 71 dB there; now 82.3 dB); more (6/0.75: v1 64 mV above vx) raised the
* systematic offset to 1.07 mV at tt, here 0.72 mV (closed-loop op,
* inp 1.0 V; about 16.5 uV per mV of v1 - vx). The output PMOS is 10
* copies of this finger: Iq = 10 x I2.
XP2  v2 v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
* C1 trim: 0.26 pF MIM from v1 to vdd (11.5 x 11.5 um) with the gates on
* v1 (about 0.2 pF) sets the inner crossover A2 A3 / (Rc C1), chosen on the
* drawn core with the loop model (extraction, ss_cold): it trades the light
* inner loop against the heavy range at the changeover load; 12.5 um gave
* inner_light 48.6 deg but mid_pm_heavy 55.9 deg (notes/attempts-loops.md)
XC1  vdd v1 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 m=1
* stage 2 load: two bias units (nfet_01v8 2/1 at 5 uA each), 10 uA
XN2L v2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* shunt: Rz about 79 kOhm (0.35 x 74 um res_high_po) to v3 through Cz:
* R2 = Rz/(1 + A3) is 40 to 23 kOhm, as the 40 kOhm to vss was, so v2's
* pole stays near 400 MHz. Cz 2.6 pF MIM, 4 units of 18 x 18 um (the kit
* draws at most 30 x 30), bottom plate on z2: zero 1/(2 pi Rz Cz) about
* 0.8 MHz, under the outer UGF (3.7 to 5.3 MHz), so A2 has little lag there
XRZ  v2 z2 vss sky130_fd_pr__res_high_po w=0.35 l=74
XCZ  v3 z2 sky130_fd_pr__cap_mim_m3_1 w=18 l=18 m=4
* stage 3: P3, 25 pbias units (114 uA at tt, 75 uA at ss_cold). The diode
* ND takes half the output NMOS's current (62 uA at tt, 46 uA at ss_cold,
* 0.8 V out, 0.9 V return), N3 the rest: 52 uA at tt and 29 uA at ss_cold
* (7 uA with P3 at 70 um: A3 fell from 0.84 to 0.51, the heavy inner
* crossover with it, while the output PMOS's feedforward gm_PO/(A2 A3)
* raised the UGF: the ss_cold outer margins, notes/loops-n3-starved-ss.md).
* Over 40 mismatch samples at ss_cold, 0.8 V out, 0.9 V return, N3 keeps
* at least 9.2 uA and the heavy loop at least 61.8 deg (R1).
XP3  v3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
* N3 W/L = 8 (4/0.5): at 1.2 V into ground it carries 90 uA; W/L = 4 put
* v2 at 1.12 V and left P2 0.5 V of Vsd (ss_hot, dc_gain 77 dB)
XN3  v3 v2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode: two fingers of 1/1; the output NMOS is four of the same finger.
* gm_d 140 to 210 uS (1.2 V into ground to 0.8 V, tt) against C3 (bottom
* plate estimate, gates, P3's drain) about 0.1 pF
XND  v3 v3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* v3 clamp (settling): on the 0.8 -> 1.2 V step N3 pulled v3 to 0.06 V, far
* under the output NMOS's cut-off, and v3 then climbed back at the tail
* current over CSMC (about 0.5 V/us at ss_cold): 1 to 1.5 us of the
* settling (notes/loops-settle-v3-dip.md). XMCL, a follower from vdd, holds
* v3 near vm: the level at which ND would carry a quarter of a bias unit
* (replica XNDR, four copies of ND, fed one pbias unit by XPCL through XNCL,
* a copy of the follower). In normal operation XMCL is off (0.03 uA or less
* at 1.2 V out into ground, every corner); with XNDR at one copy of ND it
* conducted there (4.6 uA, sf_cold) and took 4 dB of dc_gain. XNCL and
* XMCL are wide (8/0.5, weak inversion) for a low Vgs: the stack under
* XPCL then leaves it 0.25 V of Vsd at 1.62 V, ss_cold (margin 0.11 V;
* at 1/0.5 it was in triode).
XPCL vb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCL vb vb vm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNDR vm vm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL vdd vb v3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ensmill_gain
