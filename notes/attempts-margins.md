# Attempts on the margins of the loop rows and the settling (aims)

Aims (Second revision: margins, then a third range; issue "Margins on the
front end", part 3), extracted core, five corners: every loop row at least
5 deg over its limit (inner_light 50, mid_pm_heavy 60 deg), settling 2.6 us
or less, supply current 320 uA or less at tt.

Runs: `signoff sim signoff/ensmill.toml inner_light inner_heavy loop_mid
loop_light loop_heavy loop_safe loop_least settle supply psrr buffer ledger
offset startup noise --samples 0` (five corners, extracted core), named K
to P; rows marked "edit" are the same benches at their worst corner on a
copy of one run's extraction with the devices' sizes edited (ss_cold for
inner_light, mid_pm_heavy and settle; sf_cold settle as the second figure).
Worst corner each; deg, us, uA. O1 to O8 of notes/attempts-offset300.md
come first (the mirror, the pair, P2, N3, C1 and the string).

| # | change | inner_light | mid_pm_heavy | settle | gnd_nmos | verdict |
|---|---|---|---|---|---|---|
| K | O8 (old bias, N2L 4/1, tail 5/1) | 47.7 | 60.2 | 2.53 | 20.2 | aims met but inner_light |
| L | filtered bias (4/2 unit), tail 10/2, N2L 8/2 | 47.2 | 60.7 | 2.74 | 10.1 | mid_ugf_light 1.88 MHz at ss_cold (limit 2): missed; the output NMOS near its cliff |
| M | L with N2L 9/2 | 45.1 | 58.8 | 2.58 | 20.8 | inner_light 0.1 deg over its limit |
| edit of M | N2L 8.5/2, tail 10.5/2 | 45.6 | 59.1 | 2.48 / 2.33 | - | inner_light thin |
| edit of M | N2L 8.5/2, tail 11/2 | 45.3 | 58.3 | 2.13 / 2.14 | - | inner_light thin |
| edit of M | N2L 8.5/2, N3 1.5/0.18 | 46.9 | 58.8 | 2.48 / 19.8 | - | settles once in 19.8 us at sf_cold: dropped |
| edit of M | N2L 8.5/2, N3 1.5/0.18, R1..R4 7.0 um | 46.9 | 59.8 | 2.57 / 2.43 | - | N3 at 0.18 dropped (above) |
| P | N2L 8.5/2 (design of record) | 46.1 | 59.9 | 2.66 | 15.5 | idd 290 uA at tt; aims missed: inner_light by 3.9, mid_pm_heavy by 0.13, settle by 0.06 |

Analysis: the three rows pull against each other through the same few
parameters: more current in the tail or stage 2 (settle, gnd_nmos) and a
lower inner crossover (C1, Rz, the string) each cost inner_light or
mid_pm_heavy (levers measured in notes/loops-inner-light-levers.md). The
free lever left is the drawing: vx's wiring (about 21 fF) and v2's (about 6
fF) are worth about 2 deg of inner_light; the layout's channel was not
reordered in this revision. Best figures, P: inner_light 46.1 deg (ss_cold;
limit 45), mid_pm_heavy 59.9 deg (limit 55), settle_heavy 2.66 us (ss_cold;
limit 3), every other loop row 5 deg or more over its limit.
