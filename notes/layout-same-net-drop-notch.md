# layout: two vdd drops of opposite rows too close on their track

What failed: DRC on L21 (notes/attempts-layout.md): 2 m2.2 and 1 m3.2 in
KLayout's deck, 4 met2.2 and 3 met3.2 in Magic's, all at x = 83.3 um on
vdd's track (`signoff run signoff/ensmill_core.toml --only drc`).

Cause: the clamp follower's drain (bottom row) and C1's top plate (top
row) both drop to vdd's track, 0.435 um apart; their 0.4 um via2 pads and
metal3 ends leave a notch under the spacing rules. The top row's placement
cleared drops of other nets only (`conflicts` skipped a drop of the same
net), and the longer mirror resistors had brought the two together.

Fix: `conflicts` clears drops of the other row of the same net too
(DSEP 0.8 um); C1 moved 0.5 um right. DRC 0 in both decks since L22.
