* settle_bare: ensmill's settling, bare range (bare at vdd, heavy at 0 V), on
* its nominal load 20 kOhm // 5 pF, inp stepped 0.8 -> 1.2 V, recorded 22 us
* after the step. The step is the settle bench's: a 20 ns linear edge at
* 2 us from a source of 5 kOhm. Two copies on the one input: the load
* returned to 0.9 V (xmid) and to ground (xgnd). Figures: settle_mid_us and
* settle_gnd_us, the time from the step to the last exit from +-2 mV of the
* final value (the value at the record's end), and settle_us, the worse of
* the two (the row settle_bare). Two more copies on the same input give the
* least load's figures (no row, for the datasheet): 20 kOhm // 2 pF to
* ground (settle_2p_us) and 2 pF alone (settle_open_us).
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include cells/ensmill.spice

Vdd vdd 0 {vdd}
Vsrc src 0 pwl(0 0.8 2u 0.8 2.02u 1.2)
Rsrc src inp 5k
Vretm retm 0 0.9
* heavy = 0 V, bare = vdd: the bare range
XMID vdd 0 inp outm 0 vdd ensmill
RLM outm retm 20k
CLM outm retm 5p
XGND vdd 0 inp outg 0 vdd ensmill
RLG outg 0 20k
CLG outg 0 5p
X2P vdd 0 inp o2p 0 vdd ensmill
RL2 o2p 0 20k
CL2 o2p 0 2p
XOPN vdd 0 inp oop 0 vdd ensmill
CLO oop 0 2p

.save v(outm) v(outg) v(o2p) v(oop)
.save v(xmid.xamp.nbias) v(xgnd.xamp.nbias) v(x2p.xamp.nbias) v(xopn.xamp.nbias)

.control
set num_threads=1
* from the op at inp = 0.8 V; a 5 ns step at most resolves the 2 mV band
tran 5n 24u 0 5n
let last = length(time) - 1
* an op in a bias's zero-current state is no measurement: it fails the row
foreach k xmid xgnd x2p xopn
  let nb = v({$k}.xamp.nbias)[last]
  if nb < 0.4
    echo "bias off in $k"
  end
end
* last exit from +-2 mV of the final value, from the step at 2 us
let em = abs(v(outm) - v(outm)[last]) gt 2m
let eg = abs(v(outg) - v(outg)[last]) gt 2m
let e2 = abs(v(o2p) - v(o2p)[last]) gt 2m
let eo = abs(v(oop) - v(oop)[last]) gt 2m
let sm = (vecmax(time * em) - 2u) * 1e6
let sg = (vecmax(time * eg) - 2u) * 1e6
let s2 = (vecmax(time * e2) - 2u) * 1e6
let so = (vecmax(time * eo) - 2u) * 1e6
if v(xmid.xamp.nbias)[last] < 0.4
  let sm = 1e3
end
if v(xgnd.xamp.nbias)[last] < 0.4
  let sg = 1e3
end
if v(x2p.xamp.nbias)[last] < 0.4
  let s2 = 1e3
end
if v(xopn.xamp.nbias)[last] < 0.4
  let so = 1e3
end
let sw = sm
if sg > sm
  let sw = sg
end
echo "settle_mid_us = $&sm"
echo "settle_gnd_us = $&sg"
echo "settle_us = $&sw"
echo "settle_2p_us = $&s2"
echo "settle_open_us = $&so"
.endc
.end
