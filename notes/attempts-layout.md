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

At L3 the extracted core reads as the schematic did: loop_heavy at tt is
57.25 deg on the extraction (signoff sim signoff/ensmill.toml loop_heavy
--corner tt) and 58.60 deg on the schematic without wire loads (--schematic);
the first cut with its estimated Cw_* read 57.7. Extraction puts 0.91 pF
from v3 to vc beside CSMC's 20.2 pF (metal4 over metal3 across the MIM
array) and 0.18 pF from v3 to vss (core_loop tt, cells.spice).
