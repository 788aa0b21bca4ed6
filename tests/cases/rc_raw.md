# rc_raw: the raw-file cases of the measurement tests

The rc_*.raw files are not stored: tests/test_meas.py runs ngspice on rc_raw.sp in a temporary folder at the start of each session, and reads what it writes there.

They are the raw-file inputs of tests/test_meas.py:

- rc_ac.raw (binary) and rc_ac_ascii.raw (ascii): AC plot, 1 Hz to 1 GHz at 5 points a
  decade (46 points); vectors frequency, v(in), v(out) = 1/(1 + s R1 C1), and the
  two-pole loop gain t = 1e4 / ((1 + s/2 pi 1 kHz)(1 + s/2 pi 10 MHz)).
- rc_tran.raw (binary) and rc_tran_ascii.raw (ascii): transient plot, 0 to 6 us at
  0.2 us (31 points, `.options interp`); vectors time, v(out), i(v1) for a 1 V step at 1 us.
- rc_multi.raw (binary): two plots in one file, the AC v(out) then the transient v(out).

Truncated copies are made by the tests in a temporary directory, not stored here.
