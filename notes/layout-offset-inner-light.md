# layout: inner_light under 45 deg on the extraction of the offset revision

What failed: `signoff sim signoff/ensmill.toml inner_light --corner
ss_cold` on the extracted core of the offset revision's cells: 38.87 deg
at the first drawing (L19), 42.68 deg on the final one (L28), against
54.12 deg on the schematic (--schematic); at tt 44.54 (L26's drawing)
against 54.78. The limit is 45.

Cause: mostly the schematic. The offset revision took 4.6 deg off the
schematic (58.75 -> 54.12, ss_cold: the larger mirror's 24 um2 gates on
vx), and the layout costs about what it cost the last pass (13.1 deg at
L15, 11.4 deg at L28). First drawing: folding each mirror resistor in four
of 17 um made the top row 35 um longer, which put P2 35 um right of N2L
(v2 12.5 fF, was 8.7) and s3 at the far end of the folds; the mirror as
6/1 units of two fingers ran vx's drain strap over the source stripe (vx
26.6 fF, 8.8 of it to s4).

Fix (L20 to L28 in notes/attempts-layout.md): each mirror resistor in two
of 34 um, the four 1 um apart; mirror units 12/1, one finger; v2's and
vx's drops joined at the row's edge, one drop a row; N2L and N3 in the top
row beside P2 (v2 8.9 -> 7.4 fF, vx 24.8 -> 24.1 fF). What is left: v2's
7.4 fF is now mostly the devices' own metal (drain stripes, gate straps)
and vx carries 7.5 fF to s4 and 3.3 fF to s3 inside the mirror units (gate
poly and drain beside the source on its well), parallel to Cgs. The
layout cannot give 2.3 deg more at ss_cold; the inner loop's sizing on the
schematic has about 9 deg to spare for the drawn core and no longer has.
