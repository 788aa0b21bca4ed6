# input: short mirror devices lost the DC gain

What failed: a degenerated mirror of 32/0.5 (with three nfet_01v8 8/4
bleeds a source to pull vx down to v1) kept the loops but took dc_gain
from 81.2 to 72.3 dB at tt; its systematic offset ran +1.2 to +1.5 mV at
ss_cold and ss_hot, where vx fell 35 mV under v1 (I3). At 12/0.75 the gain
fell 1.8 to 2.8 dB (I5, I6).

Cause: ro of M3 at L = 0.5 to 0.75 sets R1 (v1's own resistance) even
with gm Rs of 1 to 2, and DIBL at short L makes the mirrored current follow
v1 - vx (2 to 7 % for 0.1 to 0.2 V, mirror alone at tt). A bleed current
through Rs also multiplies the resistor's mismatch by the whole drop
(0.25 V x 0.4 % = 1 mV of equivalent Vt).

Fix: L = 1 (8/1), no bleed; the small level error left (vx 80 mV over v1)
is taken back by R3 (notes/input-mirror-degeneration.md).
