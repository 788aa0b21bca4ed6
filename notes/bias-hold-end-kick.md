# bias: the end of the hold kicked nbias and pbias

What failed: the draft of the filtered line (N4 in notes/attempts-noise.md:
replica MPR/MCR into nbias through one switch, its diode MNR on nbias
through another, both 4/0.5 lvt on h) gave start_us 25.2 us at ss_cold and
26.8 us at ss_hot (startup bench, `signoff sim signoff/ensmill.toml startup
-j 2`). At the hold's end nbias fell 2.4 mV within 0.16 us (ss_cold) and nl
dipped 24 mV; RF (917 kOhm) with CF (20 pF) took the 4 % of unit current
back with a time constant of about 18 us. A later try (N7) that cut the
replica off by pulling MPR's gate from pm to vdd moved the pbias copy 8 %
for about 0.2 us at ss_cold; that kick set its start_us (5.6 us).

Cause: two switches on the 20 pF node open at slightly different instants
(the source's and the diode's); by arithmetic, the diode's 15 uA alone for
3.5 ns moves 20 pF by 2.6 mV; turning the replica off while its gates are
still the loop's (pm, pc) dumps its channel charge (MCR alone is 128 um2 of
gate) into the loop, which kicks nl and pbias.

Fix: the replica drives its own diode node qr and one switch XSW joins qr to
nbias; the replica's gates reach pm and pc through small switches (XGP, XGC)
that open with XSW on h, and only then (hd, two inverters later) are the
gates pulled to vdd. At the hold's end nbias stays within 0.01 mV of nl and
the unit currents within 0.32 % (nbias) and 0.45 % (pbias) of final on the
10 us ramp (N11, five corners).
