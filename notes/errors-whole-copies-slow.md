# errors: 40 whole buffers in one deck took 3.7 minutes

What failed: the offset part's whole-circuit reference, 40 copies of the
buffer (the extracted core of the tt model run, the bias and range logic)
in one op deck, took 218 to 250 s at tt against the 20 s budget.

Cause (ngspice `rusage all`): two things. From zero, the op needs gmin
stepping (dynamic gmin stepping fails, true gmin stepping completes), on
a matrix of 40 buffers; and the subcircuit expansion grows faster than the
copies: 0.93 s for one copy, 1.44 s for 2, 2.42 s for 4, 6.0 s for 8
(the kit's device subcircuits carry their binned model cards, copied for
every instance). Nodesets on v1, v2, v3, vx, out, nbias, pbias alone did
not spare the gmin stepping.

Fix: a nominal op of one copy first (mismatch off), whose every node
(v(...) in its raw file, device-internal '#' nodes left out) is a
.nodeset for every copy: the op then converges in 11 iterations without
stepping. The 40 copies run as 10 decks of 4 (seeds 1400 to 1409): 0.6 s
a copy. The whole reference still costs about 28 s of the script's
33 s of user CPU at tt (run alone); the model's own runs (op run 2 s,
three block decks 2.5 s, four noise decks 2 s) about 6 s. Not mended: the
budget of about 20 s a corner is missed by the whole circuit's 40 copies.
