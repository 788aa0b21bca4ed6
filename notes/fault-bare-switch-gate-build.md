# fault: a planted switch-gate slip that the layout build refuses

What failed: the first planted fault of the bare range drew the load's
switch XSWa, XSWb with its gate on vss (a dummy's row copied). `make
layout` on the patched copy stopped: "track sel_bare has no drop", so
the fault could never reach its row (least_bare); the configuration held
it for one commit ("Planted layout fault draft (not yet wired)", whose
message is wrong: it was wired).

Cause: the layout script checks that every track has a drop; the switch
was the only device on sel_bare, so the slip removed the track's last
drop, and the script's own check (right for the design) refuses it.

Fix: a slip the script draws: the load's series resistor XRB at the
string's width, 0.35 um (tests/faults/layout_bare_resistor_width.patch),
about 3 kOhm; least_bare reads -11.6 to -20.7 deg with it (the whole
run's faults check).
