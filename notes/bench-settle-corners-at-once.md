# config: several corners in one signoff sim stopped on ensmill_range

What failed: `signoff sim signoff/ensmill.toml settle --corner tt,ss_cold`
(and offset the same way) stopped with "SIGNOFF ERROR: schematic of
ensmill_range: there is no file cells/ensmill_range.spice"; one corner at a
time ran.

Cause: the configuration gave the generated range netlist under the
[[cell]] key `netlist`; where a row runs at corners of more than one vdd,
the check that a deck's supplies follow {vdd} reads each cell's ports from
its schematic, which for ensmill_range then fell back to the [library]
pattern cells/{cell}.spice.

Fix: the [[cell]] entry names the generated file as the cell's `schematic`
(signoff/ensmill.toml); settle then ran at tt and ss_cold in one call. No
file was added under cells/.
