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
