# bias: start-up missed on the 1 ms ramp by the current's supply dependence

What failed: the first bias (plain beta multiplier, pfet_01v8_lvt 4/2 mirror,
uncascoded pbias branch) gave start_us = 62 us at tt (limit 10 us). It was up
long before vdd reached 1.62 V; the figure came from the 1 ms ramp's last
100 us, from 1.62 to 1.8 V.

Cause: the unit current followed vdd: +3.2 % (nbias) and +5.5 % (pbias) from
1.62 to 1.8 V, past the 2 % band. MP3's Vsd and MN2's Vds follow vdd (DIBL
of the L = 1 NMOS, output conductance of the mirror), and MN5's Vds is pbias
itself. The bench's copies, drains at vdd/2, added their own share.

Fix: cascodes on every device whose Vds followed vdd: MC2 and MC5
(nfet_01v8_lvt, wide, gates on nbias) and MC3 (pfet_01v8_lvt, gate 0.3 V
under pm through RP, 66 kOhm). A first try with MP3 at 0.2 V of Vsd, near
triode, still moved 1.8 %: MP3/MP4 went to w=8 l=2 and MC2 to w=32 for
margin. Now 0.3 % (nbias) and 0.5 % (pbias) from 1.62 to 1.98 V. The bench
holds the copies' drains 0.6 V from their rails. start_us = 0 at every corner.
