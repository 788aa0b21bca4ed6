* loop_least: the light range at its least load (design review R6), the
* outer loop broken at inn as in loop_light: 20 kOhm // cl_least, inp = 0.8,
* 1.0, 1.2 V, the 20 kOhm returned to 0.9 V and to ground. The least load
* is 15 pF: on the drawn core the light range keeps 55.4 deg there at
* ss_cold, the worst corner, and 10 pF fell to about 33 deg (the loop
* model's PM against CL, doc/ledger.md, Loads); `--at cl_least=10p` gives
* the check at a second load.
* Each case writes its loop gain 't' to CASE.raw; the post script prints
* pm_deg and ugf_mhz, the worst over the six.
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include benches/loop_cases.inc

.param cl_least=15p
Vdd vdd 0 {vdd}
Vret v09 0 0.9
Vi08 in08 0 0.8
Vi10 in10 0 1.0
Vi12 in12 0 1.2

* heavy = 0 V selects the light range
X_v09_0v8 vdd in08 n_v09_0v8 o_v09_0v8 v09 0 0 loop_case cl={cl_least}
X_v09_1v0 vdd in10 n_v09_1v0 o_v09_1v0 v09 0 0 loop_case cl={cl_least}
X_v09_1v2 vdd in12 n_v09_1v2 o_v09_1v2 v09 0 0 loop_case cl={cl_least}
X_gnd_0v8 vdd in08 n_gnd_0v8 o_gnd_0v8 0 0 0 loop_case cl={cl_least}
X_gnd_1v0 vdd in10 n_gnd_1v0 o_gnd_1v0 0 0 0 loop_case cl={cl_least}
X_gnd_1v2 vdd in12 n_gnd_1v2 o_gnd_1v2 0 0 0 loop_case cl={cl_least}

.save v(o_v09_0v8) v(n_v09_0v8) v(o_v09_1v0) v(n_v09_1v0) v(o_v09_1v2) v(n_v09_1v2)
.save v(o_gnd_0v8) v(n_gnd_0v8) v(o_gnd_1v0) v(n_gnd_1v0) v(o_gnd_1v2) v(n_gnd_1v2)

.control
set num_threads=1
op
foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2
  let vo = v(o_$k)
  echo "operating point $k: out at $&vo V"
end
ac dec 40 1 1G
foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2
  let t = -v(o_$k) / v(n_$k)
  write {$k}.raw t
end
.endc
.end
