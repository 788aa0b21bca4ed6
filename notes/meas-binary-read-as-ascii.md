# meas: binary raw files read as ascii

What failed: the first run of `read_raw` on `tests/cases/rc_ac.raw` (binary)
raised "truncated or bad ascii data: expected point 0" on the binary bytes.

Cause: in `_read_plot` the check of the required header lines reused the loop
variable `key`, so the "Binary:"/"Values:" marker held in `key` was overwritten
and every plot took the ascii path.

Fix: the marker is kept in its own flag, `is_binary`, set where the header
loop stops; the required-lines loop uses its own name. Covered by
`test_read_ac_raw`, `test_read_tran_raw`, `test_binary_and_ascii_agree`.
