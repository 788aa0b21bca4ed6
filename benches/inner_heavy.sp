* inner_heavy: margin of the inner Miller loop, heavy range, 20 kOhm // 100 pF
* (design-review F1), with the outer loop closed (inn tied to out). The
* loop runs mirror node vx -> v1 -> v2 -> v3 -> CSMC and string -> vx; it is
* broken where the string's end vxc meets vx, which ensmill_amp joins, so the
* top is built here from the leaf cells with vx (vxa) and vxc (vxb) as two
* nets. Middlebrook's double injection, as neither side of the break is of
* high impedance (vx is a diode node, the string a few tens of kOhm):
*   run 1, Vs ac 1:   Tv = -v(vxb)/v(vxa)
*   run 2, Iinj ac 1: Ti = -i(Vs)/(i(Vs) + 1), i(Vs) from vxb through Vs to vxa
*   T = (Tv Ti - 1)/(Tv + Ti + 2)
* The string's capacitor blocks DC, so T rises from low frequency at about
* +90 deg and crosses 0 dB twice; the margin that counts is at the upper,
* falling crossing, and the extractor takes the least over all crossings.
* Six copies, each with its own bias and range logic (so that no injection
* reaches another copy): inp = 0.8, 1.0, 1.2 V, the 20 kOhm returned to
* 0.9 V (v09_*) and to ground (gnd_*). Each case writes T as 't' to CASE.raw
* in the run folder; the post script (benches/ensmill_meas.py loop) prints
* pm_deg and ugf_mhz (the upper crossing), the worst over the six, and
* pm_v09_deg, pm_gnd_deg, the worst of each return. The 1 Hz gain (the
* extractor's dc_gain_db) means nothing here and is not printed.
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

* heavy = vdd selects the heavy range. Per case: inner_case (benches/loop_cases.inc:
* the circuit, out tied to inn, the load) and the break (Vs with DC closed,
* Iinj with no DC).
X_v09_0v8 vdd in08 o_v09_0v8 vxa_v09_0v8 vxb_v09_0v8 v09 vdd 0 inner_case cl=100p
Vs_v09_0v8 vxb_v09_0v8 vxa_v09_0v8 dc 0 ac 1
Iinj_v09_0v8 0 vxa_v09_0v8 dc 0 ac 0

X_v09_1v0 vdd in10 o_v09_1v0 vxa_v09_1v0 vxb_v09_1v0 v09 vdd 0 inner_case cl=100p
Vs_v09_1v0 vxb_v09_1v0 vxa_v09_1v0 dc 0 ac 1
Iinj_v09_1v0 0 vxa_v09_1v0 dc 0 ac 0

X_v09_1v2 vdd in12 o_v09_1v2 vxa_v09_1v2 vxb_v09_1v2 v09 vdd 0 inner_case cl=100p
Vs_v09_1v2 vxb_v09_1v2 vxa_v09_1v2 dc 0 ac 1
Iinj_v09_1v2 0 vxa_v09_1v2 dc 0 ac 0

X_gnd_0v8 vdd in08 o_gnd_0v8 vxa_gnd_0v8 vxb_gnd_0v8 0 vdd 0 inner_case cl=100p
Vs_gnd_0v8 vxb_gnd_0v8 vxa_gnd_0v8 dc 0 ac 1
Iinj_gnd_0v8 0 vxa_gnd_0v8 dc 0 ac 0

X_gnd_1v0 vdd in10 o_gnd_1v0 vxa_gnd_1v0 vxb_gnd_1v0 0 vdd 0 inner_case cl=100p
Vs_gnd_1v0 vxb_gnd_1v0 vxa_gnd_1v0 dc 0 ac 1
Iinj_gnd_1v0 0 vxa_gnd_1v0 dc 0 ac 0

X_gnd_1v2 vdd in12 o_gnd_1v2 vxa_gnd_1v2 vxb_gnd_1v2 0 vdd 0 inner_case cl=100p
Vs_gnd_1v2 vxb_gnd_1v2 vxa_gnd_1v2 dc 0 ac 1
Iinj_gnd_1v2 0 vxa_gnd_1v2 dc 0 ac 0

.save v(vxa_v09_0v8) v(vxb_v09_0v8) i(vs_v09_0v8) v(vxa_v09_1v0) v(vxb_v09_1v0) i(vs_v09_1v0) v(vxa_v09_1v2) v(vxb_v09_1v2) i(vs_v09_1v2)
.save v(vxa_gnd_0v8) v(vxb_gnd_0v8) i(vs_gnd_0v8) v(vxa_gnd_1v0) v(vxb_gnd_1v0) i(vs_gnd_1v0) v(vxa_gnd_1v2) v(vxb_gnd_1v2) i(vs_gnd_1v2)
.save v(o_v09_0v8) v(o_v09_1v0) v(o_v09_1v2) v(o_gnd_0v8) v(o_gnd_1v0) v(o_gnd_1v2)

.control
set num_threads=1
* the operating point: out should sit at inp (echoed, not figures)
op
foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2
  let vo = v(o_$k)
  echo "operating point $k: out at $&vo V"
end
* 40 points a decade, 1 Hz to 1 GHz
* run 1: voltage injection
ac dec 40 1 1G
set vrun = $curplot
foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2
  let tv_$k = -v(vxb_$k) / v(vxa_$k)
end
* run 2: current injection
foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2
  alter @vs_{$k}[acmag]=0
  alter @iinj_{$k}[acmag]=1
end
ac dec 40 1 1G
foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2
  let tv = {$vrun}.tv_$k
  let ti = -i(vs_$k) / (i(vs_$k) + 1)
  let t = (tv * ti - 1) / (tv + ti + 2)
  write {$k}.raw t
end
.endc
.end
