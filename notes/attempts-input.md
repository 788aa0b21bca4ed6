# Attempts on the input stage and current buffer (offset row)

Each line: one sizing of cells/ensmill_input.spice, the rest of the circuit
as on main (4201eca). Runs: `signoff sim signoff/ensmill.toml offset
--corner C` (40 fixed-seed samples; row = |mean| + 3 sigma), the same with
`--samples 0` for the systematic offset (1.0 V in), and inner_heavy,
inner_light, loop_heavy, loop_light at tt and ss_cold. Loop figures: worst
case of each bench (deg; dc_gain from loop_heavy, dB). Headroom from an op
of the whole circuit at inp = 1.2 V (pair Vds, v1 side / vx side).

Reference (4/1 lvt mirror, pair 8/4):
offset row tt -13.8 (sigma 4.35), ss_cold -14.4; systematic -0.69 tt;
tt: inner_heavy 58.2, inner_light 41.0, pm_heavy 57.7, pm_light 64.6, dc_gain 81.2;
ss_cold: 50.9, 32.4, 39.8, 37.6, 79.5; pair Vds sf_cold 0.145 / 0.180 V.

| # | change | offset row tt / ss_cold (sigma) | syst. tt | tt: ih, il, pmh, pml, gain | ss_cold: ih, il, pmh, pml, gain | note |
|---|---|---|---|---|---|---|
| I1 | pair 12/6 (W/L 2 kept, 72 um2) | -14.0 (4.37) / -14.5 (4.62) | -0.68 | 56.7, 39.5, 55.4, 61.1, 81.3 | 49.6, 31.2, 37.3, 33.1, 79.5 | mirror dominates; loops lose 1 to 4.5 deg (notes/input-pair-area.md) |
| I2 | mirror 8/1 lvt, Rs 1.41 x 18 um (4.5 k) in each source, wells on sources | -9.8 (2.73) / -9.5 (2.72) | -1.15 | 56.7, 38.9, 57.5, 64.8, 81.9 | 50.2, 31.3, 39.3, 36.1, 79.8 | systematic over 0.9 mV (vx 80 mV over v1) |
| I3 | mirror 32/0.5, Rs 1.41 x 38 um, three nfet 8/4 bleeds a source to hold vx at v1 | -8.8 (2.73) / 8.5 (2.57) | -0.20 | 60.3, 40.9, 60.3, 65.8, 72.3 | 50.8, 31.6, 42.3, 42.7, 71.6 | dc_gain -9 dB; systematic +1.2 to +1.5 mV ss_cold, ss_hot (notes/input-mirror-short-l.md) |
| I4 | I2 with R3 0.7 um longer than R4 (kept) | -8.8 (2.72) / -8.7 (2.71) | -0.21 | 56.9, 39.2, 56.9, 64.3, 81.9 | 50.5, 31.6, 38.8, 35.7, 79.8 | systematic -0.09 to -0.29 mV at the other corners; pair Vds sf_cold 0.145 / 0.206 V |
| I5 | mirror 12/0.75, Rs 1.41 x 42 / 43.8 um (tt only) | - | -0.14 | 59.1, 42.8, 55.1, 59.4, 79.4 | - | face about 3 kOhm up (UGFs +5 to +10 %), dc_gain -1.8 dB |
| I6 | mirror 12/0.75, Rs 1.41 x 29 / 31 um (tt only) | - | -0.34 | 59.3, 41.9, 56.8, 63.5, 78.4 | - | dc_gain -2.8 dB (L = 0.75 ro) |
| I7 | cascoded: mirror 16/0.5, Rs 1.41 x 36 / 36.8 um, cascodes 8/1, vb from a lvt 1/2 diode on a 2/1 nbias unit (5 uA) | -8.4 (2.56) / -7.6 (2.37) | -0.29 | 56.9, 37.8, 54.7, 62.1, 90.6 | 50.8, 30.5, 36.1, 36.0, 85.4 | dc_gain +9 dB, outer margins down (notes/input-cascode-gain.md) |
| I8 | I7 with Rs 28 / 28.8 um, 2 pF on vb (tt only) | - | -0.35 | 57.2, 38.0, 55.8, 64.8, 90.5 | - | the vb capacitor gives 0.2 deg; not needed |
| I9 | I8 with a test-only 1.2 MOhm from v1 to a 1.028 V source (tt only, not a design) | - | - | 58.1, 38.4, 57.4, 65.5, 81.2 | - | with the DC gain back, pm_heavy is back: the outer loss of I7 is the gain |
| I10 | I8 with cascodes 4/0.5 (tt only; 4/1, 8/0.5 and 16/0.5 also run: inner_light 38.2, 40.2, 39.1) | - | - | -, 40.4, -, -, - | - | short cascodes lose less on vx |
| I11 | cascoded 16/0.5 Rs 28 / 28.8 um, cascodes 4/0.5, no vb capacitor | -10.2 (2.81) / -8.6 (2.62) | -1.17 | 58.1, 40.4, 56.0, 65.0, 88.1 | 52.0, 32.4, 37.4, 39.7, 84.8 | trim too small; 24/0.5 and 32/0.5 run at tt: inner_light 38.3, 36.4 |
| I12 | I11 with Rs 24 / 25.8 um (tt only) | - | +0.23 | 58.4, 40.5, 55.6, 65.5, 88.0 | - | pm_heavy stays 2 deg down |
| I14 | mirror 6/1, Rs 1.41 x 13 / 13.6 um | -9.4 (2.93) / -9.5 (2.98) | -0.12 | 57.4, 40.1, 56.8, 63.6, 81.7 | 50.8, 32.2, 38.9, 35.8, 79.6 | less area, about the same loop cost as I4; not kept |
| I13 | mirror 9/0.9, Rs 1.41 x 22 / 23.1 um (tt only) | - | -0.19 | 57.9, 40.4, 56.9, 64.0, 80.6 | - | dc_gain -0.6 dB; not kept |

Kept: I4 (commit on branch input). Supply current at tt unchanged (243.0
uA, supply bench), noise at tt 163.2 nV/rtHz (reference 162.0), settle_us
at tt 1.67 us (reference 1.82), dc_gain at sf_cold 69.4 dB (reference 69.3).
At ff_cold (not asked, run for the light inner loop's corner): inner_heavy,
inner_light, pm_heavy, pm_light 56.1, 38.8, 49.3, 55.7 deg against the
reference's 57.3, 40.8, 49.7, 55.5.

## offset2: on the merged design (main 5f9ae9d)

Rest of the circuit as on main 5f9ae9d; runs as above with --schematic
(`signoff sim signoff/ensmill.toml BENCH --corner C --schematic`), the loop
figures the rows' worst case of each bench. Reference, main at tt /
ss_cold: offset row 8.67 mV (sigma 2.73) / -; systematic -0.03 mV; tt: ih
71.65, il 59.28, pmh 74.02, pml 76.31, gain 85.91; ss_cold: 71.75, 58.75,
70.00, 66.16, 86.02; mid_pm_heavy 58.0 and mid_ugf_light 2.71 MHz at
ss_cold, 2.36 at sf_cold; pair Vds at 1.2 V, sf_cold 0.204 V; tail at 0.8
V, ss_cold 0.148 V (bench ledger).

| # | change | offset row tt / ss_cold (sigma) | syst. tt | tt: ih, il, pmh, pml, gain | ss_cold: ih, il, pmh, pml, gain | note |
|---|---|---|---|---|---|---|
| I15 | mirror 8/1, Rs 1.41 x 74 / 73 um (Z 30 kOhm), kept segment 15 -> 2 um | 5.80 (1.83) / - | +0.49 | - | - | pair Vds 0.121 V at 1.2 V, sf_cold (notes/offset2-rs-headroom.md) |
| I16 | I15 with R3 73.5 um (five corners, --samples 0) | - | +0.87 | - | - | systematic 1.0 / 1.2 V: sf_cold +0.69 / +5.56, ss_hot +1.19 / +2.01 mV |
| I17 | 8/1, Rs 1.41 x 40 (kept 10 um) and x 55 (kept 6 um) (sf_cold only) | - | - | - | - | pair Vds 0.171 / 0.149 V, systematic at 1.2 V 0.78 / 2.08 mV |
| I18 | 32/1 Rs 1.41 x 36 um, and 16/1 Rs x 27 um, kept 15 um (sf_cold only) | - | - | - | - | vx 65 / 35 mV over v1, C_vx 179 / 105 fF: the width buys room for Rs |
| I19 | 16/1, Rs 1.41 x 50 / 49.8 um (Z 22 kOhm), kept 9.6 um | 5.79 (1.82) / - | -0.17 | 69.38, 57.61, 75.02, 78.97, 87.16 | 69.84, 57.45, 70.75, 68.59, 87.25 | mid_ugf_light 2.48 MHz tt and ss_cold; row too near 6 |
| I20 | 24/1, Rs 1.41 x 55 / 54.8 um, kept 9 um (sf_cold only) | - | - | - | - | Z 21.8 kOhm, vx 20 mV over v1: room for more Rs |
| I21 | 24/1, Rs 1.41 x 68 / 67.8 um (Z 25 kOhm), kept 6.6 um | 4.90 (1.57) / - | -0.12 | 67.60, 56.36, 75.47, 80.16, 87.67 | 68.11, 56.29, 71.06, 69.65, 87.73 | mid_ugf_light 2.33 / 2.37 MHz (notes/offset2-light-ugf.md) |
| I22 | I21 with the kept segment 10.6 um | 4.90 (1.57) / 4.67 (1.53) | -0.12 | 67.59, 55.89, 73.47, 75.79, 87.67 | 68.09, 55.49, 68.83, 64.05, 87.73 | every row met at five corners; tail 0.148 V at ss_cold as main |
| I23 | I22 with the pair 12/4 (ledger only) | - | - | - | - | tail 0.170 V ss_cold, pair 0.182 V sf_cold, gm1 +17 % |
| I24 | I22 with the pair 10/4 | 4.40 (1.41) / 4.21 (1.38) | -0.10 | 66.63, 54.48, 70.95, 73.02, 88.24 | 67.02, 53.56, 66.39, 60.73, 88.18 | mid_pm_heavy 53.2 deg ss_cold, missed (notes/offset2-tail-gm1.md) |
| I25 | I24 with shorted segments 8.5 um | as I24 (same DC point) | -0.10 | 66.69, 54.49, 74.19, 73.03, 88.24 | 67.07, 53.63, 69.96, 60.92, 88.18 | mid_pm_heavy 57.6 deg ss_cold |
| I26 | I25 with the kept segment 9 um | 4.40 (1.41) / 4.21 (1.38) | -0.10 | 66.71, 54.78, 75.03, 75.05, 88.24 | 67.07, 54.12, 70.89, 63.33, 88.18 | kept; every row met at five corners |
| I27 | I26 with shorted segments 9.2 um | as I26 | -0.10 | 66.69, 54.78, 73.55, 75.05, 88.24 | 67.06, 54.09, 69.24, 63.24, 88.18 | mid_pm_heavy 56.7 deg ss_cold, settle 1.81 us sf_cold; not kept |

Kept: I26 (branch offset2). Offset row, 40 samples: 4.40 / 4.21 / 4.42 /
4.37 / 4.37 mV at tt / ss_cold / sf_cold / ss_hot / ff_cold (sigma 1.38 to
1.44 mV); systematic at 1.0 / 1.2 V in -0.14 to +0.06 mV at every corner.
Pair Vds at 1.2 V 0.192 V sf_cold, 0.276 V ss_cold; tail at 0.8 V 0.161 V
ss_cold (bench ledger). At tt (not binding here): supply 282.4 uA (282.3
main), psrr 71.4 dB (69.3), buffer 1.04 mV (1.08), startup met, noise
159.5 nV/rtHz (147.0 on main; both miss the 40, the bias cell's xmn1
flicker 83 % of it); loop_mm at ss_cold mm_pm_heavy 66.4 deg (65.8),
mm_dc_gain 84.1 dB (82.6); model at tt and ss_cold within 1.05 deg of the
transistors (inner_heavy the largest).
