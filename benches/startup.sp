* startup: ensmill_bias alone, from a supply ramp from 0 V (10 us, then 1 ms)
* to the corner's vdd. Loads as the core: an NMOS copy of 6 units
* (nfet_01v8 4/2, the unit of the core's sinks) on the filtered nbias and a
* PMOS copy of 12 units on pbias (the stage-3 source's gate).
* Figures: start_us (worst of both ramps and both outputs; 1000 where a ramp
* leaves the bias in its zero-current state), inbias_ua and ipbias_ua (unit
* currents, the lower of the two ramps), ibias_ua (the bias's supply current)
* and startup_ua (start-up branch, running), the higher of the two ramps.
.include cells/ensmill_bias.spice

.param tramp=10u
Vsup vdd 0 pwl(0 0 {tramp} {vdd})
* the bias's own supply current
Vib vdd vb 0
XDUT vb 0 nbias pbias ensmill_bias

* copies' drains held 0.6 V from their rails (less while vdd is under 0.6 V):
* fixed, so that the figures are the bias's, not the copies' output conductance
Bnd dn0 0 V=min(v(vdd), 0.6)
Bpd dp0 0 V=max(v(vdd) - 0.6, 0)
XLN dn nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vin dn0 dn 0
XLP dp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vip dp dp0 0

.save v(vdd) i(vin) i(vip) i(vib)
.save @m.xdut.xms1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xms3.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
tran 10n 60u 0 20n uic
set fast = $curplot
alterparam tramp=1m
reset
tran 500n 1.06m 0 500n uic
set slow = $curplot

set worst = 0
set inmin = 1e9
set ipmin = 1e9
set ibmax = 0
set sumax = 0
foreach p $fast $slow
  setplot $p
  let in = i(vin) / 6
  let ip = i(vip) / 12
  let last = length(time) - 1
  let inf = in[last]
  let ipf = ip[last]
  * vdd crosses 1.62 V: the last point below it (the ramp rises monotonically)
  let tx = vecmax(time * (v(vdd) lt 1.6199))
  * last exit from the +-2 % band about the final value
  let tn = vecmax(time * (abs(in - inf) gt 0.02 * abs(inf)))
  let tp = vecmax(time * (abs(ip - ipf) gt 0.02 * abs(ipf)))
  let st = tn - tx
  if tp > tn
    let st = tp - tx
  end
  if st < 0
    let st = 0
  end
  * a bias that never came up (zero-current state) fails the row
  if (inf < 2.5e-6) or (ipf < 2.5e-6)
    let st = 1e-3
  end
  let st_us = st * 1e6
  let in_ua = inf * 1e6
  let ip_ua = ipf * 1e6
  let ib_ua = i(vib)[last] * 1e6
  let su_ua = (abs(@m.xdut.xms3.msky130_fd_pr__pfet_01v8[id][last]) + abs(@m.xdut.xms1.msky130_fd_pr__nfet_01v8[id][last])) * 1e6
  if st_us > $worst
    set worst = $&st_us
  end
  if in_ua < $inmin
    set inmin = $&in_ua
  end
  if ip_ua < $ipmin
    set ipmin = $&ip_ua
  end
  if ib_ua > $ibmax
    set ibmax = $&ib_ua
  end
  if su_ua > $sumax
    set sumax = $&su_ua
  end
end

echo "start_us = $worst"
echo "inbias_ua = $inmin"
echo "ipbias_ua = $ipmin"
echo "ibias_ua = $ibmax"
echo "startup_ua = $sumax"
.endc
