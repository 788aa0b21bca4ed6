* loop_bare: outer loop gain of ensmill_amp, bare range (the pin bare at vdd,
* heavy at 0 V: the light range's string with the internal load switched in),
* on its nominal load 20 kOhm // 5 pF (rows pm_bare, ugf_bare).
* The loop is broken at inn with DC closed (Vz: inn follows out at DC, ac 1
* between them); inn is a MOS gate, so a plain voltage break is accurate:
* T = -v(out)/v(inn). Six copies in one AC run: inp = 0.8, 1.0, 1.2 V, each
* with the 20 kOhm returned to 0.9 V (v09_*) and to ground (gnd_*, the usual
* user load: the output stage then sources up to 60 uA). Each case writes its
* loop gain 't' to CASE.raw in the run folder; the post script
* (benches/ensmill_meas.py loop) prints pm_deg, ugf_mhz and dc_gain_db, the
* worst over the six, and the worst of each return.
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

* heavy = 0 V, bare = vdd selects the bare range; the capacitor goes to
* ground in both cases (the 0.9 V return is an AC ground too)
X_v09_0v8 vdd in08 n_v09_0v8 o_v09_0v8 v09 0 vdd loop_case cl=5p
X_v09_1v0 vdd in10 n_v09_1v0 o_v09_1v0 v09 0 vdd loop_case cl=5p
X_v09_1v2 vdd in12 n_v09_1v2 o_v09_1v2 v09 0 vdd loop_case cl=5p
X_gnd_0v8 vdd in08 n_gnd_0v8 o_gnd_0v8 0 0 vdd loop_case cl=5p
X_gnd_1v0 vdd in10 n_gnd_1v0 o_gnd_1v0 0 0 vdd loop_case cl=5p
X_gnd_1v2 vdd in12 n_gnd_1v2 o_gnd_1v2 0 0 vdd loop_case cl=5p

.save v(o_v09_0v8) v(n_v09_0v8) v(o_v09_1v0) v(n_v09_1v0) v(o_v09_1v2) v(n_v09_1v2)
.save v(o_gnd_0v8) v(n_gnd_0v8) v(o_gnd_1v0) v(n_gnd_1v0) v(o_gnd_1v2) v(n_gnd_1v2)

.control
set num_threads=1
* the operating point: out should sit at inp (echoed, not figures)
op
foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2
  let vo = v(o_$k)
  echo "operating point $k: out at $&vo V"
end
* 40 points a decade, 1 Hz to 1 GHz
ac dec 40 1 1G
foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2
  let t = -v(o_$k) / v(n_$k)
  write {$k}.raw t
end
.endc
.end
