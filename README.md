# ensmill

ensmill is a 1.8 V unity-gain output buffer for the analog pin of a SKY130
mixed-signal chip. It drives 20 kOhm in parallel with up to 100 pF off chip,
for signals from 0.8 to 1.2 V, from -40 to 85 C and 1.62 to 1.98 V. It has
four stages with single Miller compensation through an inverting current
buffer: CSMC and RSMC run from the third stage's output v3 into the input
pair's own PMOS mirror (node vx), and their left-half-plane zero cancels the
output pole. A range pin selects the heavy load (100 pF, all five RSMC
segments) or the light load (20 pF, four segments shorted by a transmission
gate); left open, the pin reads light, the range that is stable on any load.
Everything is hand-written SPICE on the kit's devices, plus a small
SystemVerilog range decoder mapped onto sky130_fd_sc_hd cells.

```
                 +------------------- ensmill_core ------------------------------+
 inp ----------->| ensmill_input        ensmill_gain            ensmill_output     |
                 | nfet_lvt pair  v1  [CS P, Rz-Cz]  v2  [CS N]  v3  P out, gate v1|--> out
 inn (=out) ---->| PMOS mirror ---+--> stage 2 ------> stage 3 --+-> N out, gate v3|
                 |   vx (diode)   |  (C1: gates on v1 + trim)    |                 |
                 |    ^           +--> P out (10 copies of stage 2's PMOS)         |
                 |    | vxc  ensmill_comp: vx <- Rseg x5 <- CSMC <- v3             |
                 |    |      TG across four segments (on in the light range)      |
                 +----|-----------------------------------------------------------+
   ensmill_bias --> nbias, pbias  (constant-gm, res_high_po RB, cascoded, start-up)
   heavy (weak pull-down) --> ensmill_range (SystemVerilog -> kit cells) --> sel_light, sel_light_b
```

## Results

From one whole run, `signoff run signoff/ensmill.toml` (kind models), on the
schematic netlists (no block is drawn yet), every corner of the lock: tt
(1.8 V, 27 C), ss_cold, sf_cold, ss_hot, ff_cold. Each loop and settling
figure is the worst over inp = 0.8, 1.0 and 1.2 V and over two load returns,
0.9 V and ground. "pending" rows are listed, with their reasons, in
signoff/pending.

| row (bench.figure) | limit | tt | worst corner | netlist | status |
|---|---|---|---|---|---|
| pm_heavy (loop_heavy.pm_deg) | >= 55 deg | 57.7 | 39.8 ss_cold | schematic | missed, pending |
| pm_light (loop_light.pm_deg) | >= 55 deg | 64.6 | 37.6 ss_cold | schematic | missed, pending |
| ugf_heavy (loop_heavy.ugf_mhz) | >= 2 MHz | 4.40 | 3.27 sf_cold | schematic | met |
| dc_gain (loop_heavy.dc_gain_db) | >= 80 dB | 81.2 | 69.3 sf_cold | schematic | missed, pending |
| settle_heavy (settle.settle_us) | <= 3 us | 1.82 | 4.99 ss_cold | schematic | missed, pending |
| offset (offset.offset_mv, mean -/+ 3 sigma, 40 samples) | within +-6 mV | -13.8 / +12.3 | -14.4 / +13.2 ss_cold | schematic | missed, pending |
| idd (supply.idd_ua, tt only) | <= 350 uA | 243 | - | schematic | met |
| buffer (buffer.err_mv) | <= 6 mV | 1.70 | 3.42 sf_cold | schematic | met |
| startup (startup.start_us) | <= 10 us | 0 | 0 (all) | schematic | met |
| model_ugf (model.ugf_err_pct) | <= 15 % | - | - | - | not built, pending |
| logic_bench, logic_reset, flow_violations, flow_setup, flow_hold | 0, 0, 0, >= 0 ns, >= 0 ns | - | - | - | not built, pending |
| psrr (psrr.psrr_db, stretch, tt only) | >= 60 dB | 70.8 | - | schematic | met |
| noise (noise.noise_nv, stretch, tt only) | <= 40 nV/rtHz | 162 | - | schematic | missed, pending |
| inner_heavy (inner_heavy.pm_deg, project) | >= 45 deg | 58.2 | 50.9 ss_cold | schematic | met |
| inner_light (inner_light.pm_deg, project) | >= 45 deg | 41.0 | 32.4 ss_cold | schematic | missed, pending |
| loop_safe (loop_safe.pm_deg, light on 100 pF, project) | >= 55 deg | 91.2 | 82.6 ss_cold | schematic | met |
| mid_pm_heavy (loop_mid.heavy_pm_deg, 50 pF, project) | >= 55 deg | 37.3 | 24.4 ss_cold | schematic | missed, pending |
| mid_pm_light (loop_mid.light_pm_deg, 50 pF, project) | >= 55 deg | 86.0 | 63.9 ss_cold | schematic | met |
| mid_ugf_heavy (loop_mid.heavy_ugf_mhz, 50 pF, project) | >= 2 MHz | 8.97 | 6.83 sf_cold | schematic | met |
| mid_ugf_light (loop_mid.light_ugf_mhz, 50 pF, project) | >= 2 MHz | 2.75 | 2.10 sf_cold | schematic | met |
| buffer_typical (buffer.err_mv at tt, project) | <= 6 mV | 1.70 | tt only | schematic | met |
| gnd_nmos (ledger.ino_12_gnd_ua, output NMOS at 1.2 V out into 20 kOhm to ground, project) | >= 10 uA | 53.2 | 21.9 ss_cold | schematic | met |

Today's verdict is **SIGNOFF OPEN**: every failure is on the pending list,
which also holds what is not built yet (the drawn core, the model, the range
logic's bench and flow, the four planted faults, the datasheet). This is a
first cut at typical; the corners, mismatch and layout are the next issue.

Loads: the light range is the safe default. It keeps at least 55 deg on
100 pF at every corner (loop_safe; its UGF there is about 1.2 MHz at tt) and
meets 55 deg and 2 MHz up to the changeover load, 50 pF, at every corner
(loop_mid). The heavy range is for 50 to 100 pF; at the changeover load its
margin is not met yet (mid_pm_heavy, pending). Heavy on 20 pF is not a
supported use.

## Use

Two commands do all the set-up on a fresh machine of this kind (sky130A
under PDK_ROOT, ngspice, Yosys and signoff on PATH):

    make          # builds everything, then the whole circuit at typical:
                  # every bench at tt through signoff sim, and its results table
    make test     # the CI check: build, signoff run on each configuration,
                  # the pending list, and the pytest tests

`make test` installs the Python packages the project imports (numpy, scipy,
control, matplotlib, pytest) in a venv under build/ from PyPI. .ci/run
installs the Debian packages, then calls `make test`.

## Tools

The project needs **signoff**, the project's sign-off tool (`signoff help`):
it runs the benches at every corner and holds each figure to the locked
limits (signoff/ensmill.limits.toml). The last line of a run is its verdict,
and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failure is
on signoff/pending. Also: ngspice, Yosys (range logic onto
sky130_fd_sc_hd) and Python 3 with numpy.

## Files

- cells/: one block a file (ensmill_bias, ensmill_input, ensmill_gain,
  ensmill_output, ensmill_comp, ensmill_core, ensmill_amp, ensmill), sizes
  and their reasons beside the devices.
- rtl/: ensmill_range.sv, its Yosys script and rtl/range_spice.py, which
  writes build/range/ensmill_range.spice (kit cells with their power pins,
  and the weak pull-down on heavy).
- benches/: one plain ngspice deck a bench (the loop benches share their
  per-case fixtures, loop_cases.inc); ensmill_meas.py (raw-file
  reader, phase margin over every 0 dB crossing, worst case, settling);
  ledger.py (the ledger's operating points, `signoff sim signoff/ensmill.toml
  ledger --corner tt`).
- signoff/: ensmill.toml (the project's configuration), the locked limits,
  pending.
- docs/ledger.md (gm, R, C, poles, currents), docs/review.md (findings F1 to
  F11), doc/design_review.rst (the second review's cases), notes/ (one note a
  design failure, and notes/attempts.md).
- tests/: pytest of the measurement code, and of the range logic's netlist
  at the rails (tests/cases/range_levels.sp through ngspice); tests/cases/
  holds the project's own test inputs.

ensmill_core has one port more than the plan: vxc, the compensation
string's end, which ensmill_amp joins to vx. It lets the inner Miller loop
be broken at vx on the leaf cell itself, schematic or extracted (inner_heavy,
inner_light).
