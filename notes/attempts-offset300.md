# Attempts on the offset at 300 samples (design review S1)

Aim (Second revision: margins, then a third range): |systematic| <= 0.25 mV
at the five corners, inp 0.8 / 1.0 / 1.2 V, both returns; sigma <= 1.45 mV;
|mean| + 3 sigma <= 5.0 mV in each of the six conditions at 300 samples
(the specification's limit is 6 mV). Design of record before: mirror 24/1
over Rs 68 um, pair 10/4, R3 67.8 um, P2/PO finger 5/0.75: systematic -0.50
to -0.92 mV, sigma 1.78 mV, |mean| + 3 sigma 6.0014 mV at tt.

Runs: `signoff sim signoff/ensmill.toml inner_light inner_heavy loop_mid
loop_light settle offset --samples 0` (five corners, extracted core after
`make layout`; run P is the same command with every bench of the rows:
loop_heavy, loop_safe, loop_least, supply, psrr, buffer, ledger, startup
and noise too), the offset at 300 samples by `signoff sim
signoff/ensmill.toml offset --corner tt,ss_cold,ss_hot --samples 300`.
Columns: the worst corner of each row; inner_light, mid_pm_heavy in deg,
settle in us, systematic in mV (least .. most over 5 corners x 6
conditions).

| # | change | inner_light | mid_pm_heavy | settle | systematic | 300 samples |
|---|---|---|---|---|---|---|
| O1 | mirror 48/1, pair 12.5/5 | 36.5 | 57.0 | - | -1.6 .. -1.0 | not run (loops fail) |
| O2 | pair 20/4 (gm1 +22 %) | 39.5 | 49.6 | 2.61 | - | not run (loops fail) |
| O3 | string R5 12 um, R1..R4 7.75 um (a longer kept segment) | 45.3 | - | - | - | not run |
| O4 | mirror 32/1, pair 12.5/5, P2/PO 6.5/0.75, R3 = R4 = 68 um | 39.6 | 59.0 | 2.60 | -0.63 .. -0.27 | not run (inner_light fails) |
| O5 | O4 with P2/PO back at 5/0.75 | 41.9 | 57.1 | 2.88 | -1.00 .. -0.59 | not run (inner_light fails) |
| O6 | mirror 32/1, pair 10/4, P2/PO 6.5/0.75, N3 2/0.25, R1..R4 7.5 um, C1 12.3 um, R3 68 um | 47.6 | 59.9 | 2.49 | -0.72 .. -0.31 | - |
| O7 | O6 with R3 68.7 um (R4 68) | 47.6 | 59.9 | 2.49 | -0.19 .. +0.10 | sigma 1.55 to 1.64; worst 5.11 (ss_hot, 0.8 V, ground) |
| O8 | O7 with R1..R4 7.3 um | 47.7 | 60.2 | 2.53 | -0.19 .. +0.10 (string: no DC effect) | as O7 |
| O9 | O8 with the filtered bias on the 4/2 unit, tail 10/2, N2L 8.5/2 (run P, design of record) | 46.1 | 59.9 | 2.66 | -0.22 .. +0.20 | sigma 1.53 to 1.59; worst 4.98 (ss_hot, 1.2 V, 0.9 V return) |

O7's six rows at 300 samples (|mean| + 3 sigma, mV; tt / ss_cold / ss_hot):
0.8 V 0.9 V return 4.98 / 4.90 / 5.08; 0.8 V ground 5.00 / 4.92 / 5.11;
1.0 V 0.9 V 4.82 / 4.75 / 4.92; 1.0 V ground 4.81 / 4.77 / 4.89; 1.2 V
0.9 V 4.86 / 4.70 / 4.96; 1.2 V ground 4.84 / 4.74 / 4.92. Every row meets
the specification's 6 mV with 15 % or more to spare; the 5.0 mV aim is
missed at 0.8 V in at ss_hot (5.08, 5.11) and at tt, 0.8 V, ground (5.00).

O9's six rows at 300 samples (|mean| + 3 sigma, mV; tt / ss_cold /
ss_hot): 0.8 V 0.9 V return 4.75 / 4.67 / 4.87; 0.8 V ground 4.73 / 4.70 /
4.84; 1.0 V 0.9 V 4.81 / 4.60 / 4.97; 1.0 V ground 4.79 / 4.61 / 4.94;
1.2 V 0.9 V 4.83 / 4.59 / 4.98; 1.2 V ground 4.81 / 4.60 / 4.95 (`signoff
sim signoff/ensmill.toml offset --corner tt,ss_cold,ss_hot --samples 300`).
The 5.0 mV aim is met in every condition (worst 4.98, ss_hot); the sigma
budget of 1.45 mV is not (1.53 to 1.59).

Analysis: the systematic offset is nulled (O7): its cause was v1 sitting
below vx (P2's Vsg; the wider P2/PO finger lifts v1) and R3's trim, sized
for the undegenerated mirror, pulling the wrong way; R3 0.7 um longer than
R4 centres the 30 conditions. The spread is not: every square micron of
the pair or the mirror costs the light inner loop (at ss_cold, on the
extraction: pair 10/4 -> 12.5/5 1.7 deg, mirror 24/1 -> 32/1 2.2 deg;
notes/loops-inner-light-levers.md), and the sigma budget of 1.45 mV needs
both about 22 % larger again than O7 (sigma 1.60 -> 1.45 is 18 % less
variance), about 3 deg of inner_light, which O9 does not have over its
45 deg limit (O9 has 1.1 deg). Best figure: O9 (design of record), 4.98 mV (limit 6, aim
5.0), sigma 1.59 mV (budget 1.45).
