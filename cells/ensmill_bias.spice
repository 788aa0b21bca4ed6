* ensmill_bias: constant-gm (beta-multiplier) bias with its start-up, and a
* filtered line for the core's NMOS sinks.
* nbias: gate of the core's NMOS sinks (the tail MT and stage 2's load N2L,
*   its only users), copies of the unit nfet_01v8 w=4 l=2 at 5.4 uA (tt).
*   It is an RC-filtered copy of the loop's own diode node nl, outside the
*   loop (RF, CF; corner 9.3 kHz at tt), so that the loop's flicker does not
*   reach the input (design review, third round, S2).
* pbias: gate of the core's PMOS sources, copies of pfet_01v8 w=4 l=1 at
*   5.5 uA (tt); unfiltered, its path to the input is small (S2: 0.021 V/V).
* Loop: MN1 (the diode of nl, one unit) and MN2 (4 units) with RB in MN2's
* source, closed by the pfet_01v8_lvt mirror MP3/MP4;
* I = 2/(k'n (W/L) RB^2) (1 - 1/2)^2. Every NMOS on nl or nbias is the unit
* or m= copies of it, as the core's sinks are (MT 10/2, N2L 8.5/2).
* Every device whose Vds follows vdd is cascoded (MC2, MC3, MC5): the start-up
* row wants the unit current within 2 % of final 10 us after vdd crosses
* 1.62 V on a 1 ms ramp, so it may move under 2 % from 1.62 to 1.98 V. It
* moves 0.29 to 0.36 % for nbias and 0.46 to 0.63 % for pbias over the five
* corners (startup bench, --at vdd=1.62,1.98).
* The pbias diode MP6 (Vsg up to 1.29 V, sf_cold at 1.62 V) sits in a branch
* of its own fed by MN5, as in the loop it would leave MN2 no Vds at 1.62 V.
* Supply: 16.9 uA at tt running (supply bench, ibias_ua), of it 0.06 uA in
* the start-up inverter and 0.13 uA in the supply comparator XV1/XV2; the
* hold logic and the replica draw nothing running.
* Figures: startup bench (signoff sim signoff/ensmill.toml startup -j 2, the
* five corners; --at vdd=1.62,1.98), supply and noise benches at tt, with the
* core's sinks at L = 2: run N11 in notes/attempts-noise.md.
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).
* Operating point: this cell has a second, zero-current state and a hold
* of weak devices. In decks of six whole copies ngspice's Newton, gmin and
* source stepping can all fail; its last resort, the transient op, steps
* the supplies on and by default runs 10 us, less than this cell takes to
* start from a fast ramp (17.9 us at ff_cold from a 100 ns ramp), and then keeps the zero
* state. Give it 100 us: the command `optran 1 1 1 100n 100u 0` in
* .spiceinit, as the project's configuration does for every deck
* (notes/bias-op-transient.md).
.subckt ensmill_bias vdd vss nbias pbias
* nl diode MN1: the unit. Behind the filter its input share is 6.4 nV/rtHz
* at 100 kHz, tt (noise bench's deck with each device's part printed, N11)
XMN1 nl nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN2: K = 4 units: I x RB = Vov1 / 2
XMN2 n2 nl sr vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RB 11.7 kOhm at tt (0.35 x 10.8 um; 10.1 ff_cold to 13.3 ss_hot), set so
* that a unit copy on nbias carries what the core's 2/1 unit carried before
* the change to L = 2: 5.41 / 3.63 / 4.12 / 5.47 / 5.13 uA at tt / ss_cold /
* sf_cold / ss_hot / ff_cold against 5.42 / 3.74 / 4.21 / 5.39 / 5.15 before
* (startup bench, inbias_ua): for the same current at tt the L = 2 unit
* runs 2.9 % lower at ss_cold, 2.1 % at sf_cold, 0.5 % at ff_cold and 1.4 %
* higher at ss_hot
XRB sr vss vss sky130_fd_pr__res_high_po w=0.35 l=10.8
* cascode of MN2 on nl: lvt and wide (weak inversion), so that its Vgs
* leaves MN2 0.130 to 0.137 V of Vds at 1.62 V (Vdsat 0.06 to 0.10 V)
XMC2 pc nl n2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* RP, 66 kOhm at tt, drops 0.27 to 0.42 V under the MP4 diode's gate pm: pc,
* the gate of MP3's cascode MC3, leaves MP3 0.27 to 0.41 V of Vsd at 1.62 V
* (Vdsat 0.15 to 0.24 V)
XRP pm pc vss sky130_fd_pr__res_high_po w=0.35 l=65
* PMOS mirror, lvt for headroom: at 1.62 V MP4 (Vsg 0.70 to 0.91 V), RP, MC2
* and MN2 stack under vdd; L = 2 for output resistance. Behind the filter
* each gives 1.6 to 1.7 nV/rtHz at the input (N11): left as they are
XMP4 pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3 p3 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode of MP3, wide for a low Vsg
XMC3 nl pc p3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pbias branch: MN5 copies MN1 at a Vds of only 0.15 to 0.17 V (what is left
* under the pbias diode at 1.62 V), where the unit carries less than the
* diode at 0.7 V: 10 % wider (4.4/2), so that the PMOS copies keep their
* ratio to the NMOS ones: 5.54 / 3.73 / 4.21 / 5.53 / 5.26 uA against 5.52 /
* 3.87 / 4.29 / 5.46 / 5.26 before (ipbias_ua, same corners). Its cascode
* MC5 on nl, as MC2, keeps that Vds from following vdd, and has 0.17 to
* 0.32 V left itself at 1.62 V (Vdsat 0.06 to 0.09 V).
XMN5 n5 nl vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
XMC5 pbias nl n5 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pbias diode: the unit itself
XMP6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up: the inverter MS3/MS2 holds su at vdd while nl is low, and MS1
* then pulls pm down and charges nl. Running, nl (0.69 to 0.73 V) holds su
* near vss and MS1 off; MS3 is long and weak, so the inverter then draws
* 0.06 uA at tt and at most 0.21 uA (ss_hot, 1.98 V) over the five corners
* at 1.62 and 1.98 V (startup bench, startup_ua).
XMS1 pm su nl vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 su nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 su nl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* filter: RF 857 kOhm at tt (0.35 x 860 um; 734 k ff_cold to 975 k ss_hot)
* into CF, 19.7 pF at tt: corner 9.3 kHz at tt, 8.2 to 10.7 kHz over the
* five corners (ac run of RF, XSR and CF at each corner's nl). At 100 kHz
* nbias keeps 0.093 of nl's noise (tt). The bias's share at the input is
* 9.7 nV/rtHz at tt (N11); RF's own thermal noise is 6.4 of it:
* sqrt(4kT/RF)/(2 pi f CF) above the corner, lower with more CF, or with more
* RF at a lower corner.
XRF nl rf vss sky130_fd_pr__res_high_po w=0.35 l=860
* RF's switch, open during power-up and the hold (tmb low): with RF on nl
* from a discharged CF the loop sat at nl = 0.56 V for about 16 us at
* ss_cold, start_us 20.4 us (notes/bias-filter-loads-loop.md). Running it
* is on (tmb = vdd) and carries no DC current; its input share is
* 0.7 nV/rtHz (N11)
XSR rf tmb nbias vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CF: nfet_01v8 gate on nbias, 7 x 20/20 um (2,800 um2 of gate): 6.9 to
* 7.2 fF/um2 at each corner's nbias (ac run), 19.4 to 20.1 pF. The same
* 19.7 pF would take about 9,800 um2 of MIM (2 fF/um2) or 4,900 um2 of
* stacked MIM (4 fF/um2). No DC current, so no flicker of its own
XCF vss nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=7 ad=5.8 as=5.8 pd=40.58 ps=40.58
* hold: h is high from power-up until a time after both su has fallen and
* vdd is high. tm is held at vdd by XH1 while su is high and by XH3 while
* vh is low; then XH2, a weak copy on nl, discharges CH (12/12) and h falls
* when tm crosses the inverter XI3/XI4. vh is the supply comparator: XV1
* (lvt, long) on vdd - nl against XV2, a weak copy on nl; it lets the hold
* end at vdd = 1.28 / 1.50 / 1.53 / 1.26 / 1.32 V on the 1 ms ramp (tt /
* ss_cold / sf_cold / ss_hot / ff_cold), where the replica below follows the
* loop; timed from su alone, the hold ended at vdd 0.85 V and a 100 us ramp
* took 49 us at tt (notes/bias-hold-slow-ramps.md). On the 10 us ramp the
* hold lasts 6.2 to 14 us after su falls and ends after vdd is at its final
* value. Running: tm = 0, h = 0, tmb = vdd, hd = 0; XV1/XV2 draw 0.13 uA
* (tt), the rest nothing.
XI1 sub su vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2 sub su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH1 tm sub vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XV1 vh nl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XV2 vh nl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH3 tm vh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH2 tm nl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCH vss tm vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XI3 tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4 tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI5 h tmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI6 h tmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hd: h two inverters later, so that the replica is switched off only after
* it is cut from nbias and from the loop's gates
XI7 hb h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI8 hb h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI9 hd hb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI10 hd hb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bypass of RF during h: a replica of the loop's output half at four times
* its current drives nbias itself. MPR/MCR copy MP3/MC3 (gates gp, gc, on
* pm and pc through XGP/XGC during h) into MNR, four units as a diode at
* qr, as MC3 feeds MN1; XSW joins qr to nbias. CF charges at four times the
* unit current, not at the loop's own surplus: with a plain switch across
* RF nl crept from 0.53 to 0.69 V over 12 us (sf_cold) and start_us was 6.9
* to 17.4 us (notes/bias-bypass-switch-loads-loop.md). At the hold's end
* nbias is within 0.01 mV of nl on the 10 us ramp (0.24 mV on the 1 ms ramp)
* and the unit currents then stay within 0.32 % (nbias) and 0.45 % (pbias)
* of final (startup bench's deck, 10 us ramp, five corners). Order at the
* end: h opens XSW, XGP and XGC (small, little charge), then hd pulls gp and
* gc to vdd, so the replica turns off behind open switches. Two
* switches on nbias (source and diode) left nbias 2.4 mV low at ss_cold, and
* a replica turned off while on the loop's gates kicked pbias 8 %
* (notes/bias-hold-end-kick.md); turned off at its diode, the replica kept
* qr at vdd and drew 1.2 uA at ss_hot (notes/bias-replica-off-leak.md).
* XSW is 4/0.15 so that nbias follows qr while h, at vdd, is still low on a
* ramp: 1/0.15 left nbias 9 mV under qr on a 100 us ramp at ss_hot.
XMPR pr gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCR qr gc pr vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNR qr qr vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW qr h nbias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGP pm h gp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGC pc h gc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU gp hd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC gc hd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ensmill_bias
