# Attempts on the range logic's flow and bench (branch logic)

One line per run: what changed, what it reported. Flow runs: ORFS finish
with flow/config.mk and flow/constraint.sdc, NUM_CORES=2; slack from
OpenSTA on 6_final.odb and 6_final.spef, one Liberty at a time, 5 % derate.

- F0 (build/hl/flow0, first try): die 40 x 40 um, core 5.52..34.5 x 5.44..34.0, slow ss_100C_1v60, fast ff_n40C_1v95: stopped at 2_4_floorplan_pdn, PDN-0185 (no room for the met5 strap). notes/logic-flow-pdn-die.md.
- F1 (build/hl/flow0): die 50 x 50 um: routed, detailed-route DRC 0, antenna pins 0, 53 s; the flow's own 6_finish.rpt worst setup 2.75 ns, hold 0.37 ns; buffer_ports put sky130_fd_sc_hd__clkdlybuf4s15_1 on all three ports (OpenSTA at ss_100C_1v60: setup 2.749 ns, hold 0.937 ns). notes/logic-flow-port-buffers.md.
- F2 (build/hl/flow1): DONT_USE_CELLS += clkdlybuf4s*: port buffers buf_1, routed, DRC 0, antennas 0, 45 s. OpenSTA per Liberty view on this layout, setup / hold slack (ns): ss_100C_1v60 3.048 / 0.555, ss_n40C_1v60 2.853 / 0.545, ss_n40C_1v76 3.093 / 0.433, ff_n40C_1v95 3.470 / 0.230, ff_100C_1v95 3.481 / 0.248, tt_025C_1v80 3.350 / 0.318. The cold ss view is the slower one: notes/logic-flow-slow-corner.md.
- F3 (build/hl/flow2, flow/range_flow.sh): slow ss_n40C_1v60, fast ff_n40C_1v95: violations = 0, setup_slack_ns = 2.8527 (slow), hold_slack_ns = 0.2299 (fast), 54 s wall.
- F4 (build/hl/flow, signoff sim signoff/ensmill.toml range_flow --corner tt): the same figures, rows flow_violations, flow_setup, flow_hold met, 60 s; make flow (build/flow): the same, 59 s.

Bench range_rtl (signoff sim signoff/ensmill.toml range_rtl --corner tt --out build/hl/rtl): failures = 0 (14 RTL checks, 8 gate-level checks), unknown_outputs = 0, 1 s. Fault logic_sel_light_b (signoff run signoff/ensmill.toml --only faults): caught by spec:logic_bench, 22 failures (all 14 RTL and 8 gate-level checks), 62 s; again on the final state, 52 s. Bench checked by hand against two more slips, not kept as faults (build/hl/tb): heavy as a plain wire (no tri0) gave failures 6, unknown_outputs 26; sel_light_b's buffer swapped for an inverter in the gate-level netlist gave 8 failures.
