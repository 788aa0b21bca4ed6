# errors: the offset relation against block runs and the whole circuit

The open question of notes/offset-relation-discrepancy.md: the whole
circuit's 40-sample sigma read 0.5 to 0.75 of the rho relation from
single-device sigmas (first cut and the 8/1 degenerated mirror).

What was run, on the present core (24/1 mirror over Rs 15.9 kOhm, pair
10/4, tail 2.5 units), with the tt and ss_cold headers and netlists of
`signoff sim signoff/ensmill.toml model --corner C --out build/he/m_C`
(core extracted), by model/errors.py's offset part (heavy range, inp 1.0
V, 20 kOhm to 0.9 V):

| sigma, mV | tt | ss_cold |
|---|---|---|
| relation, pair: sqrt(2) 5.456 / sqrt(40) | 1.22 | 1.22 |
| relation, buffer: sqrt(2) 10.89 / sqrt(24) / (Z gm1), 1/(Z gm1) 0.443 / 0.416 (op run) | 1.39 | 1.31 |
| relation, root-sum-square | 1.85 | 1.78 |
| block runs, 400 samples (seeds 11, 12, 13): pair / buffer / stage 2 | 1.27 / 1.26 / 0.06 | 1.26 / 1.21 / 0.06 |
| the same, seeds 21, 22, 23 | 1.20 / 1.25 / 0.06 | - |
| model (root-sum-square), 400 samples, two seed sets | 1.79, 1.73 | 1.75 |
| whole buffer, 200 copies (decks of 4; seeds 1400..., 2400...) | 1.64, 1.69 | 1.60 |
| whole buffer, signoff's offset deck, seeds 1 to 40 / 41 to 80 / 81 to 120 | 1.54 / 1.48 / 1.84 (120 together: 1.64) | - |
| model / whole, 40 samples (errors.py run alone) | 1.84 / 1.63 (+12.8 %) | 1.79 / 1.60 (+12.3 %) |
| model / whole, 40 samples (bench model under signoff, `make model`) | 1.70 / 1.98 (-14.1 %) | - |

All rows but the last and signoff's offset deck were run by errors.py
alone, whose ngspice runs without the compatibility mode ('hs a') that
the runs under signoff have; the same decks draw other samples there
(notes/attempts-errors.md, E7). The block relations above were not re-run
under signoff.

Found:
- Each block reads its relation within 6 % once the devices' own
  sensitivity is counted: a pfet_01v8_lvt 24/1 diode's Vgs moves 0.89 of
  its delvto draw (1.96 mV against 2.22), an nfet_01v8_lvt 10/4's 1.03
  (notes/errors-draws-in-one-deck.md): buffer 1.39 x 0.89 = 1.24 against
  1.26, pair 1.22 x 1.03 = 1.26 against 1.27 and 1.20.
- The whole circuit reads 0.91 to 0.98 of the model (400 block samples
  against 200 whole copies, two seed sets at tt; 0.91 at ss_cold on the
  first set): about 6 % low on average, within about 1.5 sigma of the
  samples' own spread (a sigma from n samples spreads by 1/sqrt(2n): 3.5 %
  at 400, 5 % at 200, 11 % at 40). The factor 0.5 to 0.75 does not appear
  on the present core.
- A 40-sample sigma spreads by 11 %: signoff's own seeds 1 to 40 read 1.54
  mV, seeds 41 to 80 1.48, 81 to 120 1.84 on the same deck. The row's
  |mean| + 3 sigma moves by about 0.5 mV with the seeds alone.
- Copies in one deck draw independently, and seeds 1 to 40 are not a
  biased set for a two-device difference (notes/errors-draws-in-one-deck.md).

Not found: why the earlier cells read 0.5 to 0.75. Those cells (8/1 and
4/1 mirrors) were not re-run here; on them the note's single-device
figure (3.66 mV for the 8/1 diode, Vgs over 40 seeds) already holds the
pfet's sensitivity, so that sensitivity alone does not explain them.
