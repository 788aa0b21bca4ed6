* ensmill_bare: the bare range's internal load. A capacitor of about 17 pF
* through a series resistor, switched to vss by an NMOS whose gate is
* sel_bare (1 in the bare range). With the light range's string the outer
* loop then always sees 17 pF or more beside the user's 2 to 20 pF, so its
* UGF, gm1 G_out Rc / (2 pi CL), stays under the inner crossover (design
* review S5: without it the light range oscillates on 2 pF). Switched off
* (heavy and light ranges) out sees the capacitor in series with nb's own
* capacitance (bottom plates and the switch's drain: 132 fF at tt on the
* extraction), so out sees 124 fF (model bench of the whole run,
* model_bare_cnb_ff, model_bare_off_c_ff).
* nb carries no DC: the capacitor blocks it, so the switch has no
* off-state leakage path from out.
.subckt ensmill_bare vss out sel_bare
* series resistor: res_high_po 5.73 x 3.5 um, 271 Ohm at tt (228 ff_cold to
* 315 ss_hot), with the switch 347 Ohm (275 to 422; ledger bench of the
* whole run, `signoff run signoff/ensmill.toml`). Above 1/(2 pi R C)
* (about 27 MHz at tt) the load turns resistive at out, which damps
* the inner Miller loop's crossover (35 to 55 MHz): with 4 units, on 2 pF
* alone at ff_cold the bare range's inner loop read 42.1 deg with 1 Ohm,
* 49.3 with 200 and 51.3 with 300 Ohm, while the 5 pF case falls past about
* 300 Ohm (45.8 deg at 500 Ohm, ff_cold) (scratch runs of the extracted
* core with this block as a schematic, five corners;
* notes/bare-range-levers.md).
XRB  out a vss sky130_fd_pr__res_high_po w=5.73 l=3.5
* the capacitor: 5 stacked units of 29 x 29 um, each a cap_mim_m3_1 (metal3
* bottom plate on nb, top metal4 = a) under a cap_mim_m3_2 (metal4 bottom =
* a, top metal5 = nb): 17.0 pF at tt (15.0 ff_cold to 19.1 ss_cold, model
* bench of the whole run). The switched node nb has the
* metal3 plate over substrate, so off it hides behind the capacitor in
* series and on it is grounded. The worst inner loop of the range (5 pF to
* ground, 1.2 V, ff_cold): 48.5 deg with 4 units and 200 Ohm, 50.5 with
* 5 units and 270 Ohm (the aim of 10 % over 45 deg), 51.6 with 6 units
* (same scratch runs); the design of record reads inner_bare 50.7 deg at
* ff_cold in the whole run. The 5th unit fits in the core's bounding box.
XCB  a nb sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=5
XCB2 nb a sky130_fd_pr__cap_mim_m3_2 w=29 l=29 m=5
* switch: nfet_01v8, 2 x 5/0.15, gate sel_bare (vdd when on): Ron 76 Ohm at
* tt and ss_cold, 48 at ff_cold, 106 at ss_hot with Vgs = vdd and nb at
* 0 V DC (ledger bench of the whole run), part of the series resistance;
* off, its drain junction sits on nb (2.4 to 70 pA with 1.2 V across).
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).
XSW  nb sel_bare vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ensmill_bare
