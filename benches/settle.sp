* settle: ensmill's settling, heavy range, 20 kOhm // 100 pF, inp stepped
* 0.8 -> 1.2 V, recorded 22 us after the step (over 10 tau_h). The step is
* what a chip's DAC gives: a 20 ns linear edge at 2 us from a source of
* 5 kOhm (the signal's own source resistance, into the pair's gates). Two
* copies on the one input: the load returned to 0.9 V (xmid) and to ground
* (xgnd, the user's usual case; second review, case 1).
* Figures: settle_mid_us and settle_gnd_us, the time from the step to the
* last exit from +-2 mV of the final value (the value at the record's end),
* and settle_us, the worse of the two (the row settle_heavy). The light
* range on its 20 pF load settles beside them on the same input (two more
* copies, heavy tied low; no row, a figure for the datasheet):
* settle_light_mid_us, settle_light_gnd_us and settle_light_us.
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include cells/ensmill.spice

Vdd vdd 0 {vdd}
Vsrc src 0 pwl(0 0.8 2u 0.8 2.02u 1.2)
Rsrc src inp 5k
XMID vdd 0 inp outm vdd 0 ensmill
RLM outm retm 20k
CLM outm retm 100p
Vretm retm 0 0.9
XGND vdd 0 inp outg vdd 0 ensmill
RLG outg 0 20k
CLG outg 0 100p
XLMID vdd 0 inp olm 0 0 ensmill
RLLM olm retm 20k
CLLM olm retm 20p
XLGND vdd 0 inp olg 0 0 ensmill
RLLG olg 0 20k
CLLG olg 0 20p

.save v(outm) v(outg) v(xmid.xamp.nbias) v(xgnd.xamp.nbias)
.save v(olm) v(olg) v(xlmid.xamp.nbias) v(xlgnd.xamp.nbias)

.control
set num_threads=1
* from the op at inp = 0.8 V; a 5 ns step at most resolves the 2 mV band
tran 5n 24u 0 5n
let last = length(time) - 1
* an op in a bias's zero-current state is no measurement: it fails the row
let nbm = v(xmid.xamp.nbias)[last]
let nbg = v(xgnd.xamp.nbias)[last]
* last exit from +-2 mV of the final value, from the step at 2 us
let em = abs(v(outm) - v(outm)[last]) gt 2m
let eg = abs(v(outg) - v(outg)[last]) gt 2m
let sm = (vecmax(time * em) - 2u) * 1e6
let sg = (vecmax(time * eg) - 2u) * 1e6
if nbm < 0.4
  echo "bias off in xmid"
  let sm = 1e3
end
if nbg < 0.4
  echo "bias off in xgnd"
  let sg = 1e3
end
let sw = sm
if sg > sm
  let sw = sg
end
echo "settle_mid_us = $&sm"
echo "settle_gnd_us = $&sg"
echo "settle_us = $&sw"
* the light range, as above
let lnm = v(xlmid.xamp.nbias)[last]
let lng = v(xlgnd.xamp.nbias)[last]
let elm = abs(v(olm) - v(olm)[last]) gt 2m
let elg = abs(v(olg) - v(olg)[last]) gt 2m
let slm = (vecmax(time * elm) - 2u) * 1e6
let slg = (vecmax(time * elg) - 2u) * 1e6
if lnm < 0.4
  echo "bias off in xlmid"
  let slm = 1e3
end
if lng < 0.4
  echo "bias off in xlgnd"
  let slg = 1e3
end
let slw = slm
if slg > slm
  let slw = slg
end
echo "settle_light_mid_us = $&slm"
echo "settle_light_gnd_us = $&slg"
echo "settle_light_us = $&slw"
.endc
.end
