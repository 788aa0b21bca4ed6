* supply: ensmill's idle supply current, heavy range, inp = 0.9 V, load
* 20 kOhm // 100 pF returned to 0.9 V. The top is built from the leaf cells
* (as ensmill_amp wires them) so that the bias has its own ammeter on vdd.
* Figures: idd_ua (mean supply current, 10 to 20 us, less the load current)
* and ibias_ua (the bias block's own share: a dead bias would pass idd, F11).
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include cells/ensmill.spice

* From the op at full vdd, not a ramp from 0 V: at ss the range logic's
* pull-down (nfet_01v8 0.42/20) has no operating point at zero bias, so a
* ramp (uic or op at 0 V) fails at its first time point. The start-up from
* a ramp is the startup bench's; here ibias_ua shows that the bias runs.
Vdd vdd 0 {vdd}
Vib vdd vb 0
Vir vdd vr 0
Vic vdd vc 0
* heavy tied to vdd: the range logic's pull-down draws from it
Vih vdd heavy 0
XBIAS vb 0 nbias pbias ensmill_bias
XRNG  vr 0 heavy 0 sel_light sel_light_b sel_bare ensmill_range
XCORE vc 0 inp out out nbias pbias sel_light sel_light_b sel_bare vx vx ensmill_core
Vinp inp 0 0.9

* load 20 kOhm // 100 pF to a 0.9 V return; i(vret) is the current it sources
RL out ret 20k
CL out ret 100p
Vret ret 0 0.9

.save i(vdd) i(vib) i(vret)

.control
set num_threads=1
tran 20n 20u 0 20n
* uniform time step, so that the mean of the samples is the time average
linearize i(vdd) i(vib) i(vret)
let w = time ge 10u
* vdd's current into the circuit less what the load draws through it
let idd = (-i(vdd) - i(vret)) * 1e6
let ib = i(vib) * 1e6
let idd_m = mean(idd * w) / mean(w)
let ib_m = mean(ib * w) / mean(w)
* a bias in its zero-current state (about 0.05 uA; 11 uA at ss, -40 C
* running) is no measurement: it fails the row
if ib_m < 5
  echo "bias off"
  let idd_m = 1e6
end
echo "idd_ua = $&idd_m"
echo "ibias_ua = $&ib_m"
.endc
.end
