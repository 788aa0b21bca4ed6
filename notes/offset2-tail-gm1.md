# offset2: the tail's headroom, and the pair's gm1 that pays for it

What failed: main and I22 leave the tail 0.148 V of Vds at inp = 0.8 V,
ss_cold (bench ledger, tail_vds_08_v), under the 0.15 V asked. The pair
at 10/4 (W/L 2.5; I24) gives 0.161 V, but its gm1 (+9 %, 96 uS at tt)
raised every UGF and mid_pm_heavy fell to 53.2 deg at ss_cold (limit 55);
pm_light 60.7 deg (64.1 before).

Cause: the tail's Vds at 0.8 V in is 0.8 V - Vgs1, so only a lower Vgs1
(more W/L) gives it, and gm1 follows W/L in moderate inversion; UGF_h is
gm1 G_out Rc_h / (2 pi CL). 12/4 gave 0.170 V, with gm1 +17 % and the pair
0.182 V of Vds at 1.2 V in, sf_cold.

Fix: Rc back by the same ratio: the shorted segments 10 -> 8.5 um and the
kept one 10.6 -> 9 um (I26): Rc_h 72.7, Rc_l 36.0 kOhm at tt;
mid_pm_heavy 58.8 deg, pm_light 63.3 deg, mid_ugf_light 2.83 MHz
(ss_cold), every row met at the five corners. The pair's area, 40 um2,
also lowers its own offset share (sigma 1.57 -> 1.41 mV at tt). The
cost: settle_heavy 2.11 us at sf_cold (0.84 on main, limit 3), the tail
of the faster doublet; shorted segments of 9.2 um gave 1.81 us but
mid_pm_heavy 56.7 deg (I27).
