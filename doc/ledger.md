# ensmill ledger (revised core)

The ledger of the revised core: each stage's gm, R, C and current, the
loops' relations and their figures, the loop model's residuals, the offset
relation, the loads, the headroom and the crossings. Every figure is
simulated unless the line says "estimate"; each table names its run.
Since run P the schematic draws the tail XMT and stage 2's load XN2L as
the layout does, two fingers each (XMT nfet_01v8 5/2 m=2, XN2L nfet_01v8
4.25/2 m=2, for one 10/2 and one 8.5/2): narrow fingers carry less per um
than one wide device (notes/schematic-fingers-narrow-width.md), so every
figure of the ledger bench, which builds the core from its blocks'
schematics, moved; the transistor rows, simulated on the unchanged
extraction, did not. Since then stage 3 holds v2's clamp XDV2 and the C1
trim is 12.85 um (section "Loops"), which moved the transistor rows too.

This revision answers Design review, third round, S1 (the offset counted
at 300 samples, |mean| + 3 sigma in each of six conditions) and S2 (the
input noise). For S1 the mirror XM3/XM4 grew from 24/1 to 32/1 (the
spread), and R3 at 68.7 um against R4's 68 with the P2 / output PMOS
finger at 6.5/0.75 (was 5/0.75; v1 up) null the systematic offset; the
light inner loop that the larger mirror and finger cost is taken back by
N3 2/0.25 (was 4/0.5), the C1 trim 12.85 x 12.85 um (was 11.5; 12.3 before
v2's clamp, section "Loops") and the shorted segments XR1..XR4 0.35 x
7.3 um (was 8.5). For S2 the core's two NMOS sinks went to L = 2 for their
flicker, the tail XMT nfet_01v8 10/2 (was 5/1) and stage 2's load XN2L
8.5/2 (was 4/1), each drawn as two fingers (5/2 and 4.25/2, m=2), on a
filtered nbias line of the bias (RF 0.35 x 860 um into CF, nfet_01v8 gate
7 x 20/20 um, corner about 9.3 kHz at tt), whose NMOS unit is nfet_01v8
4/2. The pair (10/4) and the kept segment XR5 (9 um) are unchanged.
Attempts and levers: notes/attempts-offset300.md,
notes/loops-inner-light-levers.md, notes/attempts-noise.md (N4 to N11);
the decks' operating point with the filtered bias:
notes/bias-op-transient.md.

In short (the whole run below): |mean| + 3 sigma of 300 samples 5.26 mV
at worst (the earlier core: 6.00 mV at tt); systematic offset -0.22 to
+0.20 mV over five corners and six conditions (run P's offset bench
without samples); input noise 37.1 nV/rtHz at 100 kHz, tt (noise bench,
the core from its blocks' schematics as the row asks; run P, with the
sinks as one device each: 36.6; the earlier core's whole run: 169);
supply 290 uA at tt; the output's Iq 116.6 uA at tt, 1.0 V in (ledger
bench; run P: 126.4); the heavy step settles in 2.21 us at ss_cold and
2.28 us at worst over supply and temperature (v2's clamp XDV2 in stage 3,
section "Loops").

The third range (the issue "A third range for a bare pin"): the bare
range for 2 to 20 pF, a second range pin and an internal load in the core
(section "The bare range"); the whole run below holds its rows, and the
heavy and light figures of this ledger are unchanged by it to 0.2 deg
(the load sits on out through its off switch, about 0.12 pF).

"The earlier core" below is the design before this revision (mirror
24/1, tail 5/1, N2L 4/1, P2 5/0.75, N3 4/0.5, C1 trim 11.5 um, shorted
segments 8.5 um); its figures stay only as comparison lines, each naming
its run.

Runs (each in a folder of its own; the netlist is named with each):
- **whole run** (this ledger's figures unless a section says otherwise):
  `signoff run signoff/ensmill.toml`, as `make test` runs it, on the
  netlist of f0cb610 (an earlier run of it, whose buffer bench timed out
  at 30 minutes, and .ci/run on a clean clone of it gave the same
  figures). The design of record, e9b9f18, differs from it by one via pad
  in v2's clamp (its drain strap moved off the gate's metal1 for DRC): its
  .ci/run on a clean clone reads every row within 0.05 % of the figures
  here (inner_light 46.09 against 46.10 deg at ss_cold); verdict SIGNOFF
  OPEN, the offset row missing at tt by 0.009 mV (section "The offset")
  and standing on signoff/pending, every other row met: every bench at
  its rows' corners, the core simulated from its Magic extraction
  (layout/ensmill_core.tcl;
  build/signoff/ensmill/netlists/ensmill_core.spice) for the transistor
  rows, the bias and range logic from their schematics; the ledger bench's
  and the model's blocks from their schematics, the tail and N2L in two
  fingers each. It holds the model bench at the five corners, the loop_mm
  bench (40 mismatch samples at ss_cold), the offset row at 40 samples and
  the rows offset300_* at 300. It is the core with v2's clamp XDV2 and the
  C1 trim at 12.85 um; run P and its 300 samples are the core before them.
  signoff labels its rows "met on the schematic", as the bias and the
  range logic have no layout.
- **run P** (before the sinks were drawn in fingers in the schematic; the
  systematic offset): `signoff sim
  signoff/ensmill.toml inner_light inner_heavy loop_mid loop_light
  loop_heavy loop_safe loop_least settle supply psrr buffer ledger offset
  startup noise --samples 0` at tt, ss_cold, sf_cold, ss_hot and ff_cold
  (each bench at its rows' corners: supply, psrr and noise at tt). The
  same benches at the same corners as the whole run, on the extraction
  before v2's clamp (C1 trim 12.3 um): the core simulated from its Magic
  extraction (layout/ensmill_core.tcl), the bias and range logic from their
  schematics; the offset bench without mismatch samples. signoff labels
  its rows "met on the schematic", as the bias and the range logic have no
  layout. Its ledger bench (the sinks as one device each) is replaced here
  by the whole run's.
- **run P, 300 samples**: `signoff sim signoff/ensmill.toml offset
  --corner tt,ss_cold,ss_hot --samples 300`, the same netlist: the rows
  offset and offset300_* (design review S1). The whole run's rows
  offset300_*, with v2's clamp, are a new population of draws (section
  "The offset").
- **the earlier core's whole run**: `signoff run signoff/ensmill.toml` on
  the design before this revision; the comparison lines below that name
  the earlier core are its figures.
- **ledger bench** (benches/ledger.py): the block runs of the loop model
  (model/oprun.py): the core's blocks from their schematics, wired as the
  core, with the bias and range logic; BSIM4's operating point of each
  device; every resistor and MIM measured alone at the corner; the wiring
  from the simulated netlist's capacitors (the extraction's), those between
  two signal nets left out of a node's capacitance to ground.
- **schematic run**: the same benches with `--schematic` (no wiring at all:
  LVS refuses ideal capacitors, so the schematic carries no estimates).

## Stages (ledger bench of the whole run, heavy range, inp = 1.0 V, 0.9 V return)

| stage | devices (cells/) | current tt / ss_cold | gm (tt) | R (tt) | C (tt, with wiring to ground) | pole 1/(2 pi R C), tt / ss_cold |
|---|---|---|---|---|---|---|
| input pair | XM1, XM2 nfet_01v8_lvt 10/4; tail XMT nfet_01v8 5/2 m=2 on nbias | 6.9 / 4.6 uA a side (tail 13.7 / 9.2) | gm1 84.1 uS (78.3 ss_cold) | R1 = 1/(gds1 + gds3) = 0.50 MOhm, A1 = 41.9 | C1 = 646 fF: gates of P2 and the output PMOS, the C1 trim 12.85 x 12.85 um, wiring | inside the Miller loop |
| mirror (current buffer) | XM3, XM4 pfet_01v8_lvt 32/1, wells on their sources; Rs XR3, XR4 res_high_po 1.41 x 68.7 / 68 | 6.9 / 4.6 uA | gm_m 97.7 uS | face Z = 1/gm_m + Rs = 26.2 kOhm (Rs 15.9), 29.4 at ss_cold | C_vx 214 fF | vx 46 / 48 MHz heavy, 97 / 86 MHz light |
| stage 2 | XP2 pfet_01v8_lvt 6.5/0.75; load XN2L nfet_01v8 4.25/2 m=2 on nbias; shunt Rz 0.35 x 74 (74.6 kOhm) and Cz 4 x 18 x 18 um (2.64 pF) from v2 to v3 | 11.9 / 8.0 uA | gm2 99.4 uS | above the shunt's zero R2 = Rz/(1 + A3): A2 = 2.31 (2.48 ss_cold) | C2 21.3 fF | v2 322 / 277 MHz |
| stage 3 | XN3 nfet_01v8 2/0.25; diode XND 1/1 m=2; source XP3 pfet_01v8 100/1; clamp XPCL, XNCL, XNDR, XMCL (off); v2's clamp XDV2 nfet_01v8_lvt 0.42/0.5 to v3 (off) | P3 114.1 = N3 57.9 + ND 56.1 uA (ss_cold 72.0 = 35.4 + 36.6) | gm3 434 uS, gm_d 204 uS | 1/(gm_d + gds) 4.6 kOhm, A3 = 1.98 (1.81 ss_cold) | C3 235 fF (CSMC's bottom plates and the route in it) | v3 148 / 141 MHz |
| output | XPO pfet_01v8_lvt 6.5/0.75 m=10; XNO nfet_01v8 1/1 m=4 | Iq 116.6 uA (PO), 111.6 uA (NO); ss_cold 78.05 / 73.05 | gm_PO 982 uS, gm4 405 uS | rout 32.0 kOhm, RL' 12.3 kOhm | CL 100 pF | RL' CL = 1.23 us |
| comp | CSMC stacked cap_mim_m3_1 + cap_mim_m3_2, 5 + 5 units of 29 x 29 um; XR1..XR4 0.35 x 7.3 um, XR5 0.35 x 9 um; TG nfet 4/0.15 + pfet_01v8_lvt 8/0.35 | - | - | Rseg 8.2 kOhm, Rkept 9.9 kOhm, R_TG 0.88 kOhm (5.1 at ss_cold); Rc_h 69.0, Rc_l 37.0 kOhm (75.3, 44.5 at ss_cold) | CSMC 17.0 pF (19.1 ss_cold) | tau_h 1.17 us, tau_l 0.63 us (1.44 / 0.85 at ss_cold) |
| bias | ensmill_bias (schematic): constant-gm loop on the nfet_01v8 4/2 unit; nbias (XMT, XN2L) through RF 0.35 x 860 um into CF, nfet_01v8 gate 7 x 20/20 um; pbias unfiltered | 16.9 uA in all at tt (supply bench); nbias unit 5.41 / 3.63 uA (startup bench) | - | RF 857 kOhm at tt (the filter's ac run, N11 of notes/attempts-noise.md, not the whole run) | CF 19.7 pF at tt (the same ac run) | filter corner 9.3 kHz at tt (the same ac run); start-up 0.84 us at tt, 3.07 us at worst (sf_cold; row startup, whole run) |

Run P's ledger bench, with the sinks as one device each, read for
comparison: the tail 14.6 / 10.2 uA, gm1 87.1 uS, A2 2.53, A3 1.85, Iq
126.4 uA (PO) and 121.4 uA (NO) at tt; the fingers' lower current took
about 6 % off the tail at tt and 8 % off the output's Iq.

Supply (supply bench, whole run): 290 uA at tt against 350 uA (the
earlier core's whole run: 285 uA; the first cut: 243 uA), of it the bias
16.9 uA and the clamp's replica 5.5 uA (XPCL, ledger bench). R_TG reaches
5.1 kOhm at ss_cold against the plan's 3 kOhm: at vx's level the TG's
NMOS is nearly off at 1.62 V, cold, and its PMOS carries it; in parallel
with the four shorted segments (35.3 kOhm there) it moves Rc_l by 11 %
(44.5 kOhm against 40.0 with Rkept and Z alone), which the light rows
carry (tau_l 0.85 us against the plan's 0.40 to 0.60: a low light zero
only adds phase lead).

## Loops (whole run: the extracted core; the relations from its ledger bench)

| quantity | relation | tt | ss_cold | worst corner |
|---|---|---|---|---|
| inner crossover, heavy | w_c = A2 A3 / (Rc_h C1) (ledger bench) | 16.3 MHz (inner_heavy's crossing 17.2) | 14.6 MHz (15.4) | - |
| inner crossover, light | the same with Rc_l | 30.5 MHz (inner_light's crossing 31.7) | 24.7 MHz (27.2) | - |
| outer UGF, heavy | gm1 G_out Rc_h / (2 pi CL), G_out = gm4 + gm_PO / (A2 A3) | 3.79 MHz (loop_heavy; ground return, 4.60 to 0.9 V) | 2.67 MHz | 2.67 ss_cold |
| pm_heavy | loop_heavy | 75.2 deg | 71.4 deg | 71.4 ss_cold |
| pm_light | loop_light | 72.0 deg | 61.3 deg | 61.3 ss_cold |
| inner_heavy | inner_heavy (break at vx, outer loop closed) | 59.3 deg | 60.2 deg | 59.0 ff_cold |
| inner_light | inner_light | 46.8 deg | 46.1 deg | 46.1 ss_cold |
| dc_gain | loop_heavy at 1 Hz | 86.9 dB | 86.4 dB | 84.4 sf_cold |
| settle_heavy | settle (5 kOhm source, 20 ns edge) | 1.27 us | 2.21 us | 2.21 ss_cold |

The earlier core's whole run, for comparison: pm_heavy 71.3, pm_light
64.3, inner_light 46.3 deg and ugf_heavy 3.06 MHz at ss_cold, inner_heavy
60.3 deg (ff_cold), dc_gain 83.8 dB and settle_heavy 2.82 us (sf_cold).

The revision's mirror and wider P2 finger cost the light inner loop most.
What moves it at ss_cold, measured by edits of one extraction
(notes/loops-inner-light-levers.md): each 20 fF on vx about 2.3 deg, the
mirror 24/1 -> 32/1 -2.2 deg, the P2/PO finger 5 -> 6.5 um -2.4 deg, N3
4/0.5 -> 2/0.25 +3.9 deg (less gate on v2), C1 +50 fF +2.0 deg for -2.2
deg of mid_pm_heavy. N3 2/0.25, the C1 trim at 12.85 um and the shorted
segments at 7.3 um (for mid_pm_heavy) leave inner_light 46.1 deg at
ss_cold and mid_pm_heavy 58.5 deg in the whole run. The note's 50 deg aim
is not reached; its remaining lever, less wiring on vx and v2, is not
drawn in this revision. Aims missed, each on signoff/pending (aim_*), the
rows' limits met: inner_light 46.1 against 50 deg and mid_pm_heavy 58.5
against 60 deg, both at ss_cold. The aim of 2.6 us on settle_heavy is met:
2.21 us at ss_cold. On the earlier core the drawing had cost the inner
loops most (inner_light 54.1 deg at ss_cold on the schematic, 42.7 on the
first extraction: notes/layout-offset-inner-light.md), and its tail and C1
trim were chosen with the loop model on the extraction
(notes/attempts-loops.md, L19 to L23).

v2's clamp (notes/settle-v2-excursion-cold.md): XDV2, an nfet_01v8_lvt
diode 0.42/0.5 um from v2 (drain and gate) to v3, holds v2 - v3 near a
threshold while P2 is driven hard in the large heavy step and takes P2's
excess into v3, where Cz took it up and gave it back through Rz after the
slew; it is off in normal operation (under 3 pA). It and its wiring cost
inner_light 1.1 deg at ss_cold, taken back by the C1 trim at 12.85 um (was
12.3), for mid_pm_heavy 59.9 -> 58.5 deg. settle_heavy reads 2.21 us at
ss_cold (2.67 before); over tt, ss_cold and ff_cold at 1.62 to 1.98 V and
-40 to 85 C (the settle bench, `signoff sim signoff/ensmill.toml settle
--corner tt,ss_cold,ff_cold --samples 0 --at vdd=1.62,1.8,1.98 --at
temp=-40,27,85`, the whole run's circuit) 2.28 us at worst (ss_cold,
1.98 V, -40 C, load returned to 0.9 V), as row settle_heavy_cold_supply
reads in the whole run. The ledger bench and the model carry its wiring,
not the device (no entry in their device lists).

### What made ss_cold's outer margins fall (the model, pole by pole)

Run: the model bench on the first cut's schematic (`signoff sim
signoff/ensmill.toml model --corner tt`, then `--corner ss_cold`, at commit
0b707a8, where the model was added), with its block runs' operating points.
On the first cut at ss_cold, 0.8 V out with the 0.9 V return, the diode took
45.4 uA of P3's 52.4 uA: N3 carried 7.0 uA (18.2 uA at tt), gm3 fell to 112
uS against gm_d 218 uS, and A3 = gm3 / gm_d fell from 0.81 to 0.50. The
model's pole list (model bench, model_poles.txt) shows both consequences:
the outer loop's second pole, which is the inner crossover w_c = A2 A3/(Rc
C1), fell from 9.3 MHz (tt) to 5.2 MHz, and the output PMOS's feedforward
share of G_out, gm_PO / (A2 A3), rose (G_out 764 to 961 uS), lifting the UGF
toward it. The UGF and the second pole closed from both sides, which put the
margin on the steep part of its curve in C1. N3's current is the difference
of two others (P3 against half the output NMOS's), and P3 is a pfet_01v8
copy of pbias while the diode follows the lvt output PMOS: the two track
badly at ss_cold. The earlier core gave N3 its margin (P3 100 um: N3 28.95
uA at ss_cold, 0.8 V out) and held under 40 mismatch samples at ss_cold
(rows mm_pm_heavy and mm_dc_gain, bench loop_mm: least 67.2 deg and 83.4 dB,
the earlier core's whole run). In the whole run N3 carries 27.6 uA there
(ledger bench; run P, with the sinks as one device each: 22.5), and
loop_mm holds over its 40 samples at ss_cold with at least 67.5 deg
(sample 21) and 84.1 dB (sample 36), against the rows' 55 deg and 80 dB.

### The loop model's residual

The model (model/, `signoff sim signoff/ensmill.toml model --corner C`,
here the whole run's model bench at the five corners) rebuilds both loops
of both ranges from the block runs at the corner, as nodal equations with
BSIM4's capacitance matrix per device and the extraction's wiring, and
runs the transistors' own loop benches beside them. Residual, model minus
transistors, each side's worst case of six (spec/model/CORNER, the
*_res_* figures and ugf_err_pct; row model_ugf):

| corner | outer heavy PM | outer light PM | inner heavy PM | inner light PM | heavy UGF (ugf_err_pct) |
|---|---|---|---|---|---|
| tt | -0.83 deg | -0.64 deg | +1.45 deg | +0.05 deg | 0.9 % |
| ss_cold | -1.12 deg | -0.59 deg | +1.50 deg | +0.69 deg | 0.9 % |
| sf_cold | -0.78 deg | -0.57 deg | +1.20 deg | +0.35 deg | 1.0 % |
| ss_hot | -0.93 deg | -0.74 deg | +1.56 deg | -0.01 deg | 1.8 % |
| ff_cold | -0.89 deg | -0.65 deg | +1.45 deg | +0.14 deg | 0.8 % |

The earlier core's whole run, for comparison: outer heavy -0.98 to
-2.04 deg, outer light -1.11 to -2.49 deg, inner heavy +1.03 to
+1.37 deg, inner light -0.30 to -0.77 deg, ugf_err_pct 1.1 to 6.8 %.
On the schematic (no wiring) the residual was within 1.5 deg and 0.3 %;
the extraction's devices differ from the schematic's (drain areas, and
before this refresh the sinks' fingers) and the model takes the blocks'
devices from their schematics, which leaves the degree or so above.
Before the capacitance matrix (two-terminal gate capacitors) the model
read 2 to 5 deg optimistic.

### Settling records (the model) beside the transistors

The model's closed loop (ensmill_model.closed_loop_modes: the buffer at
unity gain, its modes from the pencil's eigenvectors, checked against the
nodal solve within 1 %) gives the 0.8 to 1.2 V step (20 ns edge) about the
final operating point (inp = 1.2 V), both returns, the worse: a record of
60 us, long enough to reach 0.1 mV, which a transistor run of the whole
circuit cannot afford at every corner. Its slow end is the doublet of the
compensation's zero (ledger: 1/(2 pi Rc CSMC)) against the load's pole
RL' CL: the closed loop's pole beside that zero, and the tail it leaves in
out - final at t = 0 (positive: the output comes down to its final value;
negative: it creeps up). A second doublet, of the stage-2 shunt Rz-Cz, sat
at 450 to 520 kHz in both ranges on the earlier core (the whole run's
model bench does not print it). Runs: the whole run's model bench
(spec/model/CORNER: model_*_settle_*, model_*_doublet_*, model_step.csv)
and its settle bench on the extracted core, whose light-range copies
(20 pF, heavy tied low) print settle_light_us beside the row's figure.

| corner | heavy: transistors to 2 mV (us) | model to 2 mV | model to 0.1 mV | heavy doublet: pole / zero, tail | light: transistors to 2 mV | model to 2 mV | model to 0.1 mV | light doublet: pole / zero, tail |
|---|---|---|---|---|---|---|---|---|
| tt | 1.27 | 0.65 | 4.43 | 164 / 160 kHz, +9.4 mV | 1.05 | 1.30 | 2.69 | 354 / 403 kHz, -40.8 mV |
| ss_cold | 2.21 | 1.37 | 4.50 | 134 / 132 kHz, +4.6 mV | 1.79 | 2.34 | 4.44 | 231 / 284 kHz, -62.3 mV |
| sf_cold | 1.90 | 0.79 | 4.55 | 168 / 163 kHz, +12.1 mV | 1.10 | 1.57 | 3.10 | 319 / 372 kHz, -49.8 mV |
| ss_hot | 1.79 | 1.53 | 4.51 | 125 / 126 kHz, -3.4 mV | 1.78 | 2.09 | 4.01 | 253 / 309 kHz, -58.6 mV |
| ff_cold | 1.63 | 1.61 | 3.85 | 219 / 209 kHz, +19.5 mV | 0.45 | 0.77 | 1.72 | 505 / 537 kHz, -23.8 mV |

Reading: in the heavy range the zero sits within 5 % of the pole at every
corner (the string and CSMC were sized for 100 pF): the tail is under
20 mV and 0.1 mV takes 3.85 to 4.55 us. The transistors' 2 mV figure is
longer than the model's at every corner, by 0.02 us (ff_cold) to 1.11 us
(sf_cold): the slew (the tail's current into CSMC on a 0.4 V step, which
a small-signal model does not hold). In the light range the zero sits 6
to 23 % above the pole (its Rc is set by
the inner loop, not by the 20 pF load): a tail of 24 to 62 mV that creeps
up, 1.7 to 4.4 us to 0.1 mV. There the model reads 0.2 to 0.6 us longer
than the transistors at 2 mV: the record starts at the final operating
point, where the large step's first part runs at others. No row is set on
either range's 0.1 mV time; the datasheet gives them as the model's.

The earlier core's whole run, for comparison: heavy, model to 0.1 mV
2.81 to 5.88 us, tails -6.7 to +15.7 mV; light, 1.71 to 4.30 us, tails
-20.2 to -61.2 mV.

## The offset

The rho relation of the plan, with the degenerated mirror's face
Z = 1/gm_m + Rs in place of 1/gm_m:

    mirror share = sqrt(2) A_VT / sqrt(W L)_mirror x 1 / (Z gm1)    (1/(Z gm1) = 0.45 at tt)
    pair share   = sqrt(2) 5.456 mV um / sqrt(W L)_pair

1/(Z gm1) is the ledger bench's rho (whole run): 0.45 at tt, 0.43 to 0.45
over the five corners.

### Systematic offset (offset bench, run P, no samples)

The whole run samples its offset bench and prints no nominal; run P's
offset bench ran on the extraction before v2's clamp. The whole run's
model bench, with the clamp, reads the 1.0 V, 0.9 V column's figures again
on its whole-buffer copy (whole_offset_systematic_mv: +0.082, -0.045,
-0.068, +0.185, +0.022 mV over tt, ss_cold, sf_cold, ss_hot, ff_cold).

mV, input-referred; inp 0.8, 1.0, 1.2 V, the load returned to 0.9 V or
to ground (off_0v8_v09_mv and so on):

| corner | 0.8 V, 0.9 V | 0.8 V, gnd | 1.0 V, 0.9 V | 1.0 V, gnd | 1.2 V, 0.9 V | 1.2 V, gnd |
|---|---|---|---|---|---|---|
| tt | -0.007 | -0.030 | +0.082 | +0.060 | +0.113 | +0.092 |
| ss_cold | -0.101 | -0.124 | -0.045 | -0.068 | -0.039 | -0.062 |
| sf_cold | -0.104 | -0.126 | -0.068 | -0.090 | -0.189 | -0.220 |
| ss_hot | +0.048 | +0.020 | +0.185 | +0.158 | +0.203 | +0.176 |
| ff_cold | -0.036 | -0.054 | +0.022 | +0.005 | +0.052 | +0.035 |

From -0.22 mV (sf_cold, 1.2 V, ground) to +0.20 mV (ss_hot, 1.2 V, 0.9 V
return), inside the revision's aim of 0.25 mV; the earlier core read
-0.50 to -0.92 mV (notes/attempts-offset300.md). Its cause was v1
sitting under vx (P2's Vsg) with R3's trim sized for the undegenerated
mirror: in the whole run v1 sits 30 to 33 mV under vx over the five
corners (ledger bench, v1_minus_vx_mv; run P: 28 to 32), and R3, 0.7 um
longer than R4, takes up the rest (O6 to O7 of the same note).

### Spread (whole run, 300 samples)

Mean, sigma and |mean| + 3 sigma of 300 mismatch samples, mV, each
condition a row of its own (offset300_*; offset is the 1.0 V, 0.9 V
one):

| inp, return | tt: mean / sigma / \|mean\| + 3 sigma | ss_cold | ss_hot |
|---|---|---|---|
| 0.8 V, 0.9 V | -0.10 / 1.70 / 5.21 | -0.20 / 1.67 / 5.21 | -0.05 / 1.73 / 5.23 |
| 0.8 V, ground | -0.13 / 1.70 / 5.24 | -0.22 / 1.67 / 5.23 | -0.08 / 1.73 / **5.26** |
| 1.0 V, 0.9 V | -0.01 / 1.69 / 5.10 | -0.14 / 1.66 / 5.12 | +0.09 / 1.72 / 5.24 |
| 1.0 V, ground | -0.04 / 1.69 / 5.12 | -0.17 / 1.66 / 5.15 | +0.06 / 1.72 / 5.21 |
| 1.2 V, 0.9 V | +0.02 / 1.69 / 5.09 | -0.14 / 1.65 / 5.10 | +0.11 / 1.71 / 5.25 |
| 1.2 V, ground | 0.00 / 1.69 / 5.07 | -0.17 / 1.65 / 5.13 | +0.08 / 1.71 / 5.22 |

Worst: 5.26 mV at ss_hot, 0.8 V in, ground return, against the
specification's 6 mV (12 % to spare); no condition is within the
revision's aim of 5.0 mV (5.07 to 5.26 mV), and sigma (1.65 to 1.73 mV)
misses the aim of 1.45 mV, which needs a larger pair and mirror than the
light inner loop allows (notes/attempts-offset300.md; signoff/pending,
aim_offset_sigma). The note's O7, on an earlier extraction, read sigma
1.55 to 1.64 and 5.11 mV at worst. Before v2's clamp (run P's 300 samples;
the whole run then read the same) the rows read 4.98 mV at worst and sigma
1.53 to 1.59 mV: the added device renumbers the random draws of every
device after it in the extracted netlist, so these 300 samples are a new
population (notes/settle-v2-excursion-cold.md).

The offset row, as the whole run samples it (40 samples, 1.0 V in, 0.9 V
return): -6.009 / +5.38 mV at tt (mean -0.31 mV, sigma 1.90 mV), -5.96 /
+5.06 mV at ss_cold (mean -0.45 mV, sigma 1.84 mV), against the
specification's 6 mV: missed at tt by 0.009 mV (signoff/pending,
ensmill:spec:offset). These 40 are the first 40 of the 300 samples above;
40 samples carry about 11 % of uncertainty on sigma, which the 300-sample
rows remove.

The model's block shares (whole run, model bench, model/errors.py; the
heavy range at 1.0 V in, 20 kOhm to 0.9 V; each block's draw from its own
mismatch run, 40 samples; spec/model/CORNER, model_offset.csv):

| corner | pair (offset_pair_sigma_mv) | current buffer (offset_buffer_sigma_mv) | stage 2 | model sigma (summed) | model \|mean\| + 3 sigma | whole buffer, 40 copies: sigma / \|mean\| + 3 sigma |
|---|---|---|---|---|---|---|
| tt | 1.06 mV | 1.18 mV | 0.05 mV | 1.59 mV | 4.88 mV | 1.77 / 5.43 mV |
| ss_cold | 1.05 mV | 1.14 mV | 0.05 mV | 1.55 mV | 4.88 mV | 1.74 / 5.47 mV |
| sf_cold | 1.05 mV | 1.19 mV | 0.06 mV | 1.58 mV | 5.01 mV | 1.76 / 5.55 mV |
| ss_hot | 1.07 mV | 1.19 mV | 0.05 mV | 1.61 mV | 4.84 mV | 1.79 / 5.40 mV |
| ff_cold | 1.05 mV | 1.17 mV | 0.05 mV | 1.57 mV | 4.87 mV | 1.75 / 5.42 mV |

The model's summed sigma reads 10 % under its own whole-buffer copies
(offset_sigma_res_pct -10.0 to -10.8 %), both on 40 draws, and 6 to 7 %
under the offset bench's 300 samples (1.65 to 1.73 mV).

The earlier core, for comparison: 40 samples, its whole run: -4.84 /
+4.38 mV at tt (sigma about 1.5 mV), -4.61 / +4.40 mV at ss_cold; 300
samples (`signoff sim signoff/ensmill.toml offset --corner tt --samples
300`, extracted): mean -0.67 mV, sigma 1.78 mV, mean - 3 sigma -6.00 mV at
tt; -0.54, 1.74 and -5.75 mV at ss_cold. Its model's block shares at tt
(`make model`, model/errors.py): current buffer 1.33 mV, pair 1.06 mV,
stage 2 0.06 mV, summed 1.70 mV (the revised core's whole run: 1.18,
1.06, 0.05 and 1.59 mV) (notes/offset-300-samples.md, design
review N10). The bench reads under the relation with the kit's own
single-device sigmas (notes/offset-relation-discrepancy.md), and each
drawing renumbers the extracted devices, so the same seeds fall on them
differently: on the earlier core the 40-sample figure moved from 4.8 to
6.1 mV between drawings that changed the tail alone (notes/attempts-loops.md,
L19 to L23).

## Loads

At the rows' loads (whole run, extracted core; worst case of each bench
over inp and return, worst corner):

| load | light PM, worst corner | light UGF, least | heavy PM, worst corner | heavy UGF, least |
|---|---|---|---|---|
| 15 pF (light least load) | 51.8 deg ss_cold (row least_light) | 8.98 MHz ss_cold | - | - |
| 20 pF | 61.3 deg ss_cold (row pm_light) | 6.73 MHz ss_cold | - | - |
| 60 pF (changeover) | 82.0 deg ss_cold (row mid_pm_light) | 2.20 MHz ss_cold (row mid_ugf_light) | 58.5 deg ss_cold (row mid_pm_heavy) | 4.49 MHz ss_cold (row mid_ugf_heavy) |
| 100 pF | 85.3 deg ff_cold (row loop_safe) | 1.28 MHz ss_cold | 71.4 deg ss_cold (row pm_heavy) | 2.67 MHz ss_cold (row ugf_heavy) |

Against CL: the model bench's model_loads.csv of the whole run (worst PM
and least UGF of six cases, each corner; the worst over the five corners
below, with the transistors' rows beside where a row sits at that load):

| load | light PM, worst corner | light UGF, least | heavy PM, worst corner | heavy UGF, least |
|---|---|---|---|---|
| 10 pF | 35.9 deg ss_cold | 13.1 MHz ss_cold | unstable (-0.4 deg ss_cold) | - |
| 15 pF (light least load) | 51.5 deg ss_cold (transistors 51.8, row least_light) | 8.78 MHz ss_cold (transistors 8.98) | 12.7 deg ss_cold | - |
| 20 pF | 60.7 deg ss_cold (transistors 61.3, row pm_light) | 6.60 MHz ss_cold (transistors 6.73) | 22.3 deg ss_cold | - |
| 50 pF | 79.1 deg ss_cold | 2.62 MHz ss_cold | 52.3 deg ss_cold | 5.31 MHz ss_cold |
| 60 pF (changeover) | 81.3 deg ss_cold (transistors 82.0, row mid_pm_light) | 2.17 MHz ss_cold (transistors 2.20, row mid_ugf_light) | 57.6 deg ss_cold (transistors 58.5, row mid_pm_heavy) | 4.43 MHz ss_cold (transistors 4.49, row mid_ugf_heavy) |
| 70 pF | 82.8 deg ss_cold | 1.85 MHz ss_cold | 61.8 deg ss_cold | 3.80 MHz ss_cold |
| 100 pF | 85.1 deg ff_cold (transistors 85.3, row loop_safe) | 1.25 MHz ss_cold (transistors 1.28) | 70.3 deg ss_cold (transistors 71.4, row pm_heavy) | 2.64 MHz ss_cold (transistors 2.67, row ugf_heavy) |
| 150 pF | 82.9 deg ff_cold | 0.79 MHz ss_cold | 78.0 deg ss_cold | 1.72 MHz ss_cold |

The whole run has no transistor run at 10, 50, 70 or 150 pF; the earlier
core's checks there (`--at cl_least=10p`, `--at cl_mid=50p,70p`) read
the transistors 2 to 4 deg above its model. The earlier core's model, for
comparison: light 36.3 deg at 10 pF and 52.6 deg at 15 pF, heavy 50.9 deg
at 50 pF, 56.3 deg at 60 pF and 69.2 deg at 100 pF, all at ss_cold.

So: the light range from 15 pF (least load, PM >= 45 deg; row least_light)
to the changeover load, 60 pF; the heavy range from 60 to 150 pF. On the
earlier core the window of the changeover ran from about 54 pF (heavy
55 deg) to about 65 pF (light 2 MHz) at the worst corners (fresh review
N3); the whole run's rows at 60 pF keep 3.5 deg and 0.20 MHz over those
limits (the model there: 2.6 deg and 0.17 MHz).

## The bare range (a third range for a bare pin)

The bare range serves loads from 2 to 20 pF, with 20 kOhm or with no
resistor (a pad, a probe, another chip's input): the light range's string
(TG on) with an internal load switched onto out, cells/ensmill_bare.spice:
5 stacked MIM units (cap_mim_m3_1 under cap_mim_m3_2, 29 x 29 um) through
res_high_po 5.73 x 3.5 um, switched to vss by nfet_01v8 2 x 5/0.15 whose
gate is sel_bare. The ledger's UGF = gm1 G_out Rc / (2 pi CL) grows as
1/CL and Rc cannot fall under the mirror's face Z (26 kOhm at tt), so the
light range alone peaks and oscillates under 15 pF (design review S3, S5);
the internal load holds the loop's load at 17 pF or more. Its series
resistance turns it resistive above 1/(2 pi R C) (about 27 MHz at tt),
which damps out near the inner crossover; the sizing sweep (series R 1 to
500 Ohm, 3 to 6 units) is notes/bare-range-levers.md. Attempts: four units
through about 270 Ohm read inner_bare 48.7 deg at ff_cold on the
extraction (`signoff sim signoff/ensmill.toml inner_bare --corner
ff_cold`, 8 % over the limit); five units through about 350 Ohm (the
design of record) 50.7 deg, before v2's clamp (the whole run: 51.1).

The load's values at the corner (ledger and model benches of the whole
run; the model measures each part alone):

| part | tt | ss_cold | sf_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| C_b, the stacked MIM (pF, model_bare_cb_pf) | 17.0 | 19.1 | 17.0 | 19.1 | 15.0 |
| R_b, XRB (Ohm, model_bare_rb_ohm) | 271 | 300 | 265 | 315 | 228 |
| switch on, Vgs = vdd, 1 mV across (Ohm, model_bare_ron_ohm, the ledger's sw_on_ohm) | 75.9 | 75.7 | 61.1 | 106.4 | 47.8 |
| nb's own capacitance, extraction (fF, model_bare_cnb_ff) | 132 | 133 | 130 | 133 | 131 |
| out's load with the switch off (fF, model_bare_off_c_ff) | 124 | 125 | 123 | 126 | 123 |

Every switch alone (ledger bench of the whole run; both ends of the TG at
1.0 V, vx's level; the load's switch on from the block runs, gate at vdd
and 1 mV across, and off with nb pushed to 1.2 V):

| switch | tt | ss_cold | sf_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| TG on (kOhm, tg_on_kohm) | 1.21 | 1.73 | 2.05 | 1.57 | 0.45 |
| TG at its operating point in the light range (kOhm, r_tg_kohm) | 0.88 | 5.12 | 3.11 | 1.60 | 0.52 |
| TG off (GOhm, tg_off_gohm) | 44.8 | 25.0 | 25.0 | 5.6 | 250 |
| TG off, leakage with 100 mV across (pA, tg_leak_pa) | 0.40 | 0.58 | 0.58 | 1.96 | 0.22 |
| load switch on (Ohm, sw_on_ohm) | 75.9 | 75.7 | 61.1 | 106.4 | 47.8 |
| load switch off, leakage at 1.2 V (pA, sw_leak_pa) | 8.2 | 2.4 | 2.5 | 70.0 | 2.5 |
| series resistance in all (Ohm, bare_rs_ohm) | 347 | 376 | 326 | 422 | 275 |

The TG off beside the four segments it shorts (about 33 kOhm) and the
load switch's leakage from a node that carries no DC are each six orders
under what would move a figure.

The drawn load's wiring (the extraction's capacitance on each net, every
capacitor that touches it summed, before the bare range and with it:
`signoff extract signoff/ensmill_core.toml ensmill_core` at 388f67c and at
70f9bd9, before v2's clamp): nbias 27.24 -> 27.35 fF, pbias 21.53 ->
21.53, vx 27.67 -> 27.74, vxc 3.29 -> 3.39, v1 61.78 -> 61.88, v2 8.77 ->
8.77, v3 993.30 -> 993.57, inn 8.89 -> 8.90, out 15.64 -> 24.70 (out's
track runs 48 um further to the load's resistor), sel_light 1.55 -> 1.54,
sel_light_b 2.85 -> 2.98, sel_bare 2.65 fF (new). The quiet lines and the
inner loop's nodes move by 0.1 fF at most; the load itself sits off the
channel, at the bottom row's end.

The bare range's rows (whole run, extracted core, worst of inp 0.8, 1.0,
1.2 V and both returns, every corner; limits in signoff/ensmill.toml):

| row (bench.figure) | limit | tt | ss_cold | sf_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| pm_bare (loop_bare.pm_deg, 20 kOhm // 5 pF) | >= 55 deg | 89.1 | 85.2 | 85.8 | 93.3 | 83.8 |
| ugf_bare (loop_bare.ugf_mhz) | >= 2 MHz | 7.45 | 5.53 | 6.84 | 5.92 | 9.58 |
| least_bare (loop_bare_least.pm_deg, 2 pF with 20 kOhm and alone) | >= 45 deg | 89.2 | 86.0 | 86.3 | 93.3 | 83.6 |
| inner_bare (inner_bare.pm_deg, 20 kOhm // 5 pF and 2 pF alone) | >= 45 deg | 52.5 | 55.1 | 52.7 | 54.5 | 51.1 |
| settle_bare (settle_bare.settle_us, 20 kOhm // 5 pF) | <= 3 us | 0.92 | 1.50 | 0.94 | 1.61 | 0.42 |
| change_pm_bare (loop_change.pm_deg, 20 kOhm // 20 pF) | >= 55 deg | 87.3 | 84.3 | 85.0 | 89.9 | 84.2 |
| change_ugf_bare (loop_change.ugf_mhz) | >= 2 MHz | 4.38 | 3.38 | 4.04 | 3.61 | 5.43 |
| change_ugf_light (loop_light.ugf_mhz, 20 kOhm // 20 pF) | >= 2 MHz | 8.23 | 6.73 | 7.63 | 7.15 | 9.69 |

The thinnest is inner_bare, 51.1 deg at ff_cold (13.6 % over its limit;
the 5 pF load to ground at 1.2 V in). The heavy and light ranges keep
every row with the load present and off (whole run: pm_heavy 71.4,
pm_light 61.3, inner_light 46.1 deg at ss_cold; the load adds about
0.12 pF on out through its off switch).

The changeover to the light range is 20 pF: the light range keeps
55 deg there (row pm_light, 61.3 deg at ss_cold) but not at 15 pF (row
least_light, 51.8 deg at ss_cold, its limit 45), and the bare range keeps
2 MHz up to about 40 pF (model below). So the bare range takes 2 to
20 pF, the light range 20 to 60 pF (15 pF least), the heavy range 60 to
150 pF.

The loop model against CL (model_loads.csv of the whole run's model
bench, worst PM and least UGF over the six cases and the five corners;
the model reads the bare range 0.7 to 0.8 deg under the transistors'
outer margin and 0.9 to 1.1 deg under the inner one, its UGF within 1.9 %,
ugf_err_bare_pct):

| CL (20 kOhm //) | 2 pF | 5 pF | 10 pF | 15 pF | 20 pF | 40 pF | 100 pF | 150 pF |
|---|---|---|---|---|---|---|---|---|
| bare PM, worst (deg) | 84.0 | 83.0 | 82.8 | 83.0 | 83.4 | 84.7 | 85.4 | 81.4 |
| bare UGF, least (MHz, ss_cold) | 6.20 | 5.42 | 4.48 | 3.82 | 3.33 | 2.18 | 1.02 | 0.68 |
| light PM, worst (deg) | -32.4 | 5.1 | 35.9 | 51.5 | 60.7 | 75.9 | 85.1 | 82.9 |
| heavy PM, worst (deg) | -47.5 | -22.4 | -0.4 | 12.7 | 22.3 | 45.4 | 70.3 | 78.0 |

Each range on the others' nominal loads (a wrong selection), the loop
broken at inn (the whole run's bench loop_wrong, which it runs for its row
wrong_bare_heavy: extracted core, schematic bias and range logic; light on
100 pF is row loop_safe, bare on 20 pF row change_pm_bare), worst PM of
the six cases:

| range on load | tt | ss_cold | sf_cold | ss_hot | ff_cold | stable (PM >= 45 deg)? |
|---|---|---|---|---|---|---|
| heavy on 20 kOhm // 20 pF | 26.1 | 21.8 | 24.3 | 28.1 | 23.0 | no: it rings |
| heavy on 20 kOhm // 5 pF | -20.5 | -21.8 | -22.3 | -18.0 | -22.8 | no: it oscillates |
| light on 20 kOhm // 5 pF | 19.4 | 5.8 | 10.7 | 22.0 | 15.5 | no: it rings |
| light on 20 kOhm // 100 pF (loop_safe) | 86.7 | 85.8 | 86.3 | 88.1 | 85.3 | yes (UGF 1.3 MHz at ss_cold) |
| bare on 20 kOhm // 100 pF (row wrong_bare_heavy) | 87.1 | 87.4 | 87.3 | 88.7 | 85.6 | yes (UGF 1.04 MHz at ss_cold) |
| bare on 20 kOhm // 20 pF (row change_pm_bare) | 87.3 | 84.3 | 85.0 | 89.9 | 84.2 | yes |

The closed loop with no break, bare range (the whole run's bench
closed_bare, row peak_bare): the largest |out/inp| above its 1 Hz value,
worst of the six cases, and the least -3 dB bandwidth:

| load | tt | ss_cold | sf_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 20 kOhm // 2 pF: peaking (dB) / bandwidth (MHz) | 0 / 7.9 | 0 / 5.3 | 0 / 7.1 | 0 / 6.0 | 0 / 11.2 |
| 2 pF alone | 0.18 / 11.9 | 0.08 / 14.1 | 0.05 / 15.0 | 0.31 / 8.4 | 0.12 / 18.8 |
| 20 kOhm // 5 pF | 0 / 7.1 | 0 / 5.0 | 0 / 6.3 | 0 / 5.3 | 0 / 9.4 |
| 20 kOhm // 15 pF | 0.003 / 5.0 | 0 / 3.5 | 0 / 4.5 | 0.005 / 4.0 | 0.015 / 6.7 |

At most 0.31 dB (2 pF alone, ss_hot; row peak_bare, at most 1 dB): the
margins of 51 to 93 deg read from the broken loops are the closed loop's
too, where the light range alone peaked 16.1 dB on 2 pF (design review S3).

## Headroom (ledger bench, whole run)

| check | tt | ss_cold | sf_cold | ss_hot | ff_cold | plan |
|---|---|---|---|---|---|---|
| pair Vds at inp = 1.2 V, least of both sides | 0.60 V | 0.29 V | 0.20 V | 0.42 V | 0.78 V | >= 0.1 V |
| tail Vds at inp = 0.8 V, 0.9 V return | 0.20 V | 0.18 V | 0.21 V | 0.20 V | 0.19 V | >= 0.15 V |
| least saturation margin, inp 0.8 V, 0.9 V return | 0.054 V (the tail) | 0.079 V (the tail) | 0.108 V (the tail) | 0.028 V (the tail) | 0.083 V (the tail) | - |
| least saturation margin, inp 1.2 V into ground | 0.354 V (the clamp's feeder XPCL) | 0.115 V (XPCL) | 0.095 V (M1) | 0.178 V (XPCL) | 0.423 V (the tail) | - |
| N3's current at 0.8 V out, 0.9 V return (R1) | 49.5 uA | 27.6 uA | 34.5 uA | 50.6 uA | 42.5 uA | - |
| output NMOS at 1.2 V into ground (row gnd_nmos, the simulated core) | 54.1 uA | 15.5 uA | 23.6 uA | 55.2 uA | 47.2 uA | >= 10 uA |

At 0.8 V in the least margin is the tail's at every corner; at ss_hot
it is 0.028 V, the thinnest of the core (run P, with the tail as one
device: 0.022 V; the earlier core's whole run gave sf_cold and ss_cold
only: 0.110 and 0.074 V, the tail too).

## Crossings

`make crossings` (signoff/crossings/crossings.toml) runs loop_heavy,
loop_light, loop_bare, inner_heavy, inner_light, inner_bare, settle,
startup and ledger once at five corners beyond the lock's, on the
extracted core with the bare range drawn (the whole run's netlist; the
bias's schematic). Worst of the benches' cases:

| corner | pm_heavy | pm_light | pm_bare | dc_gain | inner_heavy | inner_light | inner_bare | settle | gnd_nmos (ledger) | least margin (0.8 V / 1.2 V gnd) | start_us |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_lv (ff, 1.62 V, 85 C, res and cap low) | 77.9 | 75.5 | 89.7 | 82.4 | 58.6 | 46.0 | 50.9 | 0.67 us | 99.4 uA | 0.014 / 0.131 V | 0 |
| ff_cold_rchigh (ff, 1.98 V, -40 C, res and cap high) | 68.4 | 64.4 | 85.2 | 87.3 | 60.6 | 48.8 | 56.3 | 1.97 us | **9.83 uA** | 0.122 / 0.455 V | 1.97 |
| ss_cold_rclow (ss, 1.62 V, -40 C, res and cap low) | 76.1 | 63.5 | 81.1 | 86.6 | 58.7 | **43.2** | 50.4 | 1.70 us | 57.9 uA | 0.038 / 0.047 V | 1.57 |
| ss_hot_rclow (ss, 1.62 V, 85 C, res and cap low) | 75.2 | 69.6 | 84.5 | **77.8** | 58.3 | 45.6 | 50.8 | 1.26 us | 118.3 uA | -0.035 / 0.084 V | 0 |
| fs_cold (fs, 1.62 V, -40 C) | 69.4 | 64.5 | 83.0 | 86.8 | 60.1 | 48.0 | 55.6 | 1.96 us | 30.7 uA | 0.059 / 0.067 V | **1000** |

The bare range holds its rows at every crossing (pm_bare 81.1 deg and
inner_bare 50.4 deg at worst, both at ss_cold_rclow; ugf_bare 3.98 MHz at
ff_cold_rchigh). Against the crossings before v2's clamp and the C1 trim
at 12.85 um, the outer margins fell by 0.7 to 1.3 deg, the inner ones
moved by 0.8 deg at most, and the heavy step settles sooner at every
crossing (ff_cold_rchigh 4.70 -> 1.97 us); the operating points (gnd_nmos,
the least margins, start_us) did not move. Row settle_heavy_cold_supply,
run at the crossings too (-40 C, 1.8 and 1.98 V), reads 2.08 us at worst
(fs_cold, 1.98 V).

The earlier core read settle 4.51 us and gnd_nmos 8.5 uA at
ff_cold_rchigh, dc_gain 78.7 dB at ss_hot_rclow, inner_light 44.1 deg at
ss_cold_rclow and started at every crossing (fs_cold 2.22 us of settling,
its start-up within the limit).

Four misses, bold; each stands on signoff/pending under the project's own
key (crossings_*), with its analysis. Three are the earlier core's, moved
a little by the revision: at ff_cold_rchigh the bias's RB is high, so
every current is low against fast devices, and the output idles low
(9.8 uA in the output NMOS at 1.2 V into ground); at ss_hot_rclow the bias
runs high and hot, the tail leaves its saturation (margin -0.035 V at
0.8 V in) and the gain falls to 77.8 dB; at ss_cold_rclow the light inner
loop reads 43.2 deg, where low R and C speed the inner crossover. The
bias's tracking against res and cap is the common cause: a bias reference
whose current does not follow res_high_po's corner (or a trim) is the fix
to try. Three attempts on the bias (RB 10 % shorter, 10 % longer, a third
of it diffusion) are recorded in notes/attempts-crossings.md: the level
trades the ff_cold_rchigh miss against the ss_*_rclow ones. The fourth is
the filtered bias's: at fs_cold the replica's NMOS pass switches cannot
carry pm, nbias stays at 0 V through the hold and the filter charges after
it, 34 mV short at 60 us (notes/bias-replica-pass-gate.md, three
attempts). On the revised core the tail's margin at the lock's ss_hot,
0.8 V in, is 0.028 V in the whole run (Headroom above; 0.022 V in run P's
ledger bench). The settling at ff_cold_rchigh, the earlier core's fourth
miss, is met since v2's clamp (1.97 us).
