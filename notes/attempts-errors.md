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
