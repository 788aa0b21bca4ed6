* closed_bare: the bare range's closed loop with no loop break (ensmill, inn
* tied to out inside the block), AC from inp to out, as the check that the
* margins read from the broken loops are real (design review S3 read 16.1 dB
* of peaking on 2 pF in the light range). Six copies (inp = 0.8, 1.0,
* 1.2 V, ac 1 on each input; the 20 kOhm returned to 0.9 V and to ground),
* run once a load: 20 kOhm // 2 pF, 2 pF alone (rl_c of 1 TOhm: no current
* leaves the pin), 20 kOhm // 5 pF and // 15 pF; the load set by
* alterparam and a reset before each AC run. Figures, each the worst of its
* six: peak_LOAD_db (LOAD: r2p, open, r5p, r15p), the largest |out/inp| above its value at 1 Hz, in dB
* (0 for a response that never rises), and bw_LOAD_mhz, the -3 dB
* bandwidth (the least of the six); peak_db, the largest of the four
* loads' peaking (row peak_bare).
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include cells/ensmill.spice

.param cl_c=2p rl_c=20k
Vdd vdd 0 {vdd}
Vret v09 0 0.9
Vi08 in08 0 dc 0.8 ac 1
Vi10 in10 0 dc 1.0 ac 1
Vi12 in12 0 dc 1.2 ac 1

* heavy = 0 V, bare = vdd: the bare range
X_v09_0v8 vdd 0 in08 o_v09_0v8 0 vdd ensmill
R_v09_0v8 o_v09_0v8 v09 {rl_c}
C_v09_0v8 o_v09_0v8 0 {cl_c}
X_v09_1v0 vdd 0 in10 o_v09_1v0 0 vdd ensmill
R_v09_1v0 o_v09_1v0 v09 {rl_c}
C_v09_1v0 o_v09_1v0 0 {cl_c}
X_v09_1v2 vdd 0 in12 o_v09_1v2 0 vdd ensmill
R_v09_1v2 o_v09_1v2 v09 {rl_c}
C_v09_1v2 o_v09_1v2 0 {cl_c}
X_gnd_0v8 vdd 0 in08 o_gnd_0v8 0 vdd ensmill
R_gnd_0v8 o_gnd_0v8 0 {rl_c}
C_gnd_0v8 o_gnd_0v8 0 {cl_c}
X_gnd_1v0 vdd 0 in10 o_gnd_1v0 0 vdd ensmill
R_gnd_1v0 o_gnd_1v0 0 {rl_c}
C_gnd_1v0 o_gnd_1v0 0 {cl_c}
X_gnd_1v2 vdd 0 in12 o_gnd_1v2 0 vdd ensmill
R_gnd_1v2 o_gnd_1v2 0 {rl_c}
C_gnd_1v2 o_gnd_1v2 0 {cl_c}

.save v(o_v09_0v8) v(o_v09_1v0) v(o_v09_1v2) v(o_gnd_0v8) v(o_gnd_1v0) v(o_gnd_1v2)

.control
set num_threads=1
set loads = ( r2p open r5p r15p )
set cls = ( 2p 2p 5p 15p )
set rls = ( 20k 1e12 20k 20k )
let i = 1
let pkall = 0
foreach ld $loads
  set cl = $cls[$&i]
  set rl = $rls[$&i]
  alterparam cl_c = $cl
  alterparam rl_c = $rl
  reset
  ac dec 40 1 1G
  let pk = 0
  let bw = 1e12
  foreach k v09_0v8 v09_1v0 v09_1v2 gnd_0v8 gnd_1v0 gnd_1v2
    let g = db(v(o_$k))
    let p = vecmax(g) - g[0]
    if p > pk
      let pk = p
    end
    * -3 dB: the first frequency where the gain falls 3 dB under its 1 Hz value
    let below = g lt (g[0] - 3)
    let fb = vecmin(frequency + 1e15 * (1 - below))
    if real(fb) < real(bw)
      let bw = real(fb)
    end
  end
  let bwm = bw / 1e6
  echo "peak_{$ld}_db = $&pk"
  if pk > pkall
    let pkall = pk
  end
  echo "bw_{$ld}_mhz = $&bwm"
  let i = i + 1
end
echo "peak_db = $&pkall"
.endc
.end
