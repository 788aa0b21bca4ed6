* core_loop: outer loop gain of the drawn core (signoff/ensmill_core.toml
* simulates its extraction in place of cells/ensmill_core.spice) with the
* schematic bias (cells/ensmill_bias.spice) and range logic
* (build/range/ensmill_range.spice), through ensmill_amp. The three ranges on
* their own loads: heavy (heavy_*) on 20 kOhm // 100 pF, light (light_*) on
* 20 kOhm // 20 pF, bare (bare_*) on 20 kOhm // 5 pF; inp = 0.8, 1.0,
* 1.2 V; the 20 kOhm returned to 0.9 V (v09) and to ground (gnd). The loop
* is broken at inn with DC closed (Vz: inn follows out at DC, ac 1 between
* them); inn is a MOS gate, so a plain voltage break is accurate: T =
* -v(out)/v(inn). Six copies, run once a range: the range pins are
* voltage-controlled from vdd by kh and kb and the load is cl_w, each set by
* alterparam and a reset before its AC run. Each of the eighteen cases
* writes its loop gain 't' to RANGE_CASE.raw in the run folder; the post
* script (benches/ensmill_meas.py loop) prints pm_deg and ugf_mhz, the worst
* of all eighteen, then heavy_pm_deg, light_pm_deg and bare_pm_deg, each
* range's worst.
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include benches/loop_cases.inc

.param kh=1 kb=0 cl_w=100p
Vdd vdd 0 {vdd}
Eh hv 0 vdd 0 {kh}
Eb bv 0 vdd 0 {kb}
Vret v09 0 0.9
Vi08 in08 0 0.8
Vi10 in10 0 1.0
Vi12 in12 0 1.2

X_v09_0v8 vdd in08 n_v09_0v8 o_v09_0v8 v09 hv bv loop_case cl={cl_w}
X_v09_1v0 vdd in10 n_v09_1v0 o_v09_1v0 v09 hv bv loop_case cl={cl_w}
X_v09_1v2 vdd in12 n_v09_1v2 o_v09_1v2 v09 hv bv loop_case cl={cl_w}
X_gnd_0v8 vdd in08 n_gnd_0v8 o_gnd_0v8 0 hv bv loop_case cl={cl_w}
X_gnd_1v0 vdd in10 n_gnd_1v0 o_gnd_1v0 0 hv bv loop_case cl={cl_w}
X_gnd_1v2 vdd in12 n_gnd_1v2 o_gnd_1v2 0 hv bv loop_case cl={cl_w}

.save v(o_v09_0v8) v(n_v09_0v8) v(o_v09_1v0) v(n_v09_1v0) v(o_v09_1v2) v(n_v09_1v2)
.save v(o_gnd_0v8) v(n_gnd_0v8) v(o_gnd_1v0) v(n_gnd_1v0) v(o_gnd_1v2) v(n_gnd_1v2)

.control
set num_threads=1
* range: the pins' factors and the load
set combos = ( heavy light bare )
set khs = ( 1 0 0 )
set kbs = ( 0 0 1 )
set cls = ( 100p 20p 5p )
let i = 1
foreach c $combos
  set kh = $khs[$&i]
  set kb = $kbs[$&i]
  set cl = $cls[$&i]
  alterparam kh = $kh
  alterparam kb = $kb
  alterparam cl_w = $cl
  reset
  op
  foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2
    let vo = v(o_$k)
    echo "operating point $c $k: out at $&vo V"
  end
  ac dec 40 1 1G
  foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2
    let t = -v(o_$k) / v(n_$k)
    write {$c}_{$k}.raw t
  end
  let i = i + 1
end
.endc
.end
