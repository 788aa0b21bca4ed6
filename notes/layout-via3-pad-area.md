# layout: metal3 minimum area at the MIM top-plate drops

What failed: DRC, m3.6 (KLayout) and met3.6 (Magic): three metal3 pads of
0.42 x 0.42 um (0.18 um2) where the metal4 drops of the MIM top plates land
on their tracks (signoff run signoff/ensmill_core.toml --only drc).

Cause: a via3 stacked on a via2 leaves its metal3 as a lone pad, under the
0.24 um2 minimum area.

Fix: the via3 proc draws its metal3 and metal4 pads 0.52 um square.
