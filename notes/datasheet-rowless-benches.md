# datasheet: the whole run held no loop_wrong and no closed_bare

What failed: `doc/datasheet.py --runs build/signoff` on copies of the whole
runs made in the main worktree (signoff/ensmill.toml at 8c1ce15, report.json
written 21:56 UTC, SIGNOFF PASS; signoff/ensmill_core.toml, SIGNOFF PASS)
stopped with "spec/loop_wrong/tt: missing (bench loop_wrong at tt not in
this run)", exit 1, and left the documents as they were.

Cause: that run's spec/ folder holds only the benches of rows (overload,
which has no row either, is absent too); loop_wrong and closed_bare had no
row at 8c1ce15, so the run did not simulate them, and the generator reads
both (the wrong-load and peaking tables, the loads plot's crosses).

Fix: rows peak_bare (closed_bare.peak_db) and wrong_bare_heavy
(loop_wrong.bare_100p_pm_deg), in main at c9f90f7, make both benches run at
every corner; the datasheet is regenerated from a whole run made at or
after that commit. The generator keeps failing on a run without them.
