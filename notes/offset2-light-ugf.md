# offset2: a larger mirror face lowered the light UGF at 60 pF

What failed: the 24/1 mirror with Z 25 kOhm and the kept segment cut by
the same resistance (15 -> 6.6 um; I21) kept Rc_l (33.6 kOhm at tt) but
mid_ugf_light fell from 2.80 to 2.33 MHz at tt and from 2.71 to 2.37 at
ss_cold (loop_mid, schematic); at sf_cold and ss_hot, 2.36 and 2.40 MHz on
main, that would be under 2 MHz.

Cause: above the string's corner, M2's signal current at vx divides
between the mirror (Z) and the string towards v3 (Rkept + R_TG); only
the mirror's part reaches v1. With Rkept + R_TG about 17 kOhm beside Z 17
kOhm half went through the mirror; with 8.5 kOhm beside 25 kOhm a
quarter. The output current is gm1 (1/2 + 1/2 x that share): 0.75 gm1 ->
0.63 gm1, the 17 % seen. The heavy range, whose string is 4 Rseg longer,
lost about 5 % (ugf_heavy 4.46 -> 4.22 MHz at tt).

Fix: the kept segment 4 um longer than Z alone asks (10.6 um, I22): Rc_l
37.6 kOhm at tt, mid_ugf_light 2.78 / 2.74 / 2.38 / 2.41 / 3.19 MHz at
tt / ss_cold / sf_cold / ss_hot / ff_cold, every loop row met. The final
state's pair gm1 (+9 %) let it come back to 9 um (notes/offset2-tail-gm1.md).
