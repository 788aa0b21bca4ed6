# meas: CLI worst-case test built its second corner by text replacement

What failed: `test_cli_loop_worst_case` got the fast corner's phase margin
(51.9169 deg) where the slow corner's (51.839 deg) was expected.

Cause: the test made the slow corner's raw file by replacing, in the ngspice
ascii file, the analytic loop gain printed to 15 digits with the slow one.
ngspice's values differ from the analytic ones in the last digits, so no
replacement happened and both files held the fast corner.

Fix: the test writes the slow corner's ascii raw file itself
(`write_ac_raw`, laid out as ngspice writes it) from the analytic loop gain.
