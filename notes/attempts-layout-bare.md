# Recorded attempts: the bare range's load drawn in the core (branch layout3)

The load of cells/ensmill_bare.spice (XRB 5.73 x 2.2 um, XCB/XCB2 4
stacked units of 29 um, switch 5/0.15 m=2; nets a, nb, port sel_bare),
drawn by layout/ensmill_core.tcl at the bottom row's end, under Cz and
CSMC. Judged by `signoff extract signoff/ensmill_core.toml ensmill_core`
(LVS), `signoff run signoff/ensmill_core.toml --only drc` and `signoff sim
signoff/ensmill.toml inner_light loop_light --corner ss_cold` on the
extraction. Before: the script at 388f67c in a scratch copy (the core
without the load): inner_light 46.138 deg, loop_light pm 62.504 deg.

| # | change from the one before | DRC | LVS | inner_light / loop_light ss_cold (deg) |
|---|---|---|---|---|
| B1 | XRB, XCB (the MIM wiring mirrored for the bottom row), XSW 5/0.15 nf 2 after XR5; a and nb local (no track); sel_bare's track beside sel_light | - | - (make layout stopped by the nb guard, notes/layout-bare-plate-guard.md) | - |
| B2 | the guard on the plate's own span | - | sel_bare shorted to vss (notes/layout-bare-switch-gate-contacts.md) | - |
| B3 | the switch as two single-finger devices XSWa, XSWb | 0 (KLayout and Magic) | match, port order as the schematic | 46.146 / 62.654 |

B3, `signoff run signoff/ensmill_core.toml`: SIGNOFF PASS; DRC 0, LVS 34
devices and 12 ports match, the fault layout_dummy_gate caught by LVS (6
pfet_01v8_lvt against 5); core_pm tt 72.97, ss_cold 62.65, ff_cold 70.47
deg (this branch's core_loop: heavy and light only); area 36322 um2 (box
375.11 x 96.83 um, was 375.11 x 76.57 = 28720 um2), wiring 2113 fF (was
1411: the load's own a-nb 578 fF, nb-vss 94 fF). The load's box: x 143.1
to 307.4, y -35.8 to -1.6 um, 5620 um2. At the top row's end instead the
box would be 167 um wider, about 41900 um2 (arithmetic on the drawn
boxes, not drawn).

Extracted caps, total on the net, before / after (fF): v1 61.78 / 61.88,
v2 8.77 / 8.77, v3 993.30 / 993.57 (out-v3 1.11 / 1.86: out's drop
crosses v3's track), vx 27.67 / 27.74, vc 762.52 / 764.23, out 15.64 /
24.70. The extracted nb carries 94 fF to vss (the bottom plates over the
substrate and the vss rail under them), where cells/ensmill_bare.spice
estimates about 60 fF with the switch's drains.

inner_bare is a row of main (ad61afa), not of this branch: in a scratch
copy of main with this script, `signoff sim signoff/ensmill.toml
inner_bare --corner C` reads ss_cold 52.53, ff_cold 48.72 deg on the
extraction (ss_cold 64.30 with --schematic; inner_light there 46.146,
loop_light 62.654, as here). The same extraction with the wiring caps on
a, nb and sel_bare taken out (scratch config's `extracted`, diagnostics
only): ss_cold 52.24, ff_cold 48.27 deg. The load's own wiring, mostly
a-nb beside the 13.5 pF, gives the bare inner loop 0.3 to 0.45 deg, and
costs nothing on the inner loop's nodes.

Resized after this drawing (commit "Bare load resized for the inner
loop's aim"): XCB/XCB2 5 units and XRB 5.73 x 3.5 um, one more column of
the same array and a longer resistor in the same row; the core's bounding
box is unchanged (make layout: box -700 -7156 74322 12210, 36,322 um2 in
signoff's area figure); LVS 34 devices and 12 ports match; inner_bare
50.69 deg at ff_cold in the whole run (`signoff run
signoff/ensmill.toml`).
