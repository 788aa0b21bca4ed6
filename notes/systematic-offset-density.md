# core: systematic offset from v1 sitting off vx

What failed: in the first core v1 idled 186 mV above vx, a systematic
offset of about 2.4 mV (186 mV x (gds1 + gds3) / gm1), over the plan's
0.9 mV (F10).

Cause: stage 2's PMOS ran at twice the mirror's current density, so its
Vsg, which sets v1, was 0.19 V less than the mirror's.

Fix: stage 2's PMOS at the mirror's density (W/L 4 at 10 uA, both L = 1):
v1 - vx = 4 mV at tt (ledger bench).
