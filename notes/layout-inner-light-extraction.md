# layout: inner_light lost 23 deg to the first drawing of the merged cells

What failed: `signoff sim signoff/ensmill.toml inner_light --corner
ss_cold` on the extracted core: 35.80 deg (limit 45), against 58.75 deg on
the schematic (--schematic). loop_heavy was unhurt (69.94 against 70.00).

Cause: the schematic carries no wire loads any more, and the inner light
loop (about 35 MHz) is sensitive to a few fF on v2, vx and v3. Found by
rerunning the bench's deck with extracted capacitors taken out one net at a
time (build/lay2/exp, diagnostics only): keeping only the MIM arrays' own
parasitics (CSMC's metal3 bottom plates on v3, 81 fF; Cz's on z2, 27.5 fF;
their plate-to-plate fringes, parallel to the caps) gives 55.8 deg, so the
arrays cost about 3 deg and the wiring the rest. Of the wiring, v2 was
worst (17.6 fF at L8, 11 deg: its track ran to Rz at the far end of the
string), then vx, v3, and couplings of a few fF between adjacent tracks of
v2, v3, vx, v1 (1 to 2 deg each).

Fix (L7 to L15 in notes/attempts-layout.md): Rz folded and moved into the
top row beside P2, with N2L and N3 under them (v2 20.8 -> 8.7 fF); Cz
between C1 and CSMC and MIM top plates dropped from the strap's near end
(v3's track 254 -> 119 um); quiet tracks between the inner loop's nodes;
tracks and drops 0.3 um, pitch 0.75 um. inner_light 45.65 deg at ss_cold
(47.20 at tt, schematic 59.28). What is left is not for the layout alone:
the schematic sizes the inner loop with no capacitance on v2, vx, v3 at
all, and the arrays' bottom plates alone take 3 deg.
