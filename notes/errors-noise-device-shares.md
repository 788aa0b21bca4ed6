# errors: the whole buffer's bias share read 0 %

What failed: whole_noise_bias_pct, the share of ensmill_bias's devices in
the whole buffer's .noise (model/errors.py), printed 0 at tt on the first run.

Cause: the noise command had no pts_per_summary (`noise v(out) vinp lin 1
100k 100k`), and without it ngspice keeps only inoise_spectrum and
onoise_spectrum in the plot: no device's share was there to sum.

Fix: `noise ... lin 1 100k 100k 1`, as benches/noise.py has it; the share
is the sum over onoise.m.xb.* (MOS totals) and onoise_r.xb.*.rbody/rhead.
tt: 93.8 % (model: 94.2 %).
