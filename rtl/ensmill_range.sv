// ensmill_range: load-range select for the ensmill output buffer.
//
// Two range pins, heavy and bare; each undriven reads 0 (tri0 here, a weak
// pull-down nfet on each in silicon, added by rtl/range_spice.py). Three
// select lines drive the analog core: sel_light and its complement
// sel_light_b (the transmission gate across the compensation string in
// ensmill_comp), and sel_bare (1 = the internal load's NMOS switch is on).
//
//   heavy bare | range | sel_light sel_light_b sel_bare
//     0    0   | light |     1         0          0      (also both open)
//     1    0   | heavy |     0         1          0
//     0    1   | bare  |     1         0          1
//     1    1   | bare  |     1         0          1
//
// 1 1 selects bare, not heavy: the bare range is the light range's string
// plus an internal load that keeps the loop's load at 15 pF or more, and it
// is the one range that is stable on every load (light on 100 pF keeps
// 85 deg today, and the bare range adds only 17 pF to it), while heavy on a
// small load is unstable. So a conflicting code selects the range that is
// safe on any load.
//
// Every select is driven in every code, none floats; each comes out of a
// kit cell, never straight from a pin (rtl/range_spice.py checks it), and
// sel_light_b is always the complement of sel_light.
//
// vdd/vss are ports only so that the extracted SPICE subckt carries them;
// the logic does not use them. They sit under USE_POWER_PINS, as the kit's
// cells have theirs: rtl/ensmill_range.ys defines it for the SPICE netlist,
// and the OpenROAD flow (flow/) leaves it out, so that it places no signal
// pin for a supply.
module ensmill_range (
`ifdef USE_POWER_PINS
  inout  wire vdd,
  inout  wire vss,
`endif
`ifdef SYNTHESIS
  input  wire heavy,  // Yosys has no tri0; range_spice.py adds the pull-downs
  input  wire bare,
`else
  input  tri0 heavy,  // undriven reads 0
  input  tri0 bare,   // undriven reads 0
`endif
  output wire sel_light,
  output wire sel_light_b,
  output wire sel_bare
);
  // The heavy range only on code 1 0; bare wins a conflict.
  wire heavy_range = heavy & ~bare;

  assign sel_light   = ~heavy_range;
  assign sel_light_b =  heavy_range;  // a kit cell's output in the netlist
  assign sel_bare    =  bare;         // buffered in the netlist, never a bare wire
endmodule
