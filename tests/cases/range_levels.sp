ensmill_range: select levels for heavy driven high, driven low and open
* Stand-alone check of build/range/ensmill_range.spice (make -f rtl/range.mk
* range first); run from the project root: ngspice -b tests/cases/range_levels.sp
* Not a signoff bench: tt corner, 27 C, DC operating point only.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/range/ensmill_range.spice

vvdd vdd 0 1.8
vvss vss 0 0

* Heavy range: pin driven to vdd; the source current is the pull-down's.
vhi  heavy_hi 0 1.8
xhi  vdd vss heavy_hi light_hi light_b_hi ensmill_range

* Light range, driven: pin tied to vss.
vlo  heavy_lo 0 0
xlo  vdd vss heavy_lo light_lo light_b_lo ensmill_range

* Light range, open: nothing on the pin but the internal pull-down.
xopen vdd vss heavy_open light_open light_b_open ensmill_range

.control
set num_threads=1
op
let ipd = -i(vhi)
print v(heavy_hi) v(light_hi) v(light_b_hi)
print v(heavy_lo) v(light_lo) v(light_b_lo)
print v(heavy_open) v(light_open) v(light_b_open)
print ipd

* Outputs within 10 mV of the rails; open reads light.
let tol = 0.01
let bad = 0
if abs(v(light_hi)) > tol | abs(v(light_b_hi) - 1.8) > tol
  echo FAIL heavy driven high
  let bad = bad + 1
end
if abs(v(light_lo) - 1.8) > tol | abs(v(light_b_lo)) > tol
  echo FAIL heavy driven low
  let bad = bad + 1
end
if abs(v(light_open) - 1.8) > tol | abs(v(light_b_open)) > tol
  echo FAIL heavy open
  let bad = bad + 1
end
if ipd < 1u | ipd > 5u
  echo FAIL pull-down current outside 1 to 5 uA
  let bad = bad + 1
end
if bad = 0
  echo PASS range_levels
end
.endc
.end
