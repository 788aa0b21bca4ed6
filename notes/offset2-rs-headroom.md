# offset2: source resistance alone took the pair's headroom

What failed: raising the mirror's face Z with Rs alone (8/1 kept, Rs 1.41 x
74 um, about 17 kOhm; the kept segment 15 -> 2 um; I15, I16) met the
offset row at tt (5.80 mV, sigma 1.83) but the systematic offset at 1.2 V
in was 5.56 mV at sf_cold (+0.5 to +1.2 mV at 1.0 V elsewhere; offset
bench, --samples 0), against 0.01 mV on main.

Cause: the extra drop I Rs (117 mV at tt, 84 mV at sf_cold) puts vx that
far under v1, and M2's Vds at inp = 1.2 V, sf_cold, fell from 0.204 to
0.121 V (bench ledger): M2 leaves saturation before M1 does. Intermediate
Rs (1.41 x 40 and x 55 um, sf_cold): pair Vds 0.171 / 0.149 V, systematic
at 1.2 V 0.78 / 2.08 mV. Z bought with Rs costs I per ohm of vx's level,
and the budget at sf_cold was only about 15 mV.

Fix: a wider mirror, 24/1 (I21 on): nearer weak inversion it needs about
100 mV less Vsd at 8.5 uA, which pays for Rs 1.41 x 68 um (Z 25 kOhm at
tt) with vx back at v1's level (v1 - vx -1 to +16 mV), and its three times
the area lowers dVt by sqrt(3). Its gates sit behind 1 + gm Rs of about
2.7 (wells on the sources), so C_vx rose to about 170 fF but the loops
keep their rows (32/1 put 179 fF on vx at the smaller Rs, sf_cold; not
run in the loops).
