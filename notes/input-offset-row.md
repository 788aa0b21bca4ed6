# input: the offset row missed with the 8/1 degenerated mirror

Superseded by the offset revision (notes/attempts-input.md, I15 to I27):
the 24/1 mirror over 15.9 kOhm meets the row (4.8 mV at tt on the drawn
core). What follows is the state before it.

What failed: the offset row, |mean| + 3 sigma <= 6 mV. Kept state (I4):
-8.83 mV at tt (sigma 2.72), -8.70 at ss_cold (2.71); first cut -13.8 and
-14.4. Recorded attempts: notes/attempts-input.md (I1 to I13).

Cause, from the rho relation. The mirror's current error is dVt / Z, Z the
impedance at vx (1/gm + Rs), so its input share is sqrt(2) A_VT /
sqrt(W L) / (Z gm1). The loops fix Z (about 17 kOhm, the heavy string and
the light range's Rc_l of about 32 kOhm above it) and gm1 (87 uS: the
pair's headroom, R3), so 1 / (Z gm1) = 0.68 and only the area is left. For
sigma <= 1.8 mV beside the pair's 1.36 mV the mirror must fall to about
1.2 mV: 30 um2 a device scaled from the kept mirror's 2.36 mV at 8 um2,
47 um2 from the first cut's 4.1 mV at 4 um2. The vx
pole allows about 8 um2: a plain mirror's gates load vx in full (0.2 pF
costs about 17 deg), a degenerated one with its wells on the sources
divides them by 1 + gm Rs, which at the face's 17 kOhm is only 1.4; the
short devices that would divide more lose ro and the DC gain (I3, I5, I6),
and wider ones at L = 1 lose inner_light (16/1: -8 deg of buffer phase at
50 MHz, mirror alone).

A split mirror cannot do better at the same face: the sub-mirror on vx
sets Z at high frequency, so gm_small = 1 / Z and its error gm_small dVt
is that of a plain mirror of the same area, with the large sub-mirror's
error added. It helps only by raising Z, the rho lever.

What is left, outside this cell: the mirror's share of Rc (y smaller). Z up
to about 25 kOhm with the kept segment and the string shortened by the
same (Rc_h, Rc_l unchanged) would take the mirror's share down by about a
third, to sigma about 2.1 mV and a row near 7 mV, if the vx pole's 1/(Z
C) loss is won back in the comp network; and capacitance freed on vx
(Cw_vx, the string's end). Degenerating more in this cell raises Z and the
UGFs with the comp as it is (I5: UGFs +5 to +10 %, pm_light -5 deg).
