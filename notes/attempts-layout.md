# Recorded attempts on the drawn core (layout/ensmill_core.tcl)

Each attempt is one drawing of the core on today's sizes (cells/ as of the
first cut, Cz in 4 units, no Cw_*), judged by `signoff extract
signoff/ensmill_core.toml ensmill_core` (LVS), `signoff run
signoff/ensmill_core.toml` (DRC, LVS, pex, core_pm at tt, ss_cold, ff_cold,
the fault). core_loop figures: worst of inp 0.8, 1.0, 1.2 V and both
returns; heavy on 20 kOhm // 100 pF, light on 20 kOhm // 20 pF.

| # | change from the one before | DRC | LVS | core_loop pm_deg (heavy / light) |
|---|---|---|---|---|
| L1 | first drawing: rows, channel, drops | - | 7 MIM nets against 3, R1's bottom and the r4 strap open | - |
| L2 | vias on snapped centres, MIM columns joined | 3 m3.6 (KLayout), 9 met3.6 (Magic) | match | - |
| L3 | via3 pads 0.52 um | 0 | match | tt 57.25 (57.25 / 64.20); ss_cold 38.25 (42.76 / 38.25); ff_cold 50.09 (50.09 / 55.90) |
| L4 | resistor width and row from the table; MIM straps 1.5 um above the array | 0 | match | tt 57.25 (57.25 / 64.19); ss_cold 38.24 (42.76 / 38.24); ff_cold 50.08 (50.08 / 55.89) |
| L5 | scratch copy only, not this branch's cells: the loops branch's cells at d524db6 (stacked CSMC 5 + 5 units, v3 clamp, P2/PO 6/0.75, P3 100, C1 9.5 um, Rz 74 um, Cz to v3) drawn by L4's script with stacked MIMs, its table edited (below), Cw_* taken out | 0 | match | tt 76.73 (76.73 / 83.16); ss_cold 73.96 (73.96 / 75.84); ff_cold 74.19 (74.19 / 80.42) |

L5's table, against this branch's: XN3 4/0.5; XNCL NL 1/0.5 vb vb vm vss,
XNDR NR 1/1 nf 8 vm vm vss vss, XMCL NL 4/0.5 vdd vb v3 vss (bottom row,
after XN3); XPCL PR 4/1 vb pbias vdd vdd (top row, after XP2); XP2 and XPO
6/0.75; XP3 nf 10; XRZ l 74; XC 29 29 5 1 vc v3 XC2; XCZ top v3, bottom
z2; XC1 9.5 um; tracks vm and vb after z2. Commands, in the scratch copy:
signoff extract signoff/ensmill_core.toml ensmill_core; signoff run
signoff/ensmill_core.toml --only drc; signoff sim signoff/ensmill_core.toml
core_loop --corner tt, ss_cold, ff_cold.

At L3 the extracted core reads as the schematic did: loop_heavy at tt is
57.25 deg on the extraction (signoff sim signoff/ensmill.toml loop_heavy
--corner tt) and 58.60 deg on the schematic without wire loads (--schematic);
the first cut with its estimated Cw_* read 57.7. Extraction puts 0.91 pF
from v3 to vc beside CSMC's 20.2 pF (metal4 over metal3 across the MIM
array) and 0.18 pF from v3 to vss (core_loop tt, cells.spice).

## The redraw on the merged cells (branch layout2, from main at 5f9ae9d)

Each attempt is one drawing of cells/ as merged (degenerated mirror with
wells on s3, s4 and its resistors; stage 2/3 and the v3 clamp; XPO 5/0.75
m=10; stacked CSMC 5 + 5 units; segments 10 um, kept one 15 um), judged by
`signoff extract signoff/ensmill_core.toml ensmill_core` (LVS) and, while
drawing, by `signoff sim signoff/ensmill.toml inner_light --corner ss_cold
--out build/lay2/<run>` on the extraction (worst of 0.8, 1.0, 1.2 V and
both returns). The schematic gives 58.75 deg there (same command with
--schematic). Caps: the extracted netlist's total on the net, to every
other net.

| # | change from the one before | DRC | LVS | inner_light ss_cold (deg) | C(v2) / C(vx) fF |
|---|---|---|---|---|---|
| L6 | the table on the merged cells: mirror 4 units of 4/1 in their own wells, XRM4/XRM3 beside it, clamp XMCL XNCL XNDR after N3, XPCL after XP3, XRZ 74 um, CSMC 29 29 5 1 stacked; rails past the resistors among the MOS | 0 | first r4 open (strap at one y over segments of 10 and 15 um), then match with legs | 35.80 (loop_heavy 69.94, schematic 70.00); core_loop tt 73.69 (73.69 / 76.43) | 20.8 / 21.8 |
| L7 | MIMs C1, Cz, CSMC (Cz beside C1); top-plate drops from the strap's left end; Rz folded, 2 x 37 um | 0 | match | 37.92 | 18.4 / 21.8 |
| L8 | tracks: v3, v2, vx, v1 apart, quiet tracks between | - | match | 39.42 | 17.6 / 20.8 |
| L9a | N2L, N3 last of the MOS before Rz; XPO, XP2 before XP3 | - | match | 39.05 | 17.9 / 20.8 |
| L9b | XP3, XPCL before XPO, XP2 (P2 nearer N2L) | - | match | 40.77 | 14.1 / 20.8 |
| L9 | C1 before XPO, XP2 (P2 further right, over N2L) | - | match | 41.87 | 12.1 / 20.8 |
| L10 | v2's track the lowest but vss (short bottom drops) | - | match | 43.38 | 11.1 / 20.9 |
| L11 | tracks 0.3 um wide (were 0.5), drops 0.3 um (were 0.4) | 0 | match | 44.09 | 10.3 / 19.6 |
| L12 | vx's neighbour track pbias instead of s4 | - | match | 44.10 | 10.3 / 19.1 |
| L13 | Rz in the top row after P2 (v2's and z2's drops beside P2 and Cz), N2L N3 before the TG; a dry placement no longer records resistor terminals (it drew each of them twice) | 0 | match | 44.88 | 9.4 / 19.1 |

L13, `signoff run signoff/ensmill_core.toml`: SIGNOFF PASS (DRC 0 in both
decks, LVS match, fault caught by LVS); core_pm tt 73.86 (heavy 73.86 /
light 76.30), ss_cold 66.51 (70.30 / 66.51), ff_cold 71.33 (71.33 /
73.19); area 30490 um2, wiring 1330 fF.
| L14 | string snake reversed: vc and r4 at the segments' near ends, vxc from R5's far end | - | match | 44.93 | 9.4 / 19.1 |
| L15 | track pitch 0.75 um (was 1.0) | 0 | match | 45.65 | 8.7 / 17.9 |
| L16 | track pitch 0.6 um | 1 m3.2 (KLayout), 10 met3.2 (Magic) | match | 46.06 | 8.3 / 17.2 |
| L17 | from L15: N2L, N3 in the top row beside P2 (v2's track beside vdd); back to L15 | - | match | 45.67 | 8.7 / 18.1 |
| L18 | from L15: GAP 2 um (was 3); back to L15 | 9 m3.2, 68 met3.2 | match | 45.73 | 8.4 / 17.8 |

Final state (L15; comments edited since), `signoff run
signoff/ensmill_core.toml`: SIGNOFF PASS, DRC 0 in both decks, LVS match,
fault caught by LVS (6 pfet_01v8_lvt against 5); core_pm tt 73.81 (heavy
73.81 / light 76.29), ss_cold 66.53 (70.26 / 66.53), ff_cold 71.29 (71.29 /
73.20); area 28709 um2, wiring 1322 fF. On the extraction, against the
schematic (--schematic), same commands: inner_light ss_cold 45.65 / 58.75,
tt 47.20 / 59.28; loop_heavy ss_cold 70.26 / 70.00 (dc_gain 85.66 /
86.02 dB, UGF 3.52 / 3.66 MHz); inner_heavy ss_cold 63.60 / 71.75.
Also on the final state, extraction / schematic (`signoff sim
signoff/ensmill.toml BENCH --corner C [--schematic]`): inner_light sf_cold
46.71 / 59.41, ss_hot 47.96 / 59.58, ff_cold 46.80 / 59.16; loop_light
ss_cold 66.53 / 66.16; loop_mid ss_cold heavy 57.48 / 58.01, light 83.72 /
83.22; settle ss_hot 2.12 / 2.02 us.

## The redraw on the offset revision's cells (branch layout3, from main at f2038e0)

Each attempt is one drawing of cells/ as of the offset revision (pair
10/4, mirror 24/1 over res_high_po 1.41 x 68 and x 67.8 um, string
segments 8.5 um, kept one 9 um), judged as L6 to L18: `signoff extract
signoff/ensmill_core.toml ensmill_core` (LVS) and `signoff sim
signoff/ensmill.toml inner_light --corner ss_cold --out build/lay3/<run>`
on the extraction (worst of 0.8, 1.0, 1.2 V and both returns); the
schematic gives 54.12 deg there (same command with --schematic). Caps as
before, the extracted netlist's total on the net (s3, s4: xin_s3, xin_s4).

| # | change from the one before | DRC | LVS | inner_light ss_cold (deg) | C(v2) / C(vx) fF |
|---|---|---|---|---|---|
| L19 | L15's script on the new table: pair units 5/4, mirror units 6/1 nf 2, XRM4/XRM3 each folded in four of 17 (16.95) um beside the mirror, vdd ends strapped in the middle; string 8.5 / 9 um | - | match | 38.87 | 12.5 / 26.6 (s3 at the far end of the folds, P2 35 um right of N2L) |
| L20 | mirror resistors in two of 34 (33.9) um, the four 1 um apart (CGAP) | 0 (KLayout and Magic) | match | 40.04 | 10.1 / 26.6 |
| L21 | mirror units 12/1 nf 1 (one drain stripe, no metal2 strap over the source) | 2 m2.2, 1 m3.2 (KLayout), 4 met2.2, 3 met3.2 (Magic): two vdd drops of opposite rows 0.435 um apart | match | 41.70 | 8.8 / 24.8 |
| L22 | a drop clears drops of the other row of its own net too (DSEP) | 0 | match | 41.62 | 8.9 / 24.8 |
| L23 | TG (XTN, XTP) before N2L, N3 (N2L under P2); back to L22 | - | match | 40.06 | 10.4 / 24.8 |
| L24 | tail XMT after the pair (pair under the mirror); back to L22 | - | match | 40.46 | 10.2 / 24.0 |
| L25 | v2's drops joined on metal2 at each row's edge, one drop a row to its track | - | match | 42.35 | 8.0 / 24.8 |
| L26 | the same for vx | 0 | match | 42.52 | 8.0 / 24.1 |
| L27 | the same for v1; back to L26 | - | open (the v1 strap crossed another net) | - | - |
| L28 | N2L, N3 in the top row between XPO and XP2 (every device on v2 in one row), v2's track the highest but vdd | 0 | match | 42.68 | 7.4 / 24.1 |

Final state (L28), `signoff run signoff/ensmill_core.toml`: SIGNOFF PASS,
DRC 0 in both decks, LVS match (30 devices, 11 ports), fault caught by LVS
(6 pfet_01v8_lvt against 5); core_pm ss_cold 63.55 (heavy 71.21 / light
63.55), tt 74.95 (74.95 / 75.24), ff_cold 72.75 (72.84 / 72.75) (`signoff
sim signoff/ensmill_core.toml core_loop --corner C`); area 28197 um2,
wiring 1378 fF. Extracted caps (total on the net): v1 52.7, v2 7.4, v3
993.7 (725 to vc and 120 to z2 are the MIM arrays' own), vx 24.1, s3 26.4,
s4 26.6 fF. `signoff sim signoff/ensmill.toml inner_light inner_heavy
loop_light loop_mid loop_least model --corner C` on the extraction /
with --schematic:

| row (figure) | ss_cold | tt |
|---|---|---|
| inner_light pm_deg | 42.68 / 54.12 | 44.64 / 54.78 |
| inner_heavy pm_deg | 59.31 / 67.07 | 59.32 / 66.71 |
| pm_light (loop_light pm_deg) | 63.55 / 63.33 | 75.24 / 75.05 |
| mid_pm_heavy / mid_pm_light | 58.42 / 58.79, 82.43 / 82.09 | 63.43 / 63.97, 85.71 / 85.83 |
| mid_ugf_heavy / mid_ugf_light MHz | 5.78 / 6.00, 2.75 / 2.83 | 7.08 / 7.29, 2.80 / 2.88 |
| least_light (loop_least pm_deg) | 37.08 / 41.19 | 56.98 / 58.40 |
| model_ugf (ugf_err_pct) | 5.73 / 0.24 | 5.27 / 0.29 |

inner_light misses 45 at ss_cold and at tt on the extraction
(notes/layout-offset-inner-light.md); least_light misses at ss_cold on the
schematic already (41.19).
