* overload: recovery from an input outside the signal range (fresh review
* N8). Four ensmill from a 10 us supply ramp with uic: heavy on
* 20 kOhm // 100 pF and light on 20 kOhm // 20 pF, each returned to 0.9 V
* and to ground. The source holds inp at 0 V (a DAC in reset) until 40 us,
* then steps to 0.8 V (20 ns edge, 5 kOhm source). Figures: recover_us, the
* worst time from the step to the last exit from +-2 mV of 0.8 V's final
* value, and low_mv, the worst |out - 0 V| just before the step (how far the
* output follows the input below the range).
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include cells/ensmill.spice

vsup vs 0 pwl(0 0 10u {vdd})
vsrc src 0 pwl(0 0 40u 0 40.02u 0.8)
rsrc src inp 5k
vmid mid 0 0.9
xh9 vs 0 inp oh9 vs 0 ensmill
rh9 oh9 mid 20k
ch9 oh9 0 100p
xhg vs 0 inp ohg vs 0 ensmill
rhg ohg 0 20k
chg ohg 0 100p
xl9 vs 0 inp ol9 0 0 ensmill
rl9 ol9 mid 20k
cl9 ol9 0 20p
xlg vs 0 inp olg 0 0 ensmill
rlg olg 0 20k
clg olg 0 20p
.save v(src) v(oh9) v(ohg) v(ol9) v(olg)

.control
set num_threads=1
tran 5n 70u 0 5n uic
let last = length(time) - 1
let rec = 0
let low = 0
foreach o oh9 ohg ol9 olg
  let e = abs(v($o) - v($o)[last]) gt 2m
  let r = (vecmax(time * e) - 40u) * 1e6
  if r > rec
    let rec = r
  end
  let pre = (time ge 39u) & (time le 40u)
  let l = 1000 * vecmax(pre * abs(v($o)))
  if l > low
    let low = l
  end
end
echo "recover_us = $&rec"
echo "low_mv = $&low"
.endc
.end
