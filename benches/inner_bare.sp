* inner_bare: margin of the inner Miller loop, bare range (bare at vdd, heavy
* at 0 V: the light range's string with the internal load switched in), with
* the outer loop closed (inn tied to out), broken where the string's end vxc
* meets vx as in inner_light (Middlebrook's double injection):
*   run 1, Vs ac 1:   Tv = -v(vxb)/v(vxa)
*   run 2, Iinj ac 1: Ti = -i(Vs)/(i(Vs) + 1), i(Vs) from vxb through Vs to vxa
*   T = (Tv Ti - 1)/(Tv + Ti + 2)
* The margin that counts is at the upper, falling crossing; the extractor
* takes the least over all crossings. Nine copies, each with its own bias
* and range logic: the nominal load 20 kOhm // 5 pF at inp = 0.8, 1.0,
* 1.2 V, returned to 0.9 V (v09_*) and to ground (gnd_*), and the least load
* 2 pF alone (open_*, no resistor: the case design review S5 found at
* 44.8 deg) at the same inputs. Loads of 10 to 20 pF read 1 to 3 deg more
* than 5 pF (scratch runs on the extracted core with a 4-unit load, five
* corners: notes/bare-range-levers.md), so the
* window's worst is in these nine. Each case writes T as 't' to CASE.raw;
* the post script prints pm_deg and ugf_mhz (the upper crossing), the worst
* over the nine, and pm_r_deg, pm_open_deg, the worst of each load.
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include benches/loop_cases.inc

Vdd vdd 0 {vdd}
* load returns and inputs
Vret v09 0 0.9
Vi08 in08 0 0.8
Vi10 in10 0 1.0
Vi12 in12 0 1.2

* heavy = 0 V, bare = vdd selects the bare range. Per case: inner_case (benches/loop_cases.inc:
* the circuit, out tied to inn, the load) and the break (Vs with DC closed,
* Iinj with no DC).
X_v09_0v8 vdd in08 o_v09_0v8 vxa_v09_0v8 vxb_v09_0v8 v09 0 vdd inner_case cl=5p
Vs_v09_0v8 vxb_v09_0v8 vxa_v09_0v8 dc 0 ac 1
Iinj_v09_0v8 0 vxa_v09_0v8 dc 0 ac 0

X_v09_1v0 vdd in10 o_v09_1v0 vxa_v09_1v0 vxb_v09_1v0 v09 0 vdd inner_case cl=5p
Vs_v09_1v0 vxb_v09_1v0 vxa_v09_1v0 dc 0 ac 1
Iinj_v09_1v0 0 vxa_v09_1v0 dc 0 ac 0

X_v09_1v2 vdd in12 o_v09_1v2 vxa_v09_1v2 vxb_v09_1v2 v09 0 vdd inner_case cl=5p
Vs_v09_1v2 vxb_v09_1v2 vxa_v09_1v2 dc 0 ac 1
Iinj_v09_1v2 0 vxa_v09_1v2 dc 0 ac 0

X_gnd_0v8 vdd in08 o_gnd_0v8 vxa_gnd_0v8 vxb_gnd_0v8 0 0 vdd inner_case cl=5p
Vs_gnd_0v8 vxb_gnd_0v8 vxa_gnd_0v8 dc 0 ac 1
Iinj_gnd_0v8 0 vxa_gnd_0v8 dc 0 ac 0

X_gnd_1v0 vdd in10 o_gnd_1v0 vxa_gnd_1v0 vxb_gnd_1v0 0 0 vdd inner_case cl=5p
Vs_gnd_1v0 vxb_gnd_1v0 vxa_gnd_1v0 dc 0 ac 1
Iinj_gnd_1v0 0 vxa_gnd_1v0 dc 0 ac 0

X_gnd_1v2 vdd in12 o_gnd_1v2 vxa_gnd_1v2 vxb_gnd_1v2 0 0 vdd inner_case cl=5p
Vs_gnd_1v2 vxb_gnd_1v2 vxa_gnd_1v2 dc 0 ac 1
Iinj_gnd_1v2 0 vxa_gnd_1v2 dc 0 ac 0

* 2 pF alone: the load's resistor from out to out carries nothing
X_open_0v8 vdd in08 o_open_0v8 vxa_open_0v8 vxb_open_0v8 o_open_0v8 0 vdd inner_case cl=2p
Vs_open_0v8 vxb_open_0v8 vxa_open_0v8 dc 0 ac 1
Iinj_open_0v8 0 vxa_open_0v8 dc 0 ac 0

X_open_1v0 vdd in10 o_open_1v0 vxa_open_1v0 vxb_open_1v0 o_open_1v0 0 vdd inner_case cl=2p
Vs_open_1v0 vxb_open_1v0 vxa_open_1v0 dc 0 ac 1
Iinj_open_1v0 0 vxa_open_1v0 dc 0 ac 0

X_open_1v2 vdd in12 o_open_1v2 vxa_open_1v2 vxb_open_1v2 o_open_1v2 0 vdd inner_case cl=2p
Vs_open_1v2 vxb_open_1v2 vxa_open_1v2 dc 0 ac 1
Iinj_open_1v2 0 vxa_open_1v2 dc 0 ac 0

.save v(vxa_v09_0v8) v(vxb_v09_0v8) i(vs_v09_0v8) v(vxa_v09_1v0) v(vxb_v09_1v0) i(vs_v09_1v0) v(vxa_v09_1v2) v(vxb_v09_1v2) i(vs_v09_1v2)
.save v(vxa_gnd_0v8) v(vxb_gnd_0v8) i(vs_gnd_0v8) v(vxa_gnd_1v0) v(vxb_gnd_1v0) i(vs_gnd_1v0) v(vxa_gnd_1v2) v(vxb_gnd_1v2) i(vs_gnd_1v2)
.save v(vxa_open_0v8) v(vxb_open_0v8) i(vs_open_0v8) v(vxa_open_1v0) v(vxb_open_1v0) i(vs_open_1v0) v(vxa_open_1v2) v(vxb_open_1v2) i(vs_open_1v2)
.save v(o_v09_0v8) v(o_v09_1v0) v(o_v09_1v2) v(o_gnd_0v8) v(o_gnd_1v0) v(o_gnd_1v2) v(o_open_0v8) v(o_open_1v0) v(o_open_1v2)

.control
set num_threads=1
* the operating point: out should sit at inp (echoed, not figures)
op
foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2 open_0v8 open_1v0 open_1v2
  let vo = v(o_$k)
  echo "operating point $k: out at $&vo V"
end
* 40 points a decade, 1 Hz to 1 GHz
* run 1: voltage injection
ac dec 40 1 1G
set vrun = $curplot
foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2 open_0v8 open_1v0 open_1v2
  let tv_$k = -v(vxb_$k) / v(vxa_$k)
end
* run 2: current injection
foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2 open_0v8 open_1v0 open_1v2
  alter @vs_{$k}[acmag]=0
  alter @iinj_{$k}[acmag]=1
end
ac dec 40 1 1G
foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2 open_0v8 open_1v0 open_1v2
  let tv = {$vrun}.tv_$k
  let ti = -i(vs_$k) / (i(vs_$k) + 1)
  let t = (tv * ti - 1) / (tv + ti + 2)
  write {$k}.raw t
end
.endc
.end
