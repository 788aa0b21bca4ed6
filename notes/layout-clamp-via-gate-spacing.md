# layout: v2's clamp failed DRC (met1.2) by its drain's via pad

What failed: .ci/run on a clean clone of f0cb610: signoff/ensmill_core.toml
DRC, "Metal1 spacing < 0.14um (met1.2)" (Magic, 8 shapes) and "m1.2"
(KLayout) at (115.0 to 115.2, 18.85 to 18.93), in v2's clamp XDV2. The
scratch layouts of the clamp had been checked by LVS and simulation only.

Cause: mos_wire puts a device's drain strap a quarter of the stripe below
its middle (toward the gate contacts) whenever the source needs a strap of
its own. On the clamp's 0.42 um stripe (metal1 from -0.055 to 0.365 um in
its cell) that put the drain's via1 pad (0.36 um tall) 0.085 um from the
gate contacts' metal1 (top at -0.215 um).

Fix: on a stripe under 1 um both straps stay at the stripe's middle (gap
0.19 um); every other device's stripe is 4 um or more and is drawn as
before (the extracted netlist's device order unchanged). `signoff run
signoff/ensmill_core.toml --only drc,lvs`: both pass; inner_light 46.09 deg
at ss_cold (46.10), mid_pm_heavy 58.50 (inner_light and loop_mid decks of
the whole run's ss_cold folders on the new extraction).
