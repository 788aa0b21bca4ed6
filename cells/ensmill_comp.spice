* ensmill_comp: the single Miller network. CSMC (cap_mim_m3_1, bottom plate
* on v3, the low-impedance side) in series with five res_high_po segments
* to vx; a transmission gate across four of them is on in the light range.
* Heavy: tau_h = CSMC (5 Rseg + 1/gm_m); light: CSMC (Rseg + R_TG + 1/gm_m).
.subckt ensmill_comp vdd vss v3 vx sel_light sel_light_b
* CSMC: 5 stacked units of 29 x 29 um, each a cap_mim_m3_1 (metal3 bottom
* plate on v3, top to metal4 = vc) under a cap_mim_m3_2 (metal4 bottom = vc,
* top to metal5 = v3): 4 fF/um2 -> 16.8 pF on half the area a plain MIM
* needs, so the metal3 bottom plate over substrate (on v3, in Cw_v3) is
* halved. tau_h = 16.8 pF x 73 kOhm = 1.24 us at tt, against RL' CL of 1.45
* us at 0.8 V out and about 1.1 us at 1.2 V out, 1.62 V; 6 units (20.2 pF)
* settled in 3.07 us at ss_hot, 5 units in 2.40 us (settle bench; 2.03 us
* with the clamp's final level)
XC   vc v3 sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=5
XC2  v3 vc sky130_fd_pr__cap_mim_m3_2 w=29 l=29 m=5
* five segments, 0.35 um wide: four shorted ones of 8.5 um (9.4 kOhm) and
* the kept one of 9 um (9.9 kOhm), 43 um in all: Rc_h about 73 kOhm, Rc_l
* about 36 kOhm with the mirror's face Z (25 kOhm) and the TG, at tt
* (bench ledger). The mirror took Z from 17 to 25 kOhm for the offset row
* (ensmill_input), and the kept segment gave up about as much (15 -> 9
* um), so that Rc_l and the light UGF stayed; the pair's gm1 rose 9 %
* (10/4 for the tail's headroom) and the shorted ones went 10 -> 8.5 um to
* take the heavy UGF back (ugf_heavy 4.41 MHz at tt, 4.46 before). Seen
* on the way (loop benches, schematic): with the kept segment at 6.6 um
* mid_ugf_light fell to 2.33 MHz at tt (2.80 before): more of M2's signal
* current goes into the string instead of the mirror when Z is large
* beside Rkept + R_TG, so the kept segment is longer than Z alone asks;
* with the shorted ones at 10 um mid_pm_heavy was 53.2 deg (ss_cold), at
* 9.2 um 56.7 deg (ss_cold) and settle_heavy 1.81 us (sf_cold), at 8.5 um
* 58.8 deg and 2.11 us (the slower tail, still under 3 us). Earlier: the longer kept segment raised the light UGF so
* that the changeover load could move from 50 to 60 pF (first cut of the
* loops, 11 um segments)
XR1  vc r1 vss sky130_fd_pr__res_high_po w=0.35 l=8.5
XR2  r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=8.5
XR3  r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=8.5
XR4  r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=8.5
XR5  r4 vx vss sky130_fd_pr__res_high_po w=0.35 l=9
* TG across R1..R4 (vc to r4), on when sel_light = 1. The string sits at vx's
* level (about 1.0 V): the PMOS is low-Vt to conduct at 1.62 V, cold.
XTN  vc sel_light r4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP  vc sel_light_b r4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ensmill_comp
