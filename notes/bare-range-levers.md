# bare range: the series resistor and the capacitor of the internal load

What failed: the internal load as design review S5 sized it (four stacked
MIM units, about 100 Ohm, the switch 4 x 5/0.15) left the bare range's
inner Miller loop thin on the extracted core: 46.1 deg on 2 pF alone at
ff_cold (46.5 to 49.8 at the other corners), 42.1 deg with 1 Ohm.

Cause, by scratch runs (build/try/bare: the extracted core of the landed
design with the load as a schematic beside it, inp 0.8 and 1.2 V, 20 kOhm
to ground or to 0.9 V and 2 pF alone, five corners; the inner loop by the
double injection of inner_light, deg at ff_cold, the worst corner): with
the capacitor straight on out, out is a low-impedance node up to the inner
crossover (35 to 55 MHz) and the output devices' Cgd carry v1's and v3's
swing into it; a series R turns the load resistive above 1/(2 pi R C),
which damps that path. 2 pF alone: 42.1 (1 Ohm), 46.1 (100), 49.3 (200),
51.3 (300), 52.3 deg (500 Ohm). But the 5 pF case falls past about
300 Ohm: 48.5 (200), 48.3 (300), 45.8 deg (500 Ohm). Capacitor at 100 Ohm:
3 units 40.9, 4 units 46.1, 5 units 49.8 deg (2 pF alone). The outer loop
gains with R too (2 pF alone at ss_cold: 66.4 deg at 100 Ohm, 77.0 at 300).

Fix: 4 units (13.5 pF at tt) through res_high_po 5.73 x 2.2 um (197 Ohm at
tt) and the switch 2 x 5/0.15 (76 Ohm at tt): 274 Ohm in all at tt, 216 at
ff_cold, 295 at ss_cold (ledger bench's switch figures), the flat middle of
the sweep. With the cell itself in the scratch runs: inner loop 48.5 deg at
worst (5 pF to ground, 1.2 V, ff_cold), outer 73.3 deg at worst, UGF at
15 pF 4.45 MHz at least (ss_cold). Loads of 10 to 20 pF read 1 to 3 deg
more in the inner loop than 5 pF.

Then, for the aim of 10 % over the row's 45 deg at its worst corner: 5
units through about 270 Ohm read 50.5 deg in the scratch runs (6 units
51.6), and the design of record (5 units, res_high_po 5.73 x 3.5 um, 271
Ohm at tt, with the switch 347 Ohm) reads inner_bare 50.7 deg at ff_cold
in the whole run (`signoff run signoff/ensmill.toml`, extracted core),
12.6 % over the limit. Loads of 10 to 20 pF read 1 to 3 deg more than
5 pF in the 4-unit scratch runs (t3: 49.5 to 55 deg at the five corners).
