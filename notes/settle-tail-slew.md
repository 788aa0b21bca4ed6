# core: settling tail after a large step

What failed: the 0.8 -> 1.2 V step (heavy, 20k // 100p, tt, dev run with a
10 uA tail) overshot by 20 mV and crept back with a 2 us time constant:
3.2 us to +-2 mV, over the 3 us limit. A 10 mV step settled cleanly.

Cause: while the pair is switched, CSMC takes a charge set by the tail
current rather than by the small-signal loop; the excess then leaks out
through RSMC into vx at tau_h = RSMC CSMC (about 1.5 us, fixed by the load
pole it cancels), and the pair must cancel that current: the out error is
dV_CSMC / (gm1 Rc).

Fix (first cut): tail 20 uA with the pair at W/L 2, so less of the step is
slewed: 2.9 us in the dev run, then 1.2 us once the pair's tail had its
headroom back (notes/tail-triode.md). The settle bench's own figure, with
both load returns, is the one that counts.
