* ensmill: the unity-gain output buffer, inn tied to out (pins vdd vss inp
* out heavy bare). The range pins, each with a weak pull-down:
*   heavy bare
*     0    0    light (20 pF; open pins read 0 0): stable on any load from 15 pF up
*     1    0    heavy (100 pF)
*     0    1    bare  (5 pF; 2 to 20 pF): the light string with 17 pF inside
*     1    1    bare: the one range stable on every load
* The decks .include the leaf cells and cells/ensmill_amp.spice first.
.subckt ensmill vdd vss inp out heavy bare
XAMP vdd vss inp out out heavy bare ensmill_amp
.ends ensmill
