# layout: the bare load's switch shorted its gate to vss

What failed: LVS on the first drawing of the bare load (XSW as one
nfet_01v8 of two fingers, 5/0.15 nf 2): "the ports vss and sel_bare are
shorted" (signoff extract signoff/ensmill_core.toml ensmill_core).

Cause: at l = 0.15 the kit's generator has no room for a row of poly
contacts and alternates them: one finger's gate contact on top, the
other's at the bottom. mos_wire joins every gate contact with one metal1
rectangle from the lowest to the highest, which then covered the drain
and source stripes (the source is strapped to the body ring, vss).

Fix: the switch drawn as two single-finger devices of 5/0.15 (XSWa, XSWb,
gate contacts on top); LVS merges them into the schematic's m=2. LVS
match, DRC 0 in both decks.
