# core: the tail in triode at inp = 0.8 V

What failed: with the pair at W/L 1 (4/4), the tail (nfet_01v8 8/1) had
a gds of 97 uS at inp = 0.8 V and carried 16 of its 20 uA: gm1 and the
UGF fell at the bottom of the input range.

Cause: the pair's Vgs at W/L 1 (about 0.62 V) left the tail 0.18 V, near
its Vdsat (0.13 V).

Fix: pair W/L 2 (8/4, WL 32 um2, also better matched): Vgs about 0.57 V.
The tail still has only 0.14 V at inp = 0.8 V, tt (ledger bench): at the
cold corners it is the first device to leave saturation, a point for the
corners issue.
