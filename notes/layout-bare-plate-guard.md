# layout: the bare load's nb wiring stopped by its own guard

What failed: make layout on the first drawing of the bare load: "local
net nb: the drain is off the plate" (build/layout/magic.log).

Cause: the guard that the switch's drain height lies on the array's
bottom plate allowed 13 um about the plate's middle, a guess at the
29 um unit; the drain sat 13.19 um from the middle, 1.5 um inside the
plate's 29.4 um metal3 edge.

Fix: mim_wire gives a local bottom-plate terminal the plate's own span in
y, and the guard checks the 0.4 um strip against it.
