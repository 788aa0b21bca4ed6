buffer: the whole circuit from a supply ramp, then a 0.8-1.2-0.8 V triangle
* Ten ensmill, all from power-up with uic (nothing starts from an
* operating point): heavy range on 20 kOhm // 100 pF and light range on
* 20 kOhm // 20 pF; supply ramps of 10 us and 1 ms from 0 (F8); the load
* returned to 0.9 V and to ground (second review, case 1). The light
* copies leave heavy and bare open: their weak pull-downs must select light (F7).
* Two copies of the bare range (bare tied to its supply) on 20 kOhm // 5 pF:
* the 10 us ramp with the load to ground, the 1 ms ramp to 0.9 V.
* Once every supply is up, the source src runs 0.8 -> 1.2 -> 0.8 V, 20 us
* a side, into inp through 5 kOhm (the signal's source resistance).
* err_mv: the largest |out - src| over the triangle and 5 us after it, worst
* of the eight. Also the range selects at the rails in each range (F9).
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include cells/ensmill.spice

* supplies: 10 us and 1 ms ramps from 0 to the corner's vdd
vfast vf 0 pwl(0 0 10u {vdd})
vslow vs 0 pwl(0 0 1m {vdd})
* the triangle starts at 1.1 ms, when both supplies have long been up
vin src 0 pwl(0 0.8 1.1m 0.8 1.12m 1.2 1.14m 0.8)
rsrc src inp 5k
vmid mid 0 0.9

* heavy range (heavy tied to its supply), load to 0.9 V and to ground
xhf9 vf 0 inp ohf9 vf 0 ensmill
rhf9 ohf9 mid 20k
chf9 ohf9 0 100p
xhfg vf 0 inp ohfg vf 0 ensmill
rhfg ohfg 0 20k
chfg ohfg 0 100p
xhs9 vs 0 inp ohs9 vs 0 ensmill
rhs9 ohs9 mid 20k
chs9 ohs9 0 100p
xhsg vs 0 inp ohsg vs 0 ensmill
rhsg ohsg 0 20k
chsg ohsg 0 100p
* light range: heavy and bare left open (the pull-downs' default)
xlf9 vf 0 inp olf9 nlf9 blf9 ensmill
rlf9 olf9 mid 20k
clf9 olf9 0 20p
xlfg vf 0 inp olfg nlfg blfg ensmill
rlfg olfg 0 20k
clfg olfg 0 20p
xls9 vs 0 inp ols9 nls9 bls9 ensmill
rls9 ols9 mid 20k
cls9 ols9 0 20p
xlsg vs 0 inp olsg nlsg blsg ensmill
rlsg olsg 0 20k
clsg olsg 0 20p
* bare range: bare tied to its supply, heavy to 0 V
xbfg vf 0 inp obfg 0 vf ensmill
rbfg obfg 0 20k
cbfg obfg 0 5p
xbs9 vs 0 inp obs9 0 vs ensmill
rbs9 obs9 mid 20k
cbs9 obs9 0 5p

.save v(src) v(vf) v(vs) v(ohf9) v(ohfg) v(ohs9) v(ohsg) v(olf9) v(olfg) v(ols9) v(olsg) v(obfg) v(obs9)
.save v(xhs9.xamp.sel_light) v(xhs9.xamp.sel_light_b) v(xls9.xamp.sel_light) v(xls9.xamp.sel_light_b) v(nls9)
.save v(xhs9.xamp.sel_bare) v(xls9.xamp.sel_bare) v(xbs9.xamp.sel_light) v(xbs9.xamp.sel_light_b) v(xbs9.xamp.sel_bare) v(bls9)

.control
set num_threads=1
tran 10n 1.145m 1.09m 20n uic
let win = (time ge 1.1m) & (time le 1.145m)
* each copy's largest error in mV: heavy f9 fg s9 sg, light f9 fg s9 sg,
* then bare fg s9
let e = unitvec(10)
let e[0] = 1000 * vecmax(win * abs(v(ohf9) - v(src)))
let e[1] = 1000 * vecmax(win * abs(v(ohfg) - v(src)))
let e[2] = 1000 * vecmax(win * abs(v(ohs9) - v(src)))
let e[3] = 1000 * vecmax(win * abs(v(ohsg) - v(src)))
let e[4] = 1000 * vecmax(win * abs(v(olf9) - v(src)))
let e[5] = 1000 * vecmax(win * abs(v(olfg) - v(src)))
let e[6] = 1000 * vecmax(win * abs(v(ols9) - v(src)))
let e[7] = 1000 * vecmax(win * abs(v(olsg) - v(src)))
let e[8] = 1000 * vecmax(win * abs(v(obfg) - v(src)))
let e[9] = 1000 * vecmax(win * abs(v(obs9) - v(src)))
let err = vecmax(e)
let eh = vecmax(e[0,3])
let el = vecmax(e[4,7])
let eb = vecmax(e[8,9])
echo "err_mv = $&err"
echo "err_heavy_mv = $&eh"
echo "err_light_mv = $&el"
echo "err_bare_mv = $&eb"
print e
* range selects and the open pins, at the end of the run (1 ms ramp)
let n = length(time) - 1
let s1 = v(xhs9.xamp.sel_light)[n]
let s2 = v(xhs9.xamp.sel_light_b)[n]
let s3 = v(xls9.xamp.sel_light)[n]
let s4 = v(xls9.xamp.sel_light_b)[n]
let s5 = v(nls9)[n]
echo "sel_light_heavy_v = $&s1"
echo "sel_light_b_heavy_v = $&s2"
echo "sel_light_light_v = $&s3"
echo "sel_light_b_light_v = $&s4"
echo "heavy_open_v = $&s5"
let s6 = v(xhs9.xamp.sel_bare)[n]
let s7 = v(xls9.xamp.sel_bare)[n]
let s8 = v(xbs9.xamp.sel_light)[n]
let s9 = v(xbs9.xamp.sel_light_b)[n]
let s10 = v(xbs9.xamp.sel_bare)[n]
let s11 = v(bls9)[n]
echo "sel_bare_heavy_v = $&s6"
echo "sel_bare_light_v = $&s7"
echo "sel_light_bare_v = $&s8"
echo "sel_light_b_bare_v = $&s9"
echo "sel_bare_bare_v = $&s10"
echo "bare_open_v = $&s11"
.endc
.end
