# ensmill

ensmill is a 1.8 V unity-gain output buffer for the analog pin of a SKY130
mixed-signal chip. It drives 20 kOhm in parallel with up to 100 pF off chip,
for signals from 0.8 to 1.2 V, from -40 to 85 C and 1.62 to 1.98 V. It has
four stages with single Miller compensation through an inverting current
buffer: CSMC and RSMC run from the third stage's output v3 into the input
pair's own PMOS mirror (node vx), and their left-half-plane zero cancels the
output pole. A range pin selects the heavy load (100 pF, all five RSMC
segments) or the light load (20 pF, four segments shorted by a transmission
gate); left open, the pin reads light, the range that is stable on any load
from 15 pF up.
Everything is hand-written SPICE on the kit's devices, plus a small
SystemVerilog range decoder mapped onto sky130_fd_sc_hd cells.

```
                 +------------------- ensmill_core (drawn) ----------------------------+
 inp ----------->| ensmill_input          ensmill_gain                ensmill_output   |
                 | nfet_lvt pair 10/4 v1 [CS P; Rz-Cz to v3] v2 [CS N] v3  P out, gate v1|--> out
 inn (=out) ---->| PMOS mirror 24/1 --+--> stage 2 -------> stage 3 --+-> N out, gate v3|
                 | on Rs 15.9 kOhm    |  (C1: gates on v1 + trim)     |  v3 clamp (off) |
                 |   vx (diode)       +--> P out (10 copies of stage 2's PMOS)          |
                 |    ^ vxc  ensmill_comp: vx <- Rseg x5 <- CSMC (stacked MIM) <- v3    |
                 |    |      TG across four segments (on in the light range)           |
                 +----|----------------------------------------------------------------+
   ensmill_bias --> nbias, pbias  (constant-gm, res_high_po RB, cascoded, start-up; schematic)
   heavy (weak pull-down) --> ensmill_range (SystemVerilog -> kit cells) --> sel_light, sel_light_b
```

## Results

From one whole run, `signoff run signoff/ensmill.toml` (kind models), with
the core (ensmill_core) simulated from its Magic extraction (the drawn core,
layout/ensmill_core.tcl; the run's netlists/ensmill_core.spice says
"extracted by Magic") and the bias and the range logic from their
schematics, as the specification keeps them. signoff prints these rows as
"met on the schematic" because those two cells have no layout. Corners of
the lock: tt (1.8 V, 27 C), ss_cold, sf_cold, ss_hot, ff_cold. Each loop and
settling figure is the worst over inp = 0.8, 1.0 and 1.2 V and over the
load returned to 0.9 V and to ground. Verdict: **SIGNOFF OPEN**, every
failure on signoff/pending (the range logic's bench and flow are not built
yet). `signoff run signoff/ensmill_core.toml` (kind analog, the drawn core
alone): **SIGNOFF PASS**, zero DRC errors (KLayout's deck and Magic's full
rules), LVS match, the planted layout fault caught, core_pm 64.3 deg
(ss_cold).

| row (bench.figure) | limit | tt | worst (corner) | netlist | status |
|---|---|---|---|---|---|
| pm_heavy (loop_heavy.pm_deg) | >= 55 deg | 74.8 | 71.3 (ss_cold) | extracted core | met |
| pm_light (loop_light.pm_deg) | >= 55 deg | 74.4 | 64.3 (ss_cold) | extracted core | met |
| ugf_heavy (loop_heavy.ugf_mhz) | >= 2 MHz | 3.85 | 3.06 (ss_cold) | extracted core | met |
| dc_gain (loop_heavy.dc_gain_db) | >= 80 dB | 87.3 | 83.8 (sf_cold) | extracted core | met |
| settle_heavy (settle.settle_us) | <= 3 us | 2.11 | 2.82 (sf_cold) | extracted core | met |
| offset (offset.offset_mv, mean -/+ 3 sigma, 40 samples) | within +-6 mV | -4.84 / +4.38 | -4.84 (tt); ss_cold -4.61 / +4.40 | extracted core | met |
| idd (supply.idd_ua, tt) | <= 350 uA | 285 | - | extracted core | met |
| buffer (buffer.err_mv) | <= 6 mV | 1.70 | 2.60 (ss_hot) | extracted core | met |
| startup (startup.start_us) | <= 10 us | 0 | 0 | schematic bias | met |
| model_ugf (model.ugf_err_pct) | <= 15 % | 4.2 | 6.8 (ss_hot) | model against the extracted core | met |
| logic_bench, logic_reset, flow_violations, flow_setup, flow_hold | 0, 0, 0, >= 0 ns, >= 0 ns | - | - | - | not built, pending |
| psrr (psrr.psrr_db, stretch, tt) | >= 60 dB | 69.3 | - | extracted core | met |
| noise (noise.noise_nv, stretch, tt) | <= 40 nV/rtHz | 169 | - | schematic (as the specification asks) | missed, listed |
| core_pm (core_loop.pm_deg, ensmill_core.toml; tt, ss_cold, ff_cold) | >= 55 deg | 74.4 | 64.3 (ss_cold) | extracted core | met |
| inner_heavy (inner_heavy.pm_deg, project) | >= 45 deg | 60.6 | 60.3 (ff_cold) | extracted core | met |
| inner_light (inner_light.pm_deg, project) | >= 45 deg | 47.9 | 46.3 (ss_cold) | extracted core | met |
| loop_safe (light on 100 pF, project) | >= 55 deg | 86.6 | 85.2 (ff_cold) | extracted core | met |
| mid_pm_heavy (loop_mid, 60 pF, project) | >= 55 deg | 63.2 | 58.6 (ss_cold) | extracted core | met |
| mid_pm_light (loop_mid, 60 pF, project) | >= 55 deg | 85.7 | 82.7 (ss_cold) | extracted core | met |
| mid_ugf_heavy (loop_mid, 60 pF, project) | >= 2 MHz | 6.39 | 5.11 (ss_cold) | extracted core | met |
| mid_ugf_light (loop_mid, 60 pF, project) | >= 2 MHz | 2.57 | 2.19 (ss_hot) | extracted core | met |
| least_light (loop_least, 15 pF, project) | >= 45 deg | 68.1 | 55.4 (ss_cold) | extracted core | met |
| mm_pm_heavy (loop_mm, 40 samples at ss_cold, every sample, project) | >= 55 deg | - | 67.2 (sample 22) | extracted core | met |
| mm_dc_gain (loop_mm, 40 samples at ss_cold, every sample, project) | >= 80 dB | - | 83.4 (sample 2) | extracted core | met |
| buffer_typical (buffer.err_mv at tt, project) | <= 6 mV | 1.70 | tt only | extracted core | met |
| gnd_nmos (ledger.core_ino_12_gnd_ua, project) | >= 10 uA | 50.1 | 18.7 (ss_cold) | extracted core | met |

The design, its ledger (gm, R, C, poles, currents, the loop model's
residual, headroom, loads, the crossings) and the runs behind each figure
are in doc/ledger.md; every review finding with its test or run is in
doc/design_review.rst.

## Pins and loads

| pin | what |
|---|---|
| vdd, vss | 1.62 to 1.98 V; about 285 uA at tt (1.8 V, 27 C) |
| inp | the signal, 0.8 to 1.2 V; the benches drive it through 5 kOhm |
| out | the buffered output; the feedback is taken at out inside the block, so any resistance between out and the load adds load current x R to the offset (at 1.2 V into 20 kOhm to ground, 60 uA: 0.6 mV for each 10 Ohm of pad, ESD or route resistance) |
| heavy | range select, a CMOS input on ensmill's own vdd with a weak pull-down (about 1 to 5 uA): open or 0 selects the light range, vdd selects the heavy range |

| range | loads (20 kOhm in parallel) | least load | notes |
|---|---|---|---|
| light (heavy = 0 or open) | 15 to 60 pF | 15 pF (PM >= 45 deg at every corner, row least_light; 10 pF falls to about 33 deg at ss_cold, 5 pF rings) | stable on any load from 15 pF up (loop_safe: 85 deg or more on 100 pF), its UGF under 2 MHz above about 65 pF |
| heavy (heavy = vdd) | 60 to 150 pF | 60 pF, the changeover load (PM 58.6 deg at ss_cold); under about 55 pF its margin falls under 55 deg, under 20 pF it is unstable | the specification's 100 pF load: PM 71 deg, UGF 3.1 MHz or more |

The changeover load is 60 pF: both ranges keep 55 deg and 2 MHz there
(rows mid_*). Loads under 15 pF (a bare pad) are not supported: a third
range is later work. An input held outside 0.8 to 1.2 V (for example 0 V in
a DAC's reset) is followed down to about 70 mV, and the output is back
within 2 mV of 0.8 V 3 to 4 us after the input returns (bench overload; see
doc/design_review.rst, N8).

## Use

Two commands do all the set-up on a fresh machine of this kind (sky130A
under PDK_ROOT, ngspice, Yosys and signoff on PATH):

    make          # builds everything (the range logic, the drawn core), then
                  # the whole circuit at typical: every bench at tt through
                  # signoff sim on the extracted core, and its results table
    make test     # the CI check: build, signoff run on each configuration,
                  # the pending list, and the pytest tests

Also: `make layout` (the core's GDS under build/layout), `make layout-png`
(the picture in doc/), `make crossings` (outside CI: the shortest benches
at five more corners, recorded in doc/ledger.md).

`make test` installs the Python packages the project imports (numpy, scipy,
control, matplotlib, pytest) in a venv under build/ from PyPI. .ci/run
installs the Debian packages, then calls `make test`.

## Tools

The project needs **signoff**, the project's sign-off tool (`signoff help`):
it runs the benches at every corner and holds each figure to the locked
limits (signoff/ensmill.limits.toml). The last line of a run is its verdict,
and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failure is
on signoff/pending. Also: ngspice, Yosys (range logic onto
sky130_fd_sc_hd), Magic (the drawing and extraction), Netgen and KLayout
(signoff's LVS and DRC), and Python 3.

## Files

- cells/: one block a file (ensmill_bias, ensmill_input, ensmill_gain,
  ensmill_output, ensmill_comp, ensmill_core, ensmill_amp, ensmill), sizes
  and their reasons beside the devices.
- layout/: ensmill_core.tcl, the Magic Tcl script that draws the core from
  the kit's device generators (`make layout` writes build/layout/
  ensmill_core.gds; no GDS is committed); layout.mk; layout_png.py for the
  picture in doc/.
- rtl/: ensmill_range.sv, its Yosys script and rtl/range_spice.py, which
  writes build/range/ensmill_range.spice (kit cells with their power pins,
  and the weak pull-down on heavy).
- benches/: one plain ngspice deck a bench (the loop benches share their
  per-case fixtures, loop_cases.inc); ensmill_meas.py (raw-file reader,
  margins at the falling 0 dB crossings, worst case, settling); the command
  benches ledger.py (operating points and the ledger's figures) and
  noise.py (.noise on the blocks' schematics).
- model/: the loop model (ensmill_model.py, the nodal equations one
  function a stage; oprun.py, the block runs at the corner; bench.py, the
  command bench `model` against the transistors).
- signoff/: ensmill.toml (kind models, every row), ensmill_core.toml (kind
  analog, the drawn core), the locked limits, pending; crossings/ (five
  more corners, outside CI: `make crossings`).
- doc/: ledger.md, design_review.rst (every finding, its test or run), the
  layout picture. notes/: one note a design failure; attempts.md and the
  attempts-*.md files record every sizing tried.
- tests/: pytest of the measurement code, of the loop model's equations
  and of the range logic's netlist at the rails; tests/cases/ holds the
  project's own inputs; tests/faults/ the planted faults' patches.

ensmill_core has one port more than the plan: vxc, the compensation
string's end, which ensmill_amp joins to vx. It lets the inner Miller loop
be broken at vx on the leaf cell itself, schematic or extracted (inner_heavy,
inner_light).
