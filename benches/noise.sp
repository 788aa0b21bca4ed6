* noise: ensmill's input-referred noise at 100 kHz (.noise), heavy range,
* load 20 kOhm // 100 pF returned to 0.9 V, inp = 1.0 V. The loop is closed
* at unity gain: input-referred = output noise / |gain|, as ngspice's
* inoise_spectrum gives. Figures: noise_nv (nV/rtHz) and the share of the
* compensation string XR1..XR5 (heavy: all five in series): noise_rc_nv,
* its input-referred part, and noise_rc_pct, its part of the noise power.
* The res_high_po models are plain R elements (rhead, rbody), noisy by
* default: their thermal parts are in the noise1 plot, non-zero.
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include cells/ensmill.spice

Vdd vdd 0 {vdd}
Vinp inp 0 dc 1.0 ac 1
XDUT vdd 0 inp out vdd ensmill
RL out ret 20k
CL out ret 100p
Vret ret 0 0.9

* no .save: a .save list drops the per-device parts from the noise plot
* (one frequency point, so the plot is small)

.control
set num_threads=1
* an op in the bias's zero-current state is no measurement: it fails the row
op
let nb = v(xdut.xamp.nbias)
set nbias = $&nb
* default solver (sparse): not KLU for .noise
noise v(out) vinp lin 1 100k 100k 1
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let n_nv = inoise_spectrum * 1e9
* the five segments' rhead and rbody, as output noise power
* (a variable's name runs on over '.': the suffixes are variables too)
set seg = onoise_r.xdut.xamp.xcore.xcmp.xr
set rh = ".rhead"
set rb = ".rbody"
let rc2 = 0
foreach k 1 2 3 4 5
  let rc2 = rc2 + $seg$k$rh^2 + $seg$k$rb^2
end
let rc_nv = sqrt(rc2) / gain * 1e9
let rc_pct = 100 * rc2 / onoise_spectrum^2
if $nbias < 0.4
  echo "bias off in op"
  let n_nv = 1e6
end
echo "noise_nv = $&n_nv"
echo "noise_rc_nv = $&rc_nv"
echo "noise_rc_pct = $&rc_pct"
.endc
.end
