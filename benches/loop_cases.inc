* loop_cases: the per-case fixtures of the loop benches, one line a case
* (.included by loop_heavy, loop_light, loop_safe, loop_mid, inner_heavy and
* inner_light after the leaf cells and ensmill_amp).
*
* loop_case: ensmill_amp with its outer loop broken at inn (Vz: inn follows
* out at DC, ac 1 between them) and its load, 20 kOhm to the return ret and
* cl to ground (0.9 V is an AC ground too). Ports as top-level nets so the
* deck reads v(out) and v(inn) by their own names.
.subckt loop_case vdd inp inn out ret heavy bare cl=100p
XA vdd 0 inp inn out heavy bare ensmill_amp
Vz inn out dc 0 ac 1
RL out ret 20k
CL out 0 {cl}
.ends loop_case

* inner_case: the whole circuit built from the leaf cells with the inner
* Miller loop's two ends apart, vx (vxa) and the string's end vxc (vxb), and
* out tied to inn; its own bias and range logic, so that no injection reaches
* another case; the load as in loop_case. The break itself (Vs, Iinj) stays
* in the deck, where the double injection alters it.
.subckt inner_case vdd inp out vxa vxb ret heavy bare cl=100p
XB vdd 0 nb pb ensmill_bias
XR vdd 0 heavy bare sl slb sb ensmill_range
XC vdd 0 inp out out nb pb sl slb sb vxa vxb ensmill_core
RL out ret 20k
CL out 0 {cl}
.ends inner_case
