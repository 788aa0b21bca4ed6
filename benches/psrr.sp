* psrr: ensmill's DC power-supply rejection, heavy range, inp = 1.0 V, load
* 20 kOhm // 100 pF returned to 0.9 V. AC 1 on vdd alone (the heavy pin,
* tied to vdd, follows it, as in use). Figure: psrr_db = -20 log10
* |v(out) / v(vdd)| at 10 Hz.
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include cells/ensmill.spice

Vdd vdd 0 dc {vdd} ac 1
Vinp inp 0 1.0
XDUT vdd 0 inp out vdd 0 ensmill
RL out ret 20k
CL out ret 100p
Vret ret 0 0.9

.save v(out) v(vdd) v(xdut.xamp.nbias)

.control
set num_threads=1
op
* an op in the bias's zero-current state is no measurement
let nb = v(xdut.xamp.nbias)
set nbias = $&nb
ac lin 1 10 10
let psrr = -db(v(out) / v(vdd))
if $nbias < 0.4
  echo "bias off in op"
  let psrr = 0
end
let p = real(psrr)
echo "psrr_db = $&p"
.endc
.end
