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
| L6 | L5 with the C1 trim 12 x 12 -> 8 x 8 um | tt | 68.8 | 4.86 | 84.9 | 76.2 | 71.5 | 59.0 | 88.6 | 51.0 (9.25) | 86.2 (3.16) | 0.77 |
| L6 | | ss_cold | 64.8 | 4.13 | 82.9 | 66.5 | 71.2 | 57.8 | 87.4 | 46.6 (8.03) | 82.0 (3.15) | 3.43 |
| L7 | L6 with the C1 trim 4 x 4 um | tt | 74.6 | 4.88 | 84.9 | 80.5 | 68.9 | 52.1 | 89.4 | 58.1 (9.57) | 88.0 (3.15) | 0.79 |
| L7 | | ss_cold | 71.8 | 4.13 | 82.9 | 73.4 | 67.9 | 50.8 | 88.9 | 54.6 (8.21) | 85.1 (3.14) | 3.39 |
| L7 | | ff_cold | 71.2 | 5.80 | 87.8 | 77.0 | 69.0 | 54.0 | 88.1 | 53.5 (11.33) | 86.2 (3.74) | 2.38 |
| L7 | | sf_cold | 74.2 | 3.82 | 71.0 | 79.8 | 68.7 | 52.0 | 88.6 | 57.7 (7.63) | 87.4 (2.64) | 3.85 |
| L7 | | ss_hot | 76.2 | 4.12 | 72.3 | 82.4 | 69.0 | 52.6 | 90.8 | 60.3 (8.07) | 89.3 (2.74) | 1.65 |
| L8 | L7 with stage 2's PMOS and the output PMOS fingers 4/1 -> 6/0.75 (lower Vsg: v1 up for the pair's Vds at sf_cold, 1.2 V; the output PMOS out of triode at 1.2 V, 1.62 V) | tt | 78.4 | 4.93 | 81.4 | 83.7 | 64.8 | 43.5 | 90.4 | 63.6 (9.86) | 89.5 (3.17) | 1.48 |
| L8 | | ss_cold | 76.9 | 4.11 | 82.7 | 78.7 | 61.0 | 37.4 | 90.3 | 61.6 (8.28) | 87.5 (3.10) | 2.20 |
| L8 | (loop_heavy only) | sf_cold | 79.1 | 4.16 | 80.0 | - | - | - | - | - | - | - |
| L8 | (loop_heavy only) | ss_hot | 79.9 | 4.25 | 77.0 | - | - | - | - | - | - | - |
| L9 | L8 with N3 2/0.5 -> 4/0.5 (v2 lower at 88 uA: stage 2's PMOS keeps its Vsd, ss_hot) and the C1 trim back to 8 x 8 um | tt | 78.0 | 4.47 | 84.9 | 83.8 | 67.1 | 48.8 | 89.1 | 63.6 (8.87) | 89.0 (2.84) | 0.88 |
| L9 | | ss_cold | 75.5 | 3.63 | 85.8 | 77.7 | 65.3 | 46.6 | 89.4 | 59.9 (7.28) | 86.8 (2.71) | 3.93 |
| L9 | | sf_cold | 78.1 | 3.69 | 83.8 | 83.3 | 64.3 | 45.2 | 88.8 | 63.9 (7.45) | 88.7 (2.33) | 4.00 |
| L9 | | ss_hot | 79.6 | 3.77 | 81.9 | 85.6 | 67.3 | 48.1 | 90.6 | 66.0 (7.49) | 90.4 (2.44) | 2.05 |
| L9 | | ff_cold | 76.0 | 5.26 | 87.3 | 81.2 | 66.6 | 49.7 | 87.7 | 60.3 (10.46) | 87.6 (3.34) | 2.73 |
| L10 | L9 with the v3 clamp (XMCL follower from vdd, gate from a replica: one pbias unit through XNCL into XNDR, a copy of ND) | tt | 78.0 | 4.52 | 84.9 | 83.8 | 67.1 | 48.8 | 89.1 | 63.6 (8.95) | 89.0 (2.87) | 2.08 |
| L10 |  | ss_cold | 75.5 | 3.82 | 84.2 | 77.7 | 65.2 | 46.3 | 89.4 | 59.9 (7.62) | 86.8 (2.85) | 2.44 |
| L10 |  | sf_cold | 78.1 | 3.99 | 79.4 | 83.3 | 64.3 | 45.9 | 88.8 | 63.9 (7.99) | 88.7 (2.52) | 1.23 |
| L10 |  | ss_hot | 79.6 | 3.78 | 81.9 | 85.6 | 67.3 | 48.1 | 90.6 | 66.0 (7.51) | 90.4 (2.45) | 3.07 |
| L10 |  | ff_cold | 76.0 | 5.38 | 87.3 | 81.2 | 66.6 | 49.5 | 87.7 | 60.3 (10.66) | 87.6 (3.42) | 0.86 |
| L11 | L10 with CSMC 6 -> 5 stacked units (16.8 pF; tau_h nearer RL' CL at 1.2 V out, 1.62 V), Cw_v3 0.06 pF (loop_heavy and settle) | tt | 77.8 | 4.51 | 84.9 | - | - | - | - | - | - | 1.60 |
| L11 |  | ss_cold | 75.3 | 3.81 | 84.2 | - | - | - | - | - | - | 1.82 |
| L11 |  | sf_cold | 77.9 | 3.99 | 79.4 | - | - | - | - | - | - | 0.98 |
| L11 |  | ss_hot | 79.4 | 3.78 | 81.9 | - | - | - | - | - | - | 2.40 |
| L11 |  | ff_cold | 75.8 | 5.38 | 87.3 | - | - | - | - | - | - | 0.69 |
| L12 | L11 with XNDR 2 -> 8 fingers (clamp level lower: XMCL conducted 4.6 uA at 1.2 V into ground, sf_cold) (loop_heavy and settle) | tt | 77.8 | 4.47 | 84.9 | - | - | - | - | - | - | 1.41 |
| L12 |  | ss_cold | 75.3 | 3.68 | 85.8 | - | - | - | - | - | - | 1.68 |
| L12 |  | sf_cold | 77.9 | 3.74 | 83.7 | - | - | - | - | - | - | 0.88 |
| L12 |  | ss_hot | 79.4 | 3.77 | 81.9 | - | - | - | - | - | - | 2.26 |
| L12 |  | ff_cold | 75.8 | 5.27 | 87.3 | - | - | - | - | - | - | 1.04 |
| L12b | L12 on every bench; supply 282.1 uA at tt | tt | 77.8 | 4.47 | 84.9 | 83.3 | 67.3 | 49.2 | 86.8 | 63.5 (8.87) | 87.9 (2.85) | 1.41 |
| L12b |  | ss_cold | 75.3 | 3.68 | 85.8 | 77.5 | 65.5 | 46.9 | 88.3 | 59.8 (7.37) | 86.2 (2.75) | 1.68 |
| L12b |  | sf_cold | 77.9 | 3.74 | 83.7 | 82.9 | 64.5 | 46.5 | 86.5 | 63.8 (7.54) | 87.6 (2.37) | 0.88 |
| L12b |  | ss_hot | 79.4 | 3.77 | 81.9 | 85.2 | 67.5 | 48.5 | 88.5 | 65.9 (7.49) | 89.3 (2.45) | 2.26 |
| L12b |  | ff_cold | 75.8 | 5.27 | 87.3 | 80.8 | 66.8 | 50.1 | 85.4 | 60.2 (10.47) | 86.5 (3.36) | 1.04 |
| L13 | L12 with the C1 trim 8 -> 11 um | tt | 73.4 | 4.47 | 84.9 | 80.2 | 70.2 | 56.3 | 86.3 | 57.2 (8.70) | 86.7 (2.86) | 1.27 |
| L13 |  | ss_cold | 69.7 | 3.69 | 85.8 | 72.2 | 69.4 | 54.6 | 87.2 | 52.4 (7.29) | 84.0 (2.76) | 1.63 |
| L13 |  | sf_cold | 73.1 | 3.76 | 83.7 | 79.5 | 68.4 | 54.3 | 86.1 | 56.8 (7.48) | 86.3 (2.38) | 0.88 |
| L13 |  | ss_hot | 75.0 | 3.77 | 81.9 | 82.1 | 70.6 | 56.2 | 88.0 | 59.3 (7.35) | 88.1 (2.45) | 2.21 |
| L13 |  | ff_cold | 71.1 | 5.28 | 87.3 | 77.4 | 69.5 | 56.3 | 84.9 | 54.0 (10.29) | 85.1 (3.37) | 1.29 |
| L14 | L12 with the C1 trim 9.5 x 9.5 um (final) | tt | 75.8 | 4.47 | 84.9 | 81.8 | 68.9 | 53.0 | 86.6 | 60.4 (8.80) | 87.3 (2.85) | 1.35 |
| L14 |  | ss_cold | 72.6 | 3.69 | 85.8 | 75.0 | 67.6 | 51.0 | 87.8 | 56.1 (7.34) | 85.2 (2.75) | 1.66 |
| L14 |  | sf_cold | 75.6 | 3.75 | 83.7 | 81.4 | 66.6 | 50.6 | 86.3 | 60.4 (7.52) | 87.0 (2.37) | 0.88 |
| L14 |  | ss_hot | 77.3 | 3.77 | 81.9 | 83.7 | 69.2 | 52.7 | 88.3 | 62.7 (7.43) | 88.8 (2.45) | 2.24 |
| L14 |  | ff_cold | 73.6 | 5.28 | 87.3 | 79.2 | 68.2 | 53.3 | 85.2 | 57.1 (10.40) | 85.8 (3.37) | 1.18 |
| L15 | L14 with P2 and the output PMOS fingers 6/0.75 -> 5/0.75 (systematic offset 1.07 -> 0.72 mV at tt, closed-loop op) | tt | 75.3 | 4.47 | 84.8 | 81.4 | 69.4 | 54.1 | 86.5 | 59.7 (8.77) | 87.1 (2.85) | 1.23 |
| L15 |  | ss_cold | 71.8 | 3.69 | 85.6 | 74.1 | 68.5 | 52.4 | 87.5 | 55.1 (7.33) | 84.8 (2.76) | 1.41 |
| L15 |  | sf_cold | 75.0 | 3.74 | 82.3 | 80.8 | 67.8 | 52.5 | 86.2 | 59.4 (7.49) | 86.8 (2.38) | 1.73 |
| L15 |  | ss_hot | 76.8 | 3.74 | 81.0 | 83.3 | 69.8 | 54.0 | 88.1 | 62.0 (7.35) | 88.6 (2.43) | 2.03 |
| L15 |  | ff_cold | 72.9 | 5.29 | 87.3 | 78.6 | 68.8 | 54.5 | 85.0 | 56.3 (10.38) | 85.6 (3.38) | 1.24 |
| L16 | L15 with XNCL 1/0.5 -> 8/0.5 and XMCL 4/0.5 -> 8/0.5 (XPCL was in triode at ss_cold, margin -0.007 V) | tt | 75.3 | 4.46 | 84.8 | 81.4 | 69.4 | 54.0 | 86.5 | 59.7 (8.76) | 87.1 (2.85) | 1.32 |
| L16 |  | ss_cold | 71.8 | 3.64 | 85.6 | 74.1 | 68.5 | 52.4 | 87.5 | 55.1 (7.25) | 84.8 (2.72) | 1.58 |
| L16 |  | sf_cold | 75.0 | 3.70 | 82.3 | 80.8 | 67.8 | 52.4 | 86.2 | 59.4 (7.41) | 86.8 (2.35) | 0.83 |
| L16 |  | ss_hot | 76.8 | 3.74 | 81.0 | 83.3 | 69.7 | 53.9 | 88.1 | 62.0 (7.35) | 88.6 (2.43) | 2.05 |
| L16 |  | ff_cold | 72.9 | 5.28 | 87.3 | 78.6 | 68.8 | 54.4 | 85.0 | 56.3 (10.37) | 85.6 (3.37) | 0.65 |
| L17 | L16 with the shorted segments 11 -> 10 um and the kept one 11 -> 15 um (r 2.4 -> 2.1) | tt | 75.3 | 4.46 | 84.8 | 77.4 | 69.3 | 54.5 | 87.9 | 59.7 (8.76) | 86.2 (3.38) | 1.32 |
| L17 |  | ss_cold | 71.8 | 3.64 | 85.6 | 69.0 | 68.4 | 52.7 | 87.2 | 55.1 (7.25) | 82.9 (3.15) | 1.58 |
| L17 |  | sf_cold | 75.0 | 3.70 | 82.3 | 76.8 | 67.7 | 52.8 | 87.6 | 59.5 (7.41) | 85.8 (2.79) | 0.83 |
| L17 |  | ss_hot | 76.8 | 3.74 | 81.0 | 79.3 | 69.7 | 54.6 | 89.2 | 62.0 (7.35) | 87.6 (2.88) | 2.05 |
| L17 |  | ff_cold | 72.9 | 5.28 | 87.3 | 74.3 | 68.8 | 54.6 | 86.7 | 56.3 (10.37) | 84.6 (3.99) | 0.65 |
| L17b | L17 with loop_mid's load 50 -> 60 pF (loop_mid only) | tt | - | - | - | - | - | - | - | 64.4 (7.37) | 87.0 (2.80) | - |
| L17b |  | ss_cold | - | - | - | - | - | - | - | 60.1 (6.07) | 84.4 (2.61) | - |
| L17b |  | sf_cold | - | - | - | - | - | - | - | 64.1 (6.19) | 86.6 (2.31) | - |
| L17b |  | ss_hot | - | - | - | - | - | - | - | 66.5 (6.17) | 88.3 (2.39) | - |
| L17b |  | ff_cold | - | - | - | - | - | - | - | 61.2 (8.72) | 85.6 (3.30) | - |
| L18 | L17b with the C1 trim 9.5 -> 10.5 um (final; mid columns on 60 pF) | tt | 73.6 | 4.46 | 84.8 | 75.9 | 70.3 | 56.5 | 87.6 | 62.2 (7.33) | 86.5 (2.80) | 1.28 |
| L18 |  | ss_cold | 69.8 | 3.65 | 85.6 | 66.7 | 69.5 | 54.9 | 86.7 | 57.5 (6.05) | 83.5 (2.62) | 1.57 |
| L18 |  | sf_cold | 73.2 | 3.71 | 82.3 | 75.2 | 68.9 | 55.0 | 87.3 | 61.8 (6.18) | 86.1 (2.31) | 0.84 |
| L18 |  | ss_hot | 75.2 | 3.74 | 81.0 | 77.8 | 70.7 | 56.7 | 88.9 | 64.3 (6.14) | 87.8 (2.39) | 2.03 |
| L18 |  | ff_cold | 71.2 | 5.28 | 87.3 | 72.7 | 69.6 | 56.4 | 86.4 | 59.0 (8.68) | 85.0 (3.30) | 0.63 |

Final state (L18), other rows: supply 282.3 uA at tt (`signoff sim
signoff/ensmill.toml supply --corner tt`); gnd_nmos 49.7 / 18.4 / 20.9 /
49.8 / 42.1 uA at tt / ss_cold / sf_cold / ss_hot / ff_cold (bench ledger);
buffer 1.81 mV at tt (bench buffer); offset at tt 13.6 mV (|mean| + 3
sigma, sigma 4.32 mV, bench offset on L15's DC point, which L16 to L18 do not
move; the mirror's share, not these blocks; first cut 14.4 mV); systematic
offset (closed-loop op, inp 1.0 V, build/loops/sysoff.py) 0.72 mV at tt.

R1, N3 under mismatch (L15 DC point, build/loops/ana.py with MC_MM_SWITCH=1,
seeds 1 to 40 of the ss_cold header, heavy, inp 0.8 V, 0.9 V return): N3
28.7 uA nominal, 9.2 uA least (seed 4), none cut off; heavy loop PM 61.8
deg least (seed 3; L14's C1 and segments).

Sensitivity for the mirror rework (L18, one case a row by
build/loops/ana.py and ana_in.py: heavy and light outer at 0.8 V, 0.9 V
return; mid heavy on 60 pF at 0.8 V; inner_light at 1.0 V, 0.9 V return,
its worst case in the bench; inner_heavy at 1.2 V into ground):

| change | corner | pm_heavy | pm_light | mid_pm_heavy | inner_heavy | inner_light |
|---|---|---|---|---|---|---|
| nominal (gm_m 56.6 uS tt, 57.2 ss_cold) | tt | 73.6 | 75.9 | 62.2 | 71.8 | 57.4 |
| +50 fF on vx | tt | 74.1 | 76.6 | 62.4 | 66.2 | 50.5 |
| 1/gm_m -18 % (mirror W 4 -> 6.25, gm_m 68.7 uS) | tt | 75.0 | 78.6 | 64.0 | 70.7 | 54.1 |
| 1/gm_m +19 % (mirror W 4 -> 2.56, gm_m 47.5 uS) | tt | 72.1 | 72.7 | 60.4 | 72.5 | 59.6 |
| nominal | ss_cold | 69.8 | 66.7 | 57.5 | 71.8 | 55.4 |
| +50 fF on vx | ss_cold | 70.2 | 67.3 | 57.5 | 66.0 | 47.9 |
| 1/gm_m -18 % | ss_cold | 71.2 | 69.4 | 59.2 | 71.4 | 53.6 |
| 1/gm_m +19 % | ss_cold | 68.2 | 66.5 | 55.6 | 71.6 | 57.3 |

Light range below its load (L18, build/loops/ana.py, 0.8 V, 0.9 V return):
10 pF 59.9 / 45.6 / 55.0 deg at tt / ss_cold / ff_cold (2.6 dB of closed-loop
peaking at ss_cold), 5 pF 34.7 / 18.2 / 28.8 deg (5.5 / 11.3 / 7.3 dB).

## On the drawn core (extraction), after the offset revision

The offset revision and the drawing took inner_light at ss_cold to 42.7 deg
on the extraction (54.1 on the schematic). The loop model on that
extraction (model bench at ss_cold and sf_cold; what-if scripts scaling
C1, gm1, Rz and the kept segment in the model alone) showed C1 alone and Rz
alone trading the light inner loop against the heavy range at 60 pF
(mid_pm_heavy under 55 deg before inner_light reached 46), a lower r
(kept segment longer, shorted shorter) costing the inner loop, and a lower
gm1 with a larger C1 helping both at a cost in light UGF and settling.
Candidates drawn and run on the extraction (`signoff sim
signoff/ensmill.toml inner_light inner_heavy loop_light loop_heavy loop_mid
loop_least settle --corner ss_cold,sf_cold,tt,ff_cold,ss_hot`, least load
at 15 pF; offset bench at its corners), worst corner each:

| # | change | inner_light | mid_pm_heavy | mid_ugf_light | least_light (15 pF) | settle | offset |
|---|---|---|---|---|---|---|---|
| L19 (A) | tail 5/1, C1 trim 11.5 um | 46.3 | 58.6 | 2.19 | 55.4 | 2.82 | 4.84 |
| L20 (B) | tail 5/1, C1 trim 12.5 um | 48.6 | 55.9 | 2.19 | 52.6 | 2.82 | - |
| L21 (C) | pair 10/5.5, C1 11.5 um | 45.5 | 58.3 | 2.05 | 54.0 | 2.25 | 5.98 |
| L22 (D) | pair 10/6, C1 11 um | 43.9 | 60.1 | 1.96 | 55.9 | 2.31 | 5.39 |
| L23 (E) | tail 5.5/1, C1 11.5 um | 45.7 | 57.1 | 2.29 | 53.3 | 2.40 | 6.08 |

L19 kept. The offset column moves by more than the devices do: each drawing
renumbers the extracted devices, so the 40 seeds fall on them differently,
and a 40-sample sigma spreads about 11 % (F10).
