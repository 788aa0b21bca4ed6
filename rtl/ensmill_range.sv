// ensmill_range: load-range select for the ensmill output buffer.
// heavy = 1 selects the heavy-load range; heavy undriven reads as light
// (tri0 here, a weak pull-down nfet in silicon, added by rtl/range_spice.py).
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
  input  tri0 heavy,  // undriven reads as 0
  input  tri0 bare,   // undriven reads as 0
`endif
  output wire sel_light,
  output wire sel_light_b,
  output wire sel_bare
);
  // heavy bare: 0 0 light, 1 0 heavy, 0 1 bare, 1 1 bare
  assign sel_light   = ~heavy | bare;
  assign sel_light_b =  heavy & ~bare;  // buffered in the netlist, never a bare wire
  assign sel_bare    =  bare;
endmodule
