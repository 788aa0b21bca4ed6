* loop_mid: outer loop gain of ensmill_amp at the changeover load, 20 kOhm //
* 60 pF, in both ranges (second review, case 2: between 20 and 100 pF neither
* range was shown to give 55 deg and 2 MHz). The changeover load moved from
* 50 to 60 pF (R5): the heavy range has its margin there and the light
* range still its 2 MHz (doc/ledger.md, Loads). The load is cl_mid, so that
* `--at cl_mid=50p` checks a neighbouring load. The loop is broken at inn
* with DC closed (Vz: inn follows out at DC, ac 1 between them); inn is a MOS gate, so
* a plain voltage break is accurate: T = -v(out)/v(inn). Twelve copies in one
* AC run: heavy (heavy_*) and light (light_*) range, inp = 0.8, 1.0, 1.2 V,
* the 20 kOhm returned to 0.9 V (v09) and to ground (gnd). Each case writes
* its loop gain 't' to CASE.raw in the run folder; the post script
* (benches/ensmill_meas.py loop, once a range) prints pm_heavy_deg,
* ugf_heavy_mhz, pm_light_deg and ugf_light_mhz, the worst of each range.
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include benches/loop_cases.inc

.param cl_mid=60p
Vdd vdd 0 {vdd}
* load returns and inputs
Vret v09 0 0.9
Vi08 in08 0 0.8
Vi10 in10 0 1.0
Vi12 in12 0 1.2

* the heavy pin: vdd for the heavy range, 0 V for the light one; the
* capacitor goes to ground in every case (0.9 V is an AC ground too)
X_heavy_v09_0v8 vdd in08 n_heavy_v09_0v8 o_heavy_v09_0v8 v09 vdd 0 loop_case cl={cl_mid}
X_heavy_v09_1v0 vdd in10 n_heavy_v09_1v0 o_heavy_v09_1v0 v09 vdd 0 loop_case cl={cl_mid}
X_heavy_v09_1v2 vdd in12 n_heavy_v09_1v2 o_heavy_v09_1v2 v09 vdd 0 loop_case cl={cl_mid}
X_heavy_gnd_0v8 vdd in08 n_heavy_gnd_0v8 o_heavy_gnd_0v8 0 vdd 0 loop_case cl={cl_mid}
X_heavy_gnd_1v0 vdd in10 n_heavy_gnd_1v0 o_heavy_gnd_1v0 0 vdd 0 loop_case cl={cl_mid}
X_heavy_gnd_1v2 vdd in12 n_heavy_gnd_1v2 o_heavy_gnd_1v2 0 vdd 0 loop_case cl={cl_mid}
X_light_v09_0v8 vdd in08 n_light_v09_0v8 o_light_v09_0v8 v09 0 0 loop_case cl={cl_mid}
X_light_v09_1v0 vdd in10 n_light_v09_1v0 o_light_v09_1v0 v09 0 0 loop_case cl={cl_mid}
X_light_v09_1v2 vdd in12 n_light_v09_1v2 o_light_v09_1v2 v09 0 0 loop_case cl={cl_mid}
X_light_gnd_0v8 vdd in08 n_light_gnd_0v8 o_light_gnd_0v8 0 0 0 loop_case cl={cl_mid}
X_light_gnd_1v0 vdd in10 n_light_gnd_1v0 o_light_gnd_1v0 0 0 0 loop_case cl={cl_mid}
X_light_gnd_1v2 vdd in12 n_light_gnd_1v2 o_light_gnd_1v2 0 0 0 loop_case cl={cl_mid}

.save v(o_heavy_v09_0v8) v(n_heavy_v09_0v8) v(o_heavy_v09_1v0) v(n_heavy_v09_1v0) v(o_heavy_v09_1v2) v(n_heavy_v09_1v2)
.save v(o_heavy_gnd_0v8) v(n_heavy_gnd_0v8) v(o_heavy_gnd_1v0) v(n_heavy_gnd_1v0) v(o_heavy_gnd_1v2) v(n_heavy_gnd_1v2)
.save v(o_light_v09_0v8) v(n_light_v09_0v8) v(o_light_v09_1v0) v(n_light_v09_1v0) v(o_light_v09_1v2) v(n_light_v09_1v2)
.save v(o_light_gnd_0v8) v(n_light_gnd_0v8) v(o_light_gnd_1v0) v(n_light_gnd_1v0) v(o_light_gnd_1v2) v(n_light_gnd_1v2)

.control
set num_threads=1
* the operating point: out should sit at inp (echoed, not figures)
op
foreach k heavy_v09_0v8 heavy_v09_1v0 heavy_v09_1v2 heavy_gnd_0v8 heavy_gnd_1v0 heavy_gnd_1v2 light_v09_0v8 light_v09_1v0 light_v09_1v2 light_gnd_0v8 light_gnd_1v0 light_gnd_1v2
  let vo = v(o_$k)
  echo "operating point $k: out at $&vo V"
end
* 40 points a decade, 1 Hz to 1 GHz
ac dec 40 1 1G
foreach k heavy_v09_0v8 heavy_v09_1v0 heavy_v09_1v2 heavy_gnd_0v8 heavy_gnd_1v0 heavy_gnd_1v2 light_v09_0v8 light_v09_1v0 light_v09_1v2 light_gnd_0v8 light_gnd_1v0 light_gnd_1v2
  let t = -v(o_$k) / v(n_$k)
  write {$k}.raw t
end
.endc
.end
