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
