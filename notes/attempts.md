# Recorded attempts on the rows missed

The revision of the core (corners, mismatch, the drawn core) recorded its
attempts block by block: notes/attempts-loops.md (stage 2, stage 3, the
output and the comp network: L0 to L18 on the schematic, L19 to L23 on the
drawn core), notes/attempts-input.md (the input stage and the mirror for
the offset: I1 to I27), notes/attempts-layout.md (the drawing: L1 to L28).
After them every locked row and every project row is met at the lock's
corners on the extracted core (the README's results table); the offset row
took 27 attempts (8.2 mV with the 8/1 degenerated mirror, 4.8 mV with the
24/1 one). Still open, each after three recorded attempts and on
signoff/pending with its best figure: the noise stretch row
(notes/attempts-noise.md, N1 to N3: the core alone sums to about
41 nV/rtHz, and filtering the bias breaks the start-up row) and four misses
at the crossings outside the lock (notes/attempts-crossings.md, X1 to X3:
the bias level trades one end of the res corners against the other).

## First cut, typical

Each attempt is one sizing of the core, run at tt through the project's
benches (`signoff sim signoff/ensmill.toml inner_heavy inner_light
loop_heavy loop_light loop_mid loop_safe settle supply --corner tt`,
schematic, the ensmill_bias of this issue). Figures: worst of inp 0.8, 1.0,
1.2 V and of the 0.9 V and ground returns.

| # | change from the one before | pm heavy | pm light | inner heavy | inner light | mid pm heavy | settle us | idd uA |
|---|---|---|---|---|---|---|---|---|
| A0 | tail 20 uA, output PMOS 8 fingers, P3 60 uA, C1 trim 0.16 pF | 65.6 | 74.2 | 51.0 | 29.8 | 44.8 | 0.92 | 215 |
| A1 | Iq up: output PMOS 10 fingers, P3 70 uA | 55.2 | 64.8 | 58.1 | 39.3 | 35.4 | 0.47 | 249 |
| A2 | A1 with mirror 4/2, stage-2 and output PMOS 2/1 a finger, segments 8 um | 64.8 | 64.8 | 49.1 | 32.7 | 42.3 | 2.69 | 249 |
| A3 | A1 with tail 15 uA (kept) | 57.7 | 64.6 | 58.2 | 41.0 | 37.3 | 1.82 | 243 |
| A4 | A3 with C1 trim 0.24 pF | 52.7 | 59.9 | 60.4 | 45.1 | - | - | - |
| A5 | A4 with tail 10 uA | 56.9 | 60.0 | 60.6 | 47.7 | 36.6 | 4.33 | 237 |
| A6 | A3 with the output NMOS at L = 2 (diode at L = 1) | 3.1 | -1.8 | - | - | 1.4 | - | 215 |
| A7 | A3 with the output PMOS at 12 fingers (Iq about 138 uA), C1 trim 7.7 x 7.7 um to keep C1 | 33.2 | 36.2 | 61.1 | 45.6 | 19.8 | 1.71 | 264 |

A7 raised the diode's current at 1.2 V out into ground, and inner_light
with it, but at 0.8 V out the diode (half the output NMOS's current, about
72 uA) took more than P3's 80 uA: N3 starved, DC gain 76 dB, and the outer
margins fell (the stage-3 failure of notes/stage3-starved.md again). A3 kept.

A6 broke the DC point: the output NMOS then needs more v3 for its current,
the diode takes more than P3 gives and N3 starves (DC gain 54 dB).

A sensitivity run, not a design: with the CSMC bottom-plate estimate
(Cw_v3, 0.14 pF) taken out of A1, the light inner margin went from 39.3 to
49.5 deg: v3's pole is the inner loop's limit in the light range.

What the attempts show, per row:
- inner_light (A1, A4, A5): met at tt only with C1 raised, which takes the
  heavy outer margin under 55 deg (A4) or, with a smaller tail to win it
  back, the settling (A5). The worst case is 1.2 V out into a ground return,
  where the output NMOS, and the diode that mirrors it, carry Iq - 60 uA.
- pm_heavy and pm_light (A1, A3, A5): set at 0.8 V out with the 0.9 V
  return, where the output NMOS carries Iq + 5 uA and gm4, hence the UGF,
  peaks; the outer UGF rises with gm1 while the inner crossover does not.
- mid_pm_heavy (A0, A2, A5): 50 pF in the heavy range doubles the UGF
  against the same inner crossover; no sizing here came near 55 deg.
- settle_heavy (A3, A5, and A1 against A3): the tail current alone moved it
  from 4.33 to 1.82 to 0.47 us at tt.

Not tried yet, for the corners issue: source degeneration of the pair
(lower gm1 at the same tail, a wider linear range), a lower-Vdsat tail for
inp = 0.8 V, the mirror's area against the vx pole (offset), and filtering
of the bias lines (noise).
