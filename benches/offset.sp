* offset: ensmill's input-referred offset, out - inp, heavy range, load
* 20 kOhm // 100 pF returned to 0.9 V. One value per run: the tool draws the
* mismatch samples and takes |mean| + 3 sigma. Figures: offset_mv at
* inp = 1.0 V and offset_1v2_mv at 1.2 V (the pair's least headroom, F10).
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include cells/ensmill.spice

Vdd vdd 0 {vdd}
Vinp inp 0 1.0
XDUT vdd 0 inp out vdd ensmill
RL out ret 20k
CL out ret 100p
Vret ret 0 0.9

.save v(out) v(inp) v(xdut.xamp.nbias)

.control
set num_threads=1
op
* an op in the bias's zero-current state (nbias 0.73 V at tt) is no
* measurement: it fails the row, as in the startup bench
let o10 = (v(out) - v(inp)) * 1e3
if v(xdut.xamp.nbias) < 0.4
  echo "bias off in op at 1.0 V"
  let o10 = 1e3
end
echo "offset_mv = $&o10"
* the source alone changes: the run keeps its sample's mismatch
alter vinp dc=1.2
op
let o12 = (v(out) - v(inp)) * 1e3
if v(xdut.xamp.nbias) < 0.4
  echo "bias off in op at 1.2 V"
  let o12 = 1e3
end
echo "offset_1v2_mv = $&o12"
.endc
.end
