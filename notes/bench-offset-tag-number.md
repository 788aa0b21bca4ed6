# offset bench: the six conditions' figures printed under the wrong names

What failed: the offset bench printed off_0_v09_mv, off_1_v09_mv twice and
off_1_gnd_mv twice in place of off_0v8_v09_mv, off_1v0_v09_mv, ...; the six
project rows at 300 samples (offset300_*) read "not measured" (signoff sim
... offset --samples 300, tt).

Cause: the deck builds each name from a control-language variable, and
`set tag = 0v8` stores the number 0 (ngspice reads a leading number and
drops the rest), 1v0 and 1v2 both 1.

Fix: the tags are quoted (`set tag = "0v8"`), which keeps them as words;
the bench now prints the six names (signoff sim ... offset --corner tt
--samples 0).
