# loops: inner_light fell once N3 was fed (A3 spread with load current)

What failed: with P3 at 100 um, inner_light fell to 41.7 deg at ss_cold
(48.4 at tt), at 1.2 V out into ground (attempt L2, L4).

Cause: A3 = gm3/gm_d follows the output current: at 1.2 V into ground the
diode carries 12 uA (ss_cold) and N3 the rest of P3, so A3 was about 2.6
there against 1.1 at 0.8 V out, 0.9 V return, while gm_d, hence v3's pole,
was least. The light crossover A2 A3/(Rc_l C1) rose into v2's and v3's
poles (14 and 13 deg of lag at 45 MHz, build/loops/ana_in.py).

Fix: the stage-2 shunt Rz-Cz returned to v3 instead of vss, Rz 37 -> 74 um:
above the shunt's zero A2 A3 = gm2 Rz A3/(1 + A3), which compresses the
spread, and R2 = Rz/(1 + A3) keeps v2's pole. inner_light 63.1 deg at
ss_cold in that run (L5); C1 was then taken down for the outer rows.
