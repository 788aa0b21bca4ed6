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

## Second range pin, bare (branch logic3)

Ports vdd vss heavy bare sel_light sel_light_b sel_bare; code table in
rtl/ensmill_range.sv (1 1 selects bare). Runs in build/try of the worktree.

- Mapping: abc took lpflow_isobufsrc_1 for sel_light_b (notes/logic-abc-lpflow-cell.md); with lpflow* left out, nor2b_1 and nand2b_1, mapped to nor2b_2 and nand2b_2 beside buf_2 on sel_bare. A check of the exact cells stopped the planted fault's build (notes/logic-ys-assert-fault-build.md).
- Bench range_rtl (signoff sim signoff/ensmill.toml range_rtl --corner tt --out build/try/rtl): failures = 0 (147 RTL checks: 9 codes, 72 changes between them, 73 codes applied; 27 gate-level checks: 4 codes, 12 changes), unknown_outputs = 0.
- Fault logic_sel_light_b, applied with patch -p1 to a copy of the worktree, make range, signoff sim range_rtl: 172 failures (146 RTL, 26 gate level), row logic_bench missed. Four more slips in copies, not kept as faults: heavy winning 1 1 gave 8 RTL and 3 gate-level failures; sel_bare = bare & ~heavy the same; bare as a plain wire (no tri0) 33 failures, unknown_outputs 66; the walk cut short (j from i + 2) 1 failure of the walk's coverage and 119 checks, which range_rtl.py refuses.
- Levels (tests/cases/range_levels.sp, pytest tests/test_range_levels.py): all nine codes within 10 mV of the rails; pull-down currents heavy 3.81 uA, bare 3.81 uA at tt.
- F5 (build/try/flow1, flow/range_flow.sh; sel_bare loaded with 40 fF, an assumed 20/0.15 switch): violations = 0, setup_slack_ns = 2.3633 (slow, bare to sel_bare through two buf_1), hold_slack_ns = 0.2599 (fast), ORFS 45 s. The same figures and the same 6_final.def in build/try/flow (signoff sim range_flow, rows met, ORFS 41 s) and build/flow (make flow, 40 s; make flow-png, 42 s). OpenSTA per view on build/try/flow (build/try/flow_views), setup / hold slack (ns): ss_n40C_1v60 2.363 / 0.703, ss_100C_1v60 2.705 / 0.663, ss_n40C_1v76 2.747 / 0.540, ff_n40C_1v95 3.329 / 0.260, ff_100C_1v95 3.350 / 0.273, tt_025C_1v80 3.148 / 0.370: the corners of flow/config.mk still bound.
