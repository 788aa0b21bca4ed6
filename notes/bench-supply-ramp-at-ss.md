# bench supply: a supply ramp from 0 V fails at the ss corners

What failed: `supply` from a ramp (`pwl(0 0 10u {vdd})`, `uic`) stopped at
ss_cold and ss_hot with "TRAN: Timestep too small; initial timepoint"; an op
at vdd = 0 V (no `uic`) failed too, after gmin and source stepping.

Cause: the range logic's weak pull-down on heavy, `XPD` in the generated
`ensmill_range` (nfet_01v8 w = 0.42, l = 20), has no operating point at zero
bias in the ss models: alone on a 100 kOhm load its op fails at vdd = 0 and
1 mV, and converges at 0.1 V; l = 15 to 18 converge at 0 V. tt, sf and ff
are not affected. Any bench that starts the whole circuit from 0 V (buffer)
will meet it at ss.

Fix: the supply bench starts from the op at full vdd (which converges at
every corner) and shows the running bias by ibias_ua; the start-up from a
ramp stays the startup bench's. The pull-down itself is the range logic's
(rtl/range_spice.py): not changed here.
