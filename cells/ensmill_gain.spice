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
* stage 2: P2 sets v1's DC level against its load N2L (11.9 uA at tt, 8.0
* at ss_cold; ledger bench of the whole run, `signoff run
* signoff/ensmill.toml`). W/L = 8.7 (6.5/0.75; 5/0.75 before): the lower Vsg lifts v1,
* which sits 30 to 33 mV under vx over the five corners (ledger bench); R3
* trims the rest of the systematic offset (ensmill_input). The wider finger
* also shortened the settling (2.88 -> 2.44 us at sf_cold) and raised
* mid_pm_heavy 1.9 deg, at 2.4 deg of inner_light (ss_cold, edits of one
* extraction, notes/loops-inner-light-levers.md). The output PMOS is 10
* copies of this finger: Iq = 10 x I2.
XP2  v2 v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.75 ad=1.885 as=1.885 pd=13.58 ps=13.58
* C1 trim: 0.33 pF MIM from v1 to vdd (12.85 x 12.85 um) with the gates on
* v1 sets the inner crossover A2 A3 / (Rc C1): it trades the light inner
* loop against the heavy range at the changeover load, about 2 deg of each
* per 50 fF at ss_cold (notes/loops-inner-light-levers.md). 12.3 um gave
* inner_light 46.2 and mid_pm_heavy 59.9 deg at ss_cold; v2's clamp XDV2
* and its wiring cost inner_light 1.1 deg, and 12.85 um takes it back:
* 46.1 and 58.5 deg (inner_light and loop_mid at ss_cold, extracted core;
* notes/settle-v2-excursion-cold.md)
XC1  vdd v1 sky130_fd_pr__cap_mim_m3_1 w=12.85 l=12.85 m=1
* stage 2 load: 2.125 units of the nbias unit (nfet_01v8 4/2), two fingers
* of 4.25/2 as drawn (one 8.5/2 carries 13 % more per um at ss_cold), 11.9
* uA at tt. L = 2 for its flicker (4/1 gave 23 nV/rtHz of the input noise at
* 100 kHz, 8/2 12.7 on the filtered line; the noise bench's deck with each
* device's share, tt). At 8/2 (two
* units) the output NMOS kept only 10.1 uA at 1.2 V into ground, ss_cold
* (project row gnd_nmos, limit 10): the L = 2 sink carries less against
* P2's Vsd than the 4/1 did; 9/2 gave 20.8 uA but inner_light 45.1 deg;
* 8.5/2 gives 15.5 uA (run P).
XN2L v2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=2 m=2 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
* shunt: Rz about 79 kOhm (0.35 x 74 um res_high_po) to v3 through Cz:
* R2 = Rz/(1 + A3) is 40 to 23 kOhm, as the 40 kOhm to vss was: v2's
* pole 345 MHz at tt, 296 MHz at ss_cold (ledger bench). Cz 2.6 pF MIM, 4 units of 18 x 18 um (the kit
* draws at most 30 x 30), bottom plate on z2: zero 1/(2 pi Rz Cz) about
* 0.8 MHz, under the outer UGF (2.7 to 4.5 MHz, loop_heavy, run P), so A2
* has little lag there
XRZ  v2 z2 vss sky130_fd_pr__res_high_po w=0.35 l=74
XCZ  v3 z2 sky130_fd_pr__cap_mim_m3_1 w=18 l=18 m=4
* stage 3: P3, 25 pbias units (114 uA at tt, 72 uA at ss_cold). The diode
* ND takes half the output NMOS's current, N3 the rest: at 1.0 V out, 0.9 V
* return, ND 56 uA and N3 58 uA at tt, 37 and 35 uA at ss_cold; at 0.8 V
* out N3 50 uA at tt and 28 uA at ss_cold, its least (ledger bench of the
* whole run). (7 uA with P3 at 70 um: A3 fell from
* 0.84 to 0.51, the heavy inner crossover with it, while the output PMOS's
* feedforward gm_PO/(A2 A3) raised the UGF: the ss_cold outer margins,
* notes/loops-n3-starved-ss.md.) N3 under mismatch at ss_cold, 0.8 V out,
* 0.9 V return: the project rows of R1 (bench loop_mm, 40 samples).
XP3  v3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
* N3 W/L = 8 (2/0.25; 4/0.5 before): its gate is most of v2's capacitance,
* and v2's pole sits near the light inner crossover: the quarter area gave
* inner_light 3.9 deg at ss_cold for 1.9 of mid_pm_heavy (edits of one
* extraction, notes/loops-inner-light-levers.md); 1.5/0.18 settled in
* 19.8 us once at sf_cold and was dropped. At W/L = 4 v2 sat at 1.12 V and
* left P2 0.5 V of Vsd (ss_hot, dc_gain 77 dB)
XN3  v3 v2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* v2 clamp (settling at high supply, cold): on the heavy 0.8 -> 1.2 V step
* P2 drove v2 to 1.77 V at 1.98 V while v3 sat at its clamp; Cz took about
* 1.4 V and gave it back through Rz into v2 for a microsecond, v3 and the
* string's end came back late, and CSMC kept an excess that left at tau_h
* (3.98 us at ss, 1.98 V, -40 C; notes/settle-v2-excursion-cold.md).
* XDV2, a diode from v2 to v3, holds v2 - v3 near a threshold and takes
* P2's excess into v3. Off in normal operation: v2 - v3 is at most 0.20 V
* over every process, supply, temperature and output level, and its source
* on v3 lifts its threshold (under 3 pA; op of 63 conditions). lvt: the
* nfet_01v8 clamps too late at ss, cold (the step to 0.9 V 2.65 us); least
* W for its few fF on v2; L = 0.5, as L = 0.25 clamps harder and slows the
* step to ground at ff, res high (2.43 against 2.20 us). Heavy step over
* 1.62 to 1.98 V and -40 to 85 C, ss, tt and ff devices: 2.28 us at worst
* (settle bench, extracted core; 3.98 us before).
XDV2 v2 v2 v3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCL vb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCL vb vb vm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNDR vm vm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL vdd vb v3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ensmill_gain
