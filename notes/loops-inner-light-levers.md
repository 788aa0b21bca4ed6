# loops: what moves the light inner loop at ss_cold (measured levers)

What failed: the offset revision's larger mirror and pair (O4, O5 of
notes/attempts-offset300.md) left inner_light 39.6 and 41.9 deg at ss_cold
(limit 45), and the C1 trim alone trades it one for one against
mid_pm_heavy.

Cause, by edits of one extracted netlist (O5's, inner_light and loop_mid at
ss_cold, each edit alone; deg of inner_light / mid_pm_heavy, or of
inner_light alone where one figure is given): +20 fF on vx: -2.3, -20 fF:
+2.4 (vx's pole sits near the 30 MHz crossover); -5 fF on v2: +2.0 (v2's
pole; N3's gate is most of it); -4.2 fF of v2's wiring to vss: +1.7 /
+0.1; -20 fF on v3: +0.5; C1 +50 fF: +2.0 / -2.2;
Rz -24 %: +6.0 / -9.8; R5 (kept) 9 -> 6 um: +1.2 / +2.5 (mid_ugf_light
2.18 -> 1.99 MHz at 6 um); N3 4/0.5 -> 3/0.35: +2.5 / -0.2; -> 2/0.25:
+3.9 / -1.9; pair 12.5/5 -> 10/4: +1.7 / +1.5; mirror 32/1 -> 24/1:
+2.2 / -0.2; P2/PO finger 5 -> 6.5 um: -2.4 / +1.9 (settle 2.88 -> 2.44 us).

Fix: N3 2/0.25 (less gate on v2), the pair kept at 10/4, the mirror at
32/1, the P2/PO finger 6.5 um (v1 up, the systematic offset and the
settling), the shorted segments R1..R4 7.3 um (mid_pm_heavy back over
60 deg), C1 12.3 um: inner_light 47.7 deg at ss_cold (O8). The 50 deg aim
needs about 2.3 deg more: half of vx's and v2's wiring (layout) would give
about 2 deg; not drawn in this revision.
