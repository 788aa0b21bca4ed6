* core_loop: outer loop gain of the drawn core (signoff/ensmill_core.toml
* simulates its extraction in place of cells/ensmill_core.spice) with the
* schematic bias (cells/ensmill_bias.spice) and range logic
* (build/range/ensmill_range.spice), through ensmill_amp. Both ranges on their
* own loads: heavy (heavy_*) on 20 kOhm // 100 pF, light (light_*) on
* 20 kOhm // 20 pF; inp = 0.8, 1.0, 1.2 V; the 20 kOhm returned to 0.9 V
* (v09) and to ground (gnd). The loop is broken at inn with DC closed (Vz:
* inn follows out at DC, ac 1 between them); inn is a MOS gate, so a plain
* voltage break is accurate: T = -v(out)/v(inn). Each of the twelve cases
* writes its loop gain 't' to CASE.raw in the run folder; the post script
* (benches/ensmill_meas.py loop) prints pm_deg and ugf_mhz, the worst of all
* twelve, then heavy_pm_deg and light_pm_deg, each range's worst.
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

* the heavy pin: vdd for the heavy range (100 pF), 0 V for the light one
* (20 pF); the capacitor goes to ground in every case (0.9 V is an AC ground
* too)
X_heavy_v09_0v8 vdd in08 n_heavy_v09_0v8 o_heavy_v09_0v8 v09 vdd 0 loop_case cl=100p
X_heavy_v09_1v0 vdd in10 n_heavy_v09_1v0 o_heavy_v09_1v0 v09 vdd 0 loop_case cl=100p
X_heavy_v09_1v2 vdd in12 n_heavy_v09_1v2 o_heavy_v09_1v2 v09 vdd 0 loop_case cl=100p
X_heavy_gnd_0v8 vdd in08 n_heavy_gnd_0v8 o_heavy_gnd_0v8 0 vdd 0 loop_case cl=100p
X_heavy_gnd_1v0 vdd in10 n_heavy_gnd_1v0 o_heavy_gnd_1v0 0 vdd 0 loop_case cl=100p
X_heavy_gnd_1v2 vdd in12 n_heavy_gnd_1v2 o_heavy_gnd_1v2 0 vdd 0 loop_case cl=100p
X_light_v09_0v8 vdd in08 n_light_v09_0v8 o_light_v09_0v8 v09 0 0 loop_case cl=20p
X_light_v09_1v0 vdd in10 n_light_v09_1v0 o_light_v09_1v0 v09 0 0 loop_case cl=20p
X_light_v09_1v2 vdd in12 n_light_v09_1v2 o_light_v09_1v2 v09 0 0 loop_case cl=20p
X_light_gnd_0v8 vdd in08 n_light_gnd_0v8 o_light_gnd_0v8 0 0 0 loop_case cl=20p
X_light_gnd_1v0 vdd in10 n_light_gnd_1v0 o_light_gnd_1v0 0 0 0 loop_case cl=20p
X_light_gnd_1v2 vdd in12 n_light_gnd_1v2 o_light_gnd_1v2 0 0 0 loop_case cl=20p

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
