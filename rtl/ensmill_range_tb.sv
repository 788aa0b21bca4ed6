// ensmill_range_tb: self-checking bench of the range logic, for Icarus
// (iverilog -g2012), run by benches/range_rtl.py.
//
// Drives heavy at every level the pin can take (driven 0, driven 1, left
// undriven) and through every change between them, and checks after each
// that sel_light = ~heavy (undriven reads 0, light) and sel_light_b =
// ~sel_light, both known. The reset test: heavy is left undriven from time
// 0, as at power-up before the control register is loaded; after the
// settling time every sample of an unknown (x or z) output counts, and so
// does any later change of an output into x or z.
//
// GATE_LEVEL: the same checks on Yosys's netlist (build/range/ensmill_range.v)
// with the kit's sky130_fd_sc_hd models, heavy driven 0 and 1 only: there
// heavy is a plain wire, as the pull-down that makes undriven read light
// exists in the SPICE netlist alone (rtl/range_spice.py), so neither the
// undriven level nor the reset test applies.
//
// Prints one line: range_tb <mode> checks=N failures=N unknown_outputs=N.
`timescale 1ns / 1ps
`default_nettype none

module ensmill_range_tb;
  localparam time SETTLE = 2ns;  // longer than the models' unit delays

`ifdef GATE_LEVEL
  localparam string MODE = "gate_level";
`else
  localparam string MODE = "rtl";
`endif

  // heavy as the pin sees it: driven to level while drive = 1, else z.
  // Both start at 0, so heavy is undriven from time 0 (the reset test).
  logic drive = 1'b0;
  logic level = 1'b0;
  wire  heavy;
  wire  sel_light;
  wire  sel_light_b;
  assign heavy = drive ? level : 1'bz;

  // vdd and vss are left out: the logic does not use them. Icarus warns
  // that heavy is coerced to inout: the tb drives a net that the RTL's tri0
  // also pulls, as the pin and the pull-down share it in silicon.
  ensmill_range dut (
    .heavy      (heavy),
    .sel_light  (sel_light),
    .sel_light_b(sel_light_b)
  );

  int   checks = 0;
  int   failures = 0;
  int   unknown_outputs = 0;
  logic settled = 1'b0;

  function automatic logic unknown(input logic v);
    return (v === 1'bx) || (v === 1'bz);
  endfunction

  // Apply one level ("0", "1" or "z"), let it settle, check both selects.
  task automatic apply(input byte what);
    case (what)
      "0": begin drive = 1'b1; level = 1'b0; end
      "1": begin drive = 1'b1; level = 1'b1; end
      default: begin drive = 1'b0; level = 1'b0; end
    endcase
    #SETTLE;
    check(what);
  endtask

  task automatic check(input byte what);
    logic exp_light;
    exp_light = (what == "1") ? 1'b0 : 1'b1;  // undriven reads light
    checks++;
    if (sel_light !== exp_light || sel_light_b !== ~exp_light) begin
      failures++;
      $display("FAIL heavy %s: sel_light=%b sel_light_b=%b, expected %b %b",
               what, sel_light, sel_light_b, exp_light, ~exp_light);
    end
    checks++;
    if ((sel_light ^ sel_light_b) !== 1'b1) begin
      failures++;
      $display("FAIL heavy %s: selects not complementary (%b %b)",
               what, sel_light, sel_light_b);
    end
  endtask

  // After the settling time, any change of an output into x or z counts.
  always @(sel_light or sel_light_b) begin
    if (settled && (unknown(sel_light) || unknown(sel_light_b))) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t: sel_light=%b sel_light_b=%b",
               $time, sel_light, sel_light_b);
    end
  end

  initial begin
`ifndef GATE_LEVEL
    // Reset test: heavy undriven from time 0; sample both outputs every ns
    // for 10 ns after settling.
    #SETTLE;
    settled = 1'b1;
    repeat (10) begin
      if (unknown(sel_light))   unknown_outputs++;
      if (unknown(sel_light_b)) unknown_outputs++;
      #1ns;
    end
    check("z");
    // Every level, and every change between two levels:
    // z->0->1->z->1->0->z.
    apply("0"); apply("1"); apply("z"); apply("1"); apply("0"); apply("z");
`else
    drive = 1'b1;
    level = 1'b0;
    #SETTLE;
    check("0");
    apply("1"); apply("0"); apply("1");
`endif
    $display("range_tb %s checks=%0d failures=%0d unknown_outputs=%0d",
             MODE, checks, failures, unknown_outputs);
    $finish;
  end
endmodule

`default_nettype wire
