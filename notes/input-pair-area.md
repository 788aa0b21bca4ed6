# input: a larger pair left the offset and cost the loops

What failed: the pair at 12/6 (72 um2, W/L 2 kept) in place of 8/4 left
the offset row at -14.0 mV tt (sigma 4.37) and lost 1.4 to 4.5 deg on
every loop row (pm_light 64.6 -> 61.1 at tt, 37.6 -> 33.1 at ss_cold);
attempt I1.

Cause: the mirror's share (about 4.1 mV of 4.35) dominates, so the pair's
1.36 -> 0.91 mV is lost in quadrature; the larger pair adds gate and tail
capacitance (inn is out) and drain junction and overlap on v1 and vx.

Fix: pair kept at 8/4; the offset has to come from the mirror.
