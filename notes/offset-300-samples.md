# offset: the 40-sample row holds, 300 samples sit at the limit

What was found: the offset row (40 fixed seeds, the specification's
definition) reads -4.84 / +4.38 mV at tt and -4.61 / +4.40 mV at ss_cold
in the whole run; signoff's own offset deck at 300 samples reads
mean -0.67 mV, sigma 1.78 mV at tt (mean - 3 sigma -6.00 mV, 0.0014 mV
past the limit) and mean -0.54 mV, sigma 1.74 mV at ss_cold (-5.75 mV).
Runs: `signoff sim signoff/ensmill.toml offset --corner tt --samples 300
--out build/off300` and `--corner ss_cold ... --out build/off300s`,
extracted core, schematic bias and range logic; 35 and 46 s wall, 4 and
5.5 CPU-minutes. Their first 40 samples repeat the row's figures
(tt: mean -0.230, sigma 1.54).

Cause: seeds 1 to 40 happen to draw a sigma 14 % under the 300-sample one
(a 40-sample sigma spreads by about 11 %), and a nearer-zero mean. The
model bench's 40 whole copies (other seeds) read sigma 1.98 mV, 6.60 mV
at tt. The sigma's shares, from the model's block runs at tt: current
buffer (PMOS mirror 24/1 over Rs) 1.33 mV, input pair 1.06 mV, stage 2
0.06 mV; the systematic offset -0.57 mV (model) / -0.67 mV (whole).

Fix: none in this issue; the row as the specification defines it is met.
A core revision that keeps its margin at 300 samples needs about 10 %
off the sigma or the systematic -0.6 mV taken out (for example the
mirror's area doubled: its share falls by sqrt(2), 1.33 to 0.94 mV,
and the sum of the model's shares from 1.70 to 1.42 mV, by arithmetic,
not a run). That is later work, with the loops, the layout and every row
run again (doc/design_review.rst, N10).
