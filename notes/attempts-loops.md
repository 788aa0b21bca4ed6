# Sizing attempts on the loops (stage 2, stage 3, output, comp)

One line an attempt: what changed from the line before, and the rows run
(`build/loops/suite.sh`, i.e. `signoff sim signoff/ensmill.toml BENCH
--corner C` for loop_heavy, loop_light, inner_heavy, inner_light,
loop_safe, loop_mid and settle; schematic, worst of inp 0.8/1.0/1.2 V and
both returns). Columns: pm_heavy / ugf_heavy / dc_gain / pm_light /
inner_heavy / inner_light / loop_safe / mid_pm_heavy (mid_ugf_heavy) /
mid_pm_light (mid_ugf_light) / settle_heavy; deg, MHz, dB, us.

| # | change | corner | pmH | ugfH | dc | pmL | inH | inL | safe | midH | midL | settle |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| L0 | first cut (A3 of notes/attempts.md) | tt | 57.7 | 4.40 | 81.2 | 64.6 | 58.2 | 41.0 | 91.2 | 37.3 (8.97) | 86.0 (2.75) | 1.82 |
| L0 | | ss_cold | 39.8 | 3.37 | 79.5 | 37.6 | 50.9 | 32.4 | 82.6 | 24.4 (7.01) | 63.9 (2.53) | 4.99 |
| L1 | R10's best: CSMC as 6 stacked cap_mim_m3_1 + cap_mim_m3_2 of 29 x 29 (Cw_v3 0.07 pF), shorted segments 7 um, kept 6 um, C1 12 x 12 um; Cz as 4 x 18 x 18 um | tt | 69.2 | 2.98 | 81.2 | 68.5 | 63.7 | 51.3 | 82.8 | 48.3 (6.27) | 88.0 (2.07) | 3.63 |
| L1 | | ss_cold | 49.0 | 2.27 | 79.5 | 40.8 | 58.1 | 44.9 | 84.6 | 32.1 (4.83) | 66.0 (1.98) | 5.39 |
| L2 | L1 with P3 70 -> 100 um (N3 7 -> 28 uA at ss_cold, 0.8 V out, 0.9 V return) | tt | 81.7 | 2.87 | 84.9 | 81.2 | 61.6 | 48.4 | 80.9 | 63.8 (6.07) | 91.3 (1.99) | 3.38 |
| L2 | | ss_cold | 75.0 | 2.24 | 82.9 | 68.3 | 55.7 | 41.7 | 87.8 | 56.1 (4.75) | 85.6 (1.93) | 5.26 |
| L3 | L2 with CSMC 8 stacked units (26.9 pF, Cw_v3 0.09 pF) to match tau_h to RL' CL | tt | 82.3 | 2.87 | 84.9 | 82.1 | 60.5 | 47.0 | 86.3 | 64.0 (6.08) | 93.6 (1.97) | 3.91 |
| L3 | | ss_cold | 75.4 | 2.24 | 82.9 | 68.7 | 54.4 | 40.2 | 92.4 | 56.1 (4.75) | 86.6 (1.93) | 6.14 |
| L4 | L2 with the segments back at 11 um each (CSMC 6 stacked units) | tt | 66.0 | 4.30 | 84.9 | 73.1 | 62.3 | 48.6 | 89.2 | 44.9 (8.64) | 88.8 (2.65) | 1.61 |
| L4 | | ss_cold | 57.8 | 3.35 | 82.9 | 58.2 | 58.1 | 42.4 | 90.2 | 38.1 (6.94) | 80.4 (2.49) | 4.48 |
| L5 | L4 with the stage-2 shunt Rz-Cz returned to v3 instead of vss, Rz 37 -> 74 um | tt | 60.8 | 4.79 | 84.9 | 69.6 | 73.3 | 64.3 | 87.3 | 43.0 (8.65) | 83.3 (3.17) | 0.73 |
| L5 | | ss_cold | 55.7 | 4.10 | 82.9 | 57.6 | 73.2 | 63.1 | 84.9 | 38.3 (7.62) | 77.0 (3.16) | 3.51 |
