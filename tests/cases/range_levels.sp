ensmill_range: select levels for every code of heavy and bare, each driven high, driven low or open
* Stand-alone check of build/range/ensmill_range.spice (make -f rtl/range.mk
* range first); run from the project root: ngspice -b tests/cases/range_levels.sp
* Not a signoff bench: tt corner, 27 C, DC operating point only.
* Instance x<h><b>: heavy and bare each h (driven to vdd), l (driven to vss)
* or o (open: nothing on the pin but its internal pull-down). Each driven
* pin has a source of its own, so a pin driven high shows its own
* pull-down's current.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/range/ensmill_range.spice

vvdd vdd 0 1.8
vvss vss 0 0

* heavy low, bare low: light range.
vh_ll heavy_ll 0 0
vb_ll bare_ll 0 0
xll vdd vss heavy_ll bare_ll light_ll light_b_ll bare_sel_ll ensmill_range

* heavy low, bare high: bare range.
vh_lh heavy_lh 0 0
vb_lh bare_lh 0 1.8
xlh vdd vss heavy_lh bare_lh light_lh light_b_lh bare_sel_lh ensmill_range

* heavy low, bare open: light range.
vh_lo heavy_lo 0 0
xlo vdd vss heavy_lo bare_lo light_lo light_b_lo bare_sel_lo ensmill_range

* heavy high, bare low: heavy range.
vh_hl heavy_hl 0 1.8
vb_hl bare_hl 0 0
xhl vdd vss heavy_hl bare_hl light_hl light_b_hl bare_sel_hl ensmill_range

* heavy high, bare high: bare range.
vh_hh heavy_hh 0 1.8
vb_hh bare_hh 0 1.8
xhh vdd vss heavy_hh bare_hh light_hh light_b_hh bare_sel_hh ensmill_range

* heavy high, bare open: heavy range.
vh_ho heavy_ho 0 1.8
xho vdd vss heavy_ho bare_ho light_ho light_b_ho bare_sel_ho ensmill_range

* heavy open, bare low: light range.
vb_ol bare_ol 0 0
xol vdd vss heavy_ol bare_ol light_ol light_b_ol bare_sel_ol ensmill_range

* heavy open, bare high: bare range.
vb_oh bare_oh 0 1.8
xoh vdd vss heavy_oh bare_oh light_oh light_b_oh bare_sel_oh ensmill_range

* heavy open, bare open: light range.
xoo vdd vss heavy_oo bare_oo light_oo light_b_oo bare_sel_oo ensmill_range

.control
set num_threads=1
op
* Pull-down currents: heavy's with heavy driven high and bare low (xhl),
* bare's with bare driven high and heavy low (xlh).
let ipd_heavy = -i(vh_hl)
let ipd_bare = -i(vb_lh)
print v(heavy_ll) v(bare_ll) v(light_ll) v(light_b_ll) v(bare_sel_ll)
print v(heavy_lh) v(bare_lh) v(light_lh) v(light_b_lh) v(bare_sel_lh)
print v(heavy_lo) v(bare_lo) v(light_lo) v(light_b_lo) v(bare_sel_lo)
print v(heavy_hl) v(bare_hl) v(light_hl) v(light_b_hl) v(bare_sel_hl)
print v(heavy_hh) v(bare_hh) v(light_hh) v(light_b_hh) v(bare_sel_hh)
print v(heavy_ho) v(bare_ho) v(light_ho) v(light_b_ho) v(bare_sel_ho)
print v(heavy_ol) v(bare_ol) v(light_ol) v(light_b_ol) v(bare_sel_ol)
print v(heavy_oh) v(bare_oh) v(light_oh) v(light_b_oh) v(bare_sel_oh)
print v(heavy_oo) v(bare_oo) v(light_oo) v(light_b_oo) v(bare_sel_oo)
print ipd_heavy ipd_bare

* Outputs within 10 mV of the rails, as in the code table of
* rtl/ensmill_range.sv (an open pin reads 0; bare wins 1 1).
let tol = 0.01
let bad = 0
if abs(v(light_ll) - 1.8) > tol | abs(v(light_b_ll)) > tol | abs(v(bare_sel_ll)) > tol
  echo FAIL heavy low bare low
  let bad = bad + 1
end
if abs(v(light_lh) - 1.8) > tol | abs(v(light_b_lh)) > tol | abs(v(bare_sel_lh) - 1.8) > tol
  echo FAIL heavy low bare high
  let bad = bad + 1
end
if abs(v(light_lo) - 1.8) > tol | abs(v(light_b_lo)) > tol | abs(v(bare_sel_lo)) > tol
  echo FAIL heavy low bare open
  let bad = bad + 1
end
if abs(v(light_hl)) > tol | abs(v(light_b_hl) - 1.8) > tol | abs(v(bare_sel_hl)) > tol
  echo FAIL heavy high bare low
  let bad = bad + 1
end
if abs(v(light_hh) - 1.8) > tol | abs(v(light_b_hh)) > tol | abs(v(bare_sel_hh) - 1.8) > tol
  echo FAIL heavy high bare high
  let bad = bad + 1
end
if abs(v(light_ho)) > tol | abs(v(light_b_ho) - 1.8) > tol | abs(v(bare_sel_ho)) > tol
  echo FAIL heavy high bare open
  let bad = bad + 1
end
if abs(v(light_ol) - 1.8) > tol | abs(v(light_b_ol)) > tol | abs(v(bare_sel_ol)) > tol
  echo FAIL heavy open bare low
  let bad = bad + 1
end
if abs(v(light_oh) - 1.8) > tol | abs(v(light_b_oh)) > tol | abs(v(bare_sel_oh) - 1.8) > tol
  echo FAIL heavy open bare high
  let bad = bad + 1
end
if abs(v(light_oo) - 1.8) > tol | abs(v(light_b_oo)) > tol | abs(v(bare_sel_oo)) > tol
  echo FAIL heavy open bare open
  let bad = bad + 1
end
if ipd_heavy < 1u | ipd_heavy > 5u
  echo FAIL heavy pull-down current outside 1 to 5 uA
  let bad = bad + 1
end
if ipd_bare < 1u | ipd_bare > 5u
  echo FAIL bare pull-down current outside 1 to 5 uA
  let bad = bad + 1
end
if bad = 0
  echo PASS range_levels
end
.endc
.end
