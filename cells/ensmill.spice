* ensmill: the unity-gain output buffer, inn tied to out (pins vdd vss inp
* out heavy). heavy = 1: heavy range (100 pF); 0 or open: light range (20 pF).
* The decks .include the leaf cells and cells/ensmill_amp.spice first.
.subckt ensmill vdd vss inp out heavy
XAMP vdd vss inp out out heavy ensmill_amp
.ends ensmill
