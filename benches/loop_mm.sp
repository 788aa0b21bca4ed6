* loop_mm: the heavy outer loop under mismatch at its R1 case (design review,
* second round): inp = 0.8 V, 20 kOhm // 100 pF returned to 0.9 V, where
* stage 3's N3 carries P3's current less the diode's (the diode takes half of
* the output NMOS's largest idle current). One case of loop_heavy, run once a
* mismatch sample; its loop gain 't' goes to v09_0v8.raw in the run folder,
* and the post script prints pm_deg and dc_gain_db of that sample.
.include cells/ensmill_core.spice
.include cells/ensmill_bias.spice
.include build/range/ensmill_range.spice
.include cells/ensmill_amp.spice
.include benches/loop_cases.inc

Vdd vdd 0 {vdd}
Vret v09 0 0.9
Vi08 in08 0 0.8
X_v09_0v8 vdd in08 n_v09_0v8 o_v09_0v8 v09 vdd 0 loop_case cl=100p
.save v(o_v09_0v8) v(n_v09_0v8)

.control
set num_threads=1
op
let vo = v(o_v09_0v8)
echo "operating point v09_0v8: out at $&vo V"
ac dec 40 1 1G
let t = -v(o_v09_0v8) / v(n_v09_0v8)
write v09_0v8.raw t
.endc
.end
