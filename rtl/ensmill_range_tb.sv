// ensmill_range_tb: self-checking bench of the range logic, for Icarus
// (iverilog -g2012), run by benches/range_rtl.py.
//
// A code is the pair of levels (heavy, bare), each pin driven 0, driven 1
// or left undriven (z), which reads 0 through the pin's pull-down. The
// bench applies every code and every change from one code to another, and
// checks after each that the three selects are known and as in the code
// table of rtl/ensmill_range.sv:
//   bare = 1 (either level of heavy)  bare:  sel_light 1, sel_light_b 0, sel_bare 1
//   heavy = 1, bare = 0 or open       heavy: sel_light 0, sel_light_b 1, sel_bare 0
//   otherwise (0 or open on both)     light: sel_light 1, sel_light_b 0, sel_bare 0
// and that sel_light_b is the complement of sel_light.
//
// The walk through the codes: the hub is the last code (both pins open in
// the RTL run); from the hub to each other code i in turn, from i to every
// later code j and back to i, then to the hub. It makes every change
// between two codes once, n (n - 1) of them for n codes, in n (n - 1) + 1
// applied codes; the bench counts the changes it made and checks that
// every one was made.
//
// The reset test (RTL run): both pins left undriven from time 0, as at
// power-up before the control register is loaded; after the settling time
// every sample of an unknown (x or z) output counts, and so does any later
// change of an output into x or z.
//
// GATE_LEVEL: the same checks on Yosys's netlist (build/range/ensmill_range.v)
// with the kit's sky130_fd_sc_hd models, both pins driven 0 and 1 only
// (four codes, the hub 0 0): there each pin is a plain wire, as the
// pull-downs that make an undriven pin read 0 exist in the SPICE netlist
// alone (rtl/range_spice.py), so neither the undriven level nor the reset
// test applies.
//
// Checks: two a code applied (the three selects against the table; the
// complement) and one for the walk's coverage. RTL: 9 codes, 73 applied,
// 147 checks; gate level: 4 codes, 13 applied, 27 checks.
//
// Prints one line: range_tb <mode> checks=N failures=N unknown_outputs=N.
`timescale 1ns / 1ps
`default_nettype none

module ensmill_range_tb;
  localparam time SETTLE = 2ns;  // longer than the models' unit delays

`ifdef GATE_LEVEL
  localparam string MODE = "gate_level";
  localparam int NCODES = 4;  // heavy, bare in {0, 1}
`else
  localparam string MODE = "rtl";
  localparam int NCODES = 9;  // heavy, bare in {0, 1, z}
`endif

  // Each pin as it sees it: driven to its level while its drive = 1, else
  // z. All start at 0, so both pins are undriven from time 0 (reset test).
  logic drive_h = 1'b0, level_h = 1'b0;
  logic drive_b = 1'b0, level_b = 1'b0;
  wire  heavy, bare;
  wire  sel_light, sel_light_b, sel_bare;
  assign heavy = drive_h ? level_h : 1'bz;
  assign bare  = drive_b ? level_b : 1'bz;

  // vdd and vss are left out: the logic does not use them. Icarus warns
  // that heavy and bare are coerced to inout: the tb drives nets that the
  // RTL's tri0 also pulls, as each pin and its pull-down share one in silicon.
  ensmill_range dut (
    .heavy      (heavy),
    .bare       (bare),
    .sel_light  (sel_light),
    .sel_light_b(sel_light_b),
    .sel_bare   (sel_bare)
  );

  int   checks = 0;
  int   failures = 0;
  int   unknown_outputs = 0;
  logic settled = 1'b0;

  // The changes between codes made so far: made[from][to].
  bit   made [NCODES][NCODES];
  int   current = NCODES - 1;  // the hub, where the bench starts

  function automatic logic unknown(input logic v);
    return (v === 1'bx) || (v === 1'bz);
  endfunction

  // Code k as levels "0", "1" or "z" of heavy and bare. RTL: k = 3 h + b
  // over "01z", so the hub (k = 8) is z z. Gate level: 0 1, 1 0, 1 1, then
  // the hub 0 0.
  function automatic byte level_of(input int k, input bit of_bare);
`ifdef GATE_LEVEL
    int c;
    c = (k + 1) % 4;
    return (of_bare ? c[0] : c[1]) ? "1" : "0";
`else
    byte lv [3] = '{"0", "1", "z"};
    return of_bare ? lv[k % 3] : lv[k / 3];
`endif
  endfunction

  function automatic logic drive_of(input byte what);
    return (what == "0") || (what == "1");
  endfunction

  // Apply code k (from the current one), let it settle, check the selects.
  task automatic apply(input int k);
    byte h, b;
    h = level_of(k, 1'b0);
    b = level_of(k, 1'b1);
    drive_h = drive_of(h);
    level_h = (h == "1");
    drive_b = drive_of(b);
    level_b = (b == "1");
    if (k != current) made[current][k] = 1'b1;
    current = k;
    #SETTLE;
    check(k);
  endtask

  task automatic check(input int k);
    byte  h, b;
    logic on_h, on_b, exp_light, exp_bare;
    h = level_of(k, 1'b0);
    b = level_of(k, 1'b1);
    on_h = (h == "1");  // an undriven pin reads 0
    on_b = (b == "1");
    exp_light = ~(on_h & ~on_b);  // heavy only on 1 0; bare wins 1 1
    exp_bare  = on_b;
    checks++;
    if (sel_light !== exp_light || sel_light_b !== ~exp_light
        || sel_bare !== exp_bare) begin
      failures++;
      $display("FAIL heavy %s bare %s: sel_light=%b sel_light_b=%b sel_bare=%b, expected %b %b %b",
               h, b, sel_light, sel_light_b, sel_bare,
               exp_light, ~exp_light, exp_bare);
    end
    checks++;
    if ((sel_light ^ sel_light_b) !== 1'b1) begin
      failures++;
      $display("FAIL heavy %s bare %s: selects not complementary (%b %b)",
               h, b, sel_light, sel_light_b);
    end
  endtask

  // After the settling time, any change of an output into x or z counts.
  always @(sel_light or sel_light_b or sel_bare) begin
    if (settled && (unknown(sel_light) || unknown(sel_light_b)
                    || unknown(sel_bare))) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t: sel_light=%b sel_light_b=%b sel_bare=%b",
               $time, sel_light, sel_light_b, sel_bare);
    end
  end

  int missed;

  initial begin
`ifndef GATE_LEVEL
    // Reset test: both pins undriven from time 0; sample the three outputs
    // every ns for 10 ns after settling.
    #SETTLE;
    settled = 1'b1;
    repeat (10) begin
      if (unknown(sel_light))   unknown_outputs++;
      if (unknown(sel_light_b)) unknown_outputs++;
      if (unknown(sel_bare))    unknown_outputs++;
      #1ns;
    end
    check(NCODES - 1);
`else
    apply(NCODES - 1);  // the hub, 0 0, driven
`endif
    // The walk: every code, and every change between two codes.
    for (int i = 0; i < NCODES - 1; i++) begin
      apply(i);
      for (int j = i + 1; j < NCODES - 1; j++) begin
        apply(j);
        apply(i);
      end
      apply(NCODES - 1);
    end
    // Coverage of the walk: every change from one code to another made.
    missed = 0;
    for (int f = 0; f < NCODES; f++)
      for (int t = 0; t < NCODES; t++)
        if (f != t && !made[f][t]) missed++;
    checks++;
    if (missed != 0) begin
      failures++;
      $display("FAIL the walk missed %0d of the %0d changes between codes",
               missed, NCODES * (NCODES - 1));
    end
    $display("range_tb %s checks=%0d failures=%0d unknown_outputs=%0d",
             MODE, checks, failures, unknown_outputs);
    $finish;
  end
endmodule

`default_nettype wire
