* loop_wrong: each range on the other ranges' nominal loads (the wrong range
* selected), the outer loop broken at inn as in loop_heavy: heavy on
* 20 kOhm // 20 pF and // 5 pF, light on // 5 pF, bare on // 100 pF. (Light
* on 100 pF is the row loop_safe; bare on 20 pF the changeover bench
* loop_change.) No row: figures for the pin table, which says in plain words
* where a combination is not stable (PM under 45 deg). Six copies (inp =
* 0.8, 1.0, 1.2 V; the 20 kOhm returned to 0.9 V and to ground), run once a
* combination: the range pins are voltage-controlled from vdd by kh and kb,
* the load by cl_w, each changed by alterparam and a reset before its AC
* run. Each case writes its loop gain 't' to COMBO_CASE.raw; the post
* script prints pm_deg and ugf_mhz of each combination, the worst of its
* six: heavy_20p_*, heavy_5p_*, light_5p_*, bare_100p_*.
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include benches/loop_cases.inc

.param kh=1 kb=0 cl_w=20p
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
* combination: the pins' factors and the load
set combos = ( heavy_20p heavy_5p light_5p bare_100p )
set khs = ( 1 1 0 0 )
set kbs = ( 0 0 0 1 )
set cls = ( 20p 5p 5p 100p )
let i = 1
foreach c $combos
  set kh = $khs[$&i]
  set kb = $kbs[$&i]
  set cl = $cls[$&i]
  alterparam kh = $kh
  alterparam kb = $kb
  alterparam cl_w = $cl
  reset
  * no separate op: each op costs the bias's start where Newton and
  * stepping fail (the transient fallback, about a minute of six copies)
  ac dec 40 1 1G
  foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2
    let t = -v(o_$k) / v(n_$k)
    write {$c}_{$k}.raw t
  end
  let i = i + 1
end
.endc
.end
