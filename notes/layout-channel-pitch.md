# layout: met3 spacing at a 0.6 um track pitch (and at a 2 um device gap)

What failed: DRC, m3.2 (KLayout, 1) and met3.2 (Magic, 10) with the track
pitch at 0.6 um; m3.2 (9) and met3.2 (68) with GAP at 2 um (signoff run
signoff/ensmill_core.toml --only drc).

Cause: a top-row drop and a bottom-row drop may share an x when their
tracks do not cross; their via2 pads (metal3, 0.4 um) then sit one pitch
apart, 0.2 um at 0.6. At GAP 2 um a device's body and source drops (right
of its box) come within 0.3 um of the next device's gate drop.

Fix: pitch 0.75 um (0.35 um between such pads) and GAP back at 3 um. The
lower channel (0.75 against 1 um) still gave inner_light 44.93 -> 45.65 deg
at ss_cold on the extraction; GAP 2 gave only 0.08 deg more.
