# loops: outer margins fell at ss_cold (N3 starved, feedforward grew)

What failed: pm_heavy 39.8 / pm_light 37.6 deg at ss_cold against 57.7 /
64.6 at tt (first cut), with the heavy UGF at 0.8 V out, 0.9 V return about
the same (6.9 against 6.5 MHz); the margins fell twice as fast with C1 at
ss_cold as at tt (R10).

Cause (op and AC of the worst case, build/loops/ana.py): P3 (pbias) falls
more than the diode's share of Iq (nbias, via stage 2) at ss_cold, so N3
kept 7 uA (18 uA at tt): gm3 112 against 177 uS, A3 = gm3/gm_d 0.51
against 0.84, A2 A3 at the UGF 1.25 against 1.90. The inner crossover fell
with A2 A3 (v3/vid -3 dB at 7.1 against 11.9 MHz) while the output PMOS's
feedforward gm_PO/(A2 A3) rose and with it the UGF: w_c/UGF halved, which
also puts the margin on the steep part of its curve in C1.

Fix: P3 70 -> 100 um (N3 29 uA at ss_cold, 52 uA at tt): pm_heavy 75.0,
pm_light 68.3 deg at ss_cold in that run (attempt L2).
