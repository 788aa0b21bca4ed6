* loop_bare_least: the bare range at its least load, 2 pF (a pad and a probe
* or another chip's input), with and without the 20 kOhm (row least_bare),
* the outer loop broken at inn as in loop_bare. Nine copies in one AC run:
* 20 kOhm // 2 pF with the 20 kOhm returned to 0.9 V (v09_*) and to ground
* (gnd_*), and 2 pF alone (open_*: loop_case's resistor from out to out, so
* that no current leaves the pin), each at inp = 0.8, 1.0, 1.2 V. With no
* resistor the output NMOS carries the whole idle current and out's pole
* sits lowest: design review S5's hardest case. Each case writes its loop
* gain 't' to CASE.raw; the post script prints pm_deg and ugf_mhz, the
* worst of all nine, and the worst of each load (r_pm_deg with the
* resistor, open_pm_deg without).
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include benches/loop_cases.inc

.param cl_least=2p
Vdd vdd 0 {vdd}
Vret v09 0 0.9
Vi08 in08 0 0.8
Vi10 in10 0 1.0
Vi12 in12 0 1.2

* heavy = 0 V, bare = vdd selects the bare range
X_v09_0v8 vdd in08 n_v09_0v8 o_v09_0v8 v09 0 vdd loop_case cl={cl_least}
X_v09_1v0 vdd in10 n_v09_1v0 o_v09_1v0 v09 0 vdd loop_case cl={cl_least}
X_v09_1v2 vdd in12 n_v09_1v2 o_v09_1v2 v09 0 vdd loop_case cl={cl_least}
X_gnd_0v8 vdd in08 n_gnd_0v8 o_gnd_0v8 0 0 vdd loop_case cl={cl_least}
X_gnd_1v0 vdd in10 n_gnd_1v0 o_gnd_1v0 0 0 vdd loop_case cl={cl_least}
X_gnd_1v2 vdd in12 n_gnd_1v2 o_gnd_1v2 0 0 vdd loop_case cl={cl_least}
X_open_0v8 vdd in08 n_open_0v8 o_open_0v8 o_open_0v8 0 vdd loop_case cl={cl_least}
X_open_1v0 vdd in10 n_open_1v0 o_open_1v0 o_open_1v0 0 vdd loop_case cl={cl_least}
X_open_1v2 vdd in12 n_open_1v2 o_open_1v2 o_open_1v2 0 vdd loop_case cl={cl_least}

.save v(o_v09_0v8) v(n_v09_0v8) v(o_v09_1v0) v(n_v09_1v0) v(o_v09_1v2) v(n_v09_1v2)
.save v(o_gnd_0v8) v(n_gnd_0v8) v(o_gnd_1v0) v(n_gnd_1v0) v(o_gnd_1v2) v(n_gnd_1v2)
.save v(o_open_0v8) v(n_open_0v8) v(o_open_1v0) v(n_open_1v0) v(o_open_1v2) v(n_open_1v2)

.control
set num_threads=1
op
foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2 open_0v8 open_1v0 open_1v2
  let vo = v(o_$k)
  echo "operating point $k: out at $&vo V"
end
ac dec 40 1 1G
foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2 open_0v8 open_1v0 open_1v2
  let t = -v(o_$k) / v(n_$k)
  write {$k}.raw t
end
.endc
.end
