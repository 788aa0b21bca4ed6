# bias: pbias unit current 11 % under nbias's

What failed: once MN5 was cascoded, the pbias copy carried 11 to 13 % less
than the nbias copy at every corner (4.9 uA against 5.5 uA at tt).

Cause: at 1.62 V the pbias diode (pfet_01v8, Vsg up to 1.31 V) leaves only
0.3 V under pbias for MN5 and its cascode, so MN5 sits at 0.18 V of Vds where
the nbias diode MN1 has 0.7 V; an L = 1 nfet_01v8 unit carries 11 % less there.

Fix: MN5 is w=2.25 (12 % wider than the unit); pbias and nbias copies now
agree within 4 % at every corner (5.52 and 5.42 uA at tt).
