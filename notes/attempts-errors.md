# Attempts on the model's offset and noise parts (model/errors.py)

No circuit was sized here: each line is a version of model/errors.py run
on the tt (or ss_cold) header and netlist of `signoff sim
signoff/ensmill.toml model --corner C --out build/he/m_C` (extracted core,
schematic bias and range logic), run alone as
`SIGNOFF_HEADER=build/he/m_C/spec/model/C/header.spice
SIGNOFF_NETLIST=build/he/m_C/spec/model/C/cells.spice
SIGNOFF_DIR=build/he/e_C build/venv/bin/python model/errors.py`.
Offset in mV (row = |mean| + 3 sigma, sigma with n - 1), noise in nV/rtHz
at 100 kHz; CPU is user time of the whole script (op run included).

| # | change | corner | model offset (sigma) | whole offset (sigma) | res | model / whole noise | CPU |
|---|---|---|---|---|---|---|---|
| E1 | first version: 40 whole buffers in one deck, seed 14 | tt | 6.03 (1.84) | 6.89 (2.05) | -10.3 % | 173.3 / 169.4 (+2.3 %) | 249 s (notes/errors-whole-copies-slow.md) |
| E2 | whole copies start from the nominal op (nodesets) | tt | 6.03 (1.84) | 6.89 (2.05) | -10.3 % | - | 222 s (offset alone: expansion) |
| E3 | whole copies in 10 decks of 4, seeds 1400 to 1409; noise with pts_per_summary (whole bias share) | tt | 6.03 (1.84) | 5.19 (1.63) | +12.8 % | 173.3 / 169.4 (+2.3 %) | 30.5 s |
| E3 | the same | ss_cold | 5.75 (1.79) | 4.98 (1.60) | +12.3 % | 163.9 / 161.1 (+1.7 %) | - |
| E4 | 400 block samples, 200 whole copies (decks of 4), seeds as E3 (scratch script, not CI) | tt | 5.91 (1.79) | 5.42 (1.64) | +9.7 % | - | 167 s (offset alone) |
| E4 | the same | ss_cold | 5.64 (1.75) | 5.20 (1.60) | +9.5 % | - | 157 s |
| E5 | as E4, seeds 21, 22, 23 and 2400 + k | tt | 5.59 (1.73) | 5.90 (1.69) | +2.3 % | - | 162 s |
| E6 | the whole buffers' nominal offset printed (whole_offset_systematic_mv); histograms written | tt | 6.03 (1.84) | 5.19 (1.63) | +12.8 % | 173.3 / 169.4 (+2.3 %) | 32.6 s user, 3.7 s sys alone (op run 2 s, block decks 2.5 s, whole nominal and 10 decks 28 s, four noise decks 2 s) |
| E6 | the same | ss_cold | 5.75 (1.79) | 4.98 (1.60) | +12.3 % | 163.9 / 161.1 (+1.7 %) | 29.6 s user |

Also run: signoff's offset deck (build/he/off_tt, `signoff sim
signoff/ensmill.toml offset --corner tt --out build/he/off_tt`): sigma
1.54 mV, row -4.84 mV; the same deck by hand with seeds 41 to 120: sigma
1.48 (41 to 80) and 1.84 (81 to 120), 1.64 over all 120
(notes/errors-offset-relation.md).

E7, the design of record: model/errors.py called from the bench model
(model/bench.py, step 5), run by signoff: `make model` (`signoff sim
signoff/ensmill.toml model --corner tt --out build/model`, extracted core,
schematic bias and range logic). Same seeds and decks as E6. At tt: model
offset 5.94 mV (sigma 1.70), whole 6.60 mV (sigma 1.98), res -14.1 %;
noise 173.3 / 169.4 nV/rtHz (+2.3 %); the whole bench model took 64 s user,
6 s sys. The same decks run alone as E1 to E6 were (build/det, the same
header and netlist) give E6's 6.03 (1.84) and 5.19 (1.63): the decks are
identical but for their folder; the ngspice logs differ in their first line
('Compatibility modes selected: hs a' under signoff, 'No compatibility mode
selected!' alone), and the mismatch draws differ with it. The noise, which
draws nothing, is the same in both. E1 to E6 were therefore run without the
compatibility mode the benches run under; the figures of record are E7's,
from signoff's runs.
