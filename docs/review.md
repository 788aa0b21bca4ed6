# ensmill: the project's review table

One line per finding of the design review of the plan (F1 to F11): the
bench, figure or check that answers it here, and its result at tt. Benches
ran through `signoff sim signoff/ensmill.toml BENCH --corner tt` on the
schematic netlists (ensmill_core, ensmill_bias, ensmill_range); the ledger's
figures come from the ledger bench (docs/ledger.md). Corner figures are in
the README's results table, from `signoff run signoff/ensmill.toml`.

| finding | answered by | result at tt |
|---|---|---|
| F1 inner Miller loop in the light range | project rows inner_heavy, inner_light (inner_heavy.pm_deg, inner_light.pm_deg: loop broken at vx in the compensation branch, outer loop closed, both load returns, inp 0.8 / 1.0 / 1.2 V, every corner); poles as 1/(R C) in docs/ledger.md | inner_heavy 58.2 deg, met; inner_light 41.0 deg, missed (1.2 V out, ground return; pending) |
| F2 output idle current on stage 2's PMOS; loop at three outputs | output PMOS = 10 copies of stage 2's PMOS (cells/ensmill_output.spice); ledger iq_*, ino_*, gm4_* at 0.8 / 1.0 / 1.2 V; loop_heavy and loop_light print the worst of the three inputs | Iq 115 / 114 / 112 uA, gm4 411 / 401 / 385 uS; worst loop_heavy pm 57.7 deg (0.8 V in), met |
| F3 input pair headroom | pfet_01v8_lvt mirror; ledger pair_vds_12_v (pair Vds at inp = 1.2 V) and tail_vds_08_v, run at sf_cold and ss_cold too; loop_heavy.dc_gain_db at 1.2 V | pair Vds 0.53 V at tt (0.145 V sf_cold, 0.237 V ss_cold); tail 0.165 V at 0.8 V; dc_gain 81.2 dB met at tt, 69.3 dB at sf_cold (pending) |
| F4 the mirror's four outputs | one mirror line in docs/ledger.md (1/gm_m, vx pole, offset share, Vsg); offset bench | 1/gm_m 17.1 kOhm, vx pole 234 / 445 MHz, share 3.7 mV (by hand), Vsg 0.73 V, gm_m/gm1 0.68; offset sigma 4.35 mV, row missed (pending) |
| F5 C1 as the sum of the gates on v1 | ledger c1_ff (cgg and cdd on v1, the trim MIM, Cw_v1); attempt A4 in notes/attempts.md | C1 410 fF (output PMOS 216 fF, trim 162 fF) |
| F6 corners that hold the worst cases | the lock's five corners (tt, ss_cold, sf_cold, ss_hot, ff_cold) in signoff/ensmill.limits.toml; every binding row of signoff/ensmill.toml runs at all five unless it says otherwise | all five run in `signoff run`; worst corners in the README |
| F7 range pin default and a wrong range | weak pull-down on heavy in the range netlist (rtl/range_spice.py), heavy tri0 in rtl/ensmill_range.sv; project row loop_safe (light on 100 pF); buffer bench's light copies leave heavy open (heavy_open_v); tests/test_range_levels.py runs tests/cases/range_levels.sp (heavy high, low, open; pull-down current) | loop_safe 91.2 deg, met; heavy_open_v 0 V, light copies follow within 1.70 mV; range_levels passes in pytest. The range logic's reset test is not built yet (pending, logic_reset) |
| F8 start-up's time origin | startup bench (from vdd crossing 1.62 V to within 2 %, floored at 0, worst of 10 us and 1 ms ramps; prints startup_ua); buffer bench starts all copies from both ramps with uic | start_us 0, startup branch 0.05 uA running, met; buffer 1.70 mV, met |
| F9 the range logic's supply pins | build/range/ensmill_range.spice carries VPWR/VPB on vdd and VGND/VNB on vss (rtl/range_spice.py); buffer bench prints sel_light and sel_light_b in each range | sel_light 0 / 1.8 V (heavy), 1.8 / 0 V (light) |
| F10 the offset statistic's room | offset bench: offset_mv (40 samples, mean -/+ 3 sigma) and offset_1v2_mv; ledger v1_minus_vx_mv (stage 2's current density against the mirror's) | mean -0.77 mV, sigma 4.35 mV: -13.8 / +12.3 mV, missed (pending); at 1.2 V in sigma 4.33 mV; v1 - vx = -44 mV |
| F11 a dead bias passing idd | supply bench prints ibias_ua beside idd_ua; buffer bench starts from supply ramps | idd 243 uA with ibias 16.8 uA, met |
