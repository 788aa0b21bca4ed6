# loop: two corners of one bench run at once

What failed: running one bench at two corners as two `signoff sim` calls at
once (to keep two simulations going) refused the second: "SIGNOFF ERROR:
another run is using build/signoff/ensmill.sim.loop_heavy; give another
--out". A call at one corner also empties build/signoff/ensmill.sim.BENCH,
so the raw files of the corner before are gone.

Cause: the tool's run folder is one a bench, emptied by each call. Several
corners in one call (`--corner tt,ss_cold -j 2`) is the tool's way, but it
stops with "schematic of ensmill_range: there is no file
cells/ensmill_range.spice" (the tool's, see bench-settle-corners-at-once.md;
reported, not worked round).

Fix: one corner a call, one bench after another, with two different benches
running side by side; each run's post command is run by hand at once, before
the next corner empties the folder.
