* ensmill_comp: the single Miller network. CSMC (cap_mim_m3_1, bottom plate
* on v3, the low-impedance side) in series with five res_high_po segments
* to vx; a transmission gate across four of them is on in the light range.
* Heavy: tau_h = CSMC (4 Rseg + Rkept + Z); light: CSMC (Rkept + R_TG + Z),
* Z = 1/gm_m + Rs the mirror's face (ensmill_input).
.subckt ensmill_comp vdd vss v3 vx sel_light sel_light_b
* CSMC: 5 stacked units of 29 x 29 um, each a cap_mim_m3_1 (metal3 bottom
* plate on v3, top to metal4 = vc) under a cap_mim_m3_2 (metal4 bottom = vc,
* top to metal5 = v3): 4 fF/um2 -> 16.8 pF on half the area a plain MIM
* needs, so the metal3 bottom plate over substrate (on v3, in Cw_v3) is
* halved. tau_h = 17.0 pF x 67.9 kOhm = 1.15 us at tt (ledger bench of the
* whole run, `signoff run signoff/ensmill.toml`), against RL' CL of 1.45
* us at 0.8 V out and about 1.1 us at 1.2 V out, 1.62 V; in the first cut 6 units (20.2 pF)
* settled in 3.07 us at ss_hot, 5 units in 2.40 us (settle bench; 2.03 us
* with the clamp's final level)
XC   vc v3 sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=5
XC2  v3 vc sky130_fd_pr__cap_mim_m3_2 w=29 l=29 m=5
* five segments, 0.35 um wide: four shorted ones of 7.1 um (8.0 kOhm) and
* the kept one of 4.3 um (5.2 kOhm), 32.7 um in all: Rc_h 67.9 kOhm, Rc_l
* 36.7 kOhm with the mirror's face Z (30.5 kOhm) and the TG, at tt (ledger
* bench of the whole run). The kept segment went 9 -> 4.3 um as the
* mirror's Rs took the same 4.3 kOhm (ensmill_input): Rc_l is kept, and the
* smaller Rkept + R_TG beside Z raises vx's light pole (inner_light +3 deg
* at ss_cold); a shorter one takes more of M2's signal current into the
* string instead of the mirror (mid_ugf_light). The shorted ones went 7.3
* -> 7.1 um to keep mid_pm_heavy at 58.8 deg (ss_cold) with the pair's
* larger gm1; 6.3 um gave 61.8 deg but settled in 2.74 us at ss_cold, as
* a lower Rc_h leaves more of the slow doublet (notes/offset40-face-and-pair.md).
XR1  vc r1 vss sky130_fd_pr__res_high_po w=0.35 l=7.1
XR2  r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=7.1
XR3  r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=7.1
XR4  r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=7.1
XR5  r4 vx vss sky130_fd_pr__res_high_po w=0.35 l=4.3
* TG across R1..R4 (vc to r4), on when sel_light = 1. The string sits at vx's
* level (about 1.0 V): the PMOS is low-Vt to conduct at 1.62 V, cold.
XTN  vc sel_light r4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP  vc sel_light_b r4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ensmill_comp
