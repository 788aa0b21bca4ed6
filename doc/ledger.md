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
trim is 12.85 um (section "Loops"), and the mirror's face, the string's
segments and the pair took their present sizes (below), which moved the
ledger bench's figures and the transistor rows alike.

This revision answers Design review, third round, S1 (the offset counted
at 300 samples, |mean| + 3 sigma in each of six conditions) and S2 (the
input noise). For S1 the mirror XM3/XM4 is 32/1 (was 24/1), degenerated
by Rs, XR3 = XR4 res_high_po 1.41 x 86.8 um, and the input pair XM1/XM2
nfet_01v8_lvt 12/4 (was 10/4; two 6/4 units a side, the dummies 6/4), for
the spread; Rs's drop holds vx at v1's level with the P2 / output PMOS
finger at 6.5/0.75 (was 5/0.75), so R3 = R4 with no trim. The light inner
loop that the mirror, finger and pair cost is taken back by N3 2/0.25
(was 4/0.5), the C1 trim 12.85 x 12.85 um (was 11.5; section "Loops"),
the string's kept segment XR5 at 0.35 x 4.3 um (Rs took its resistance:
Rc_l is kept and vx's light pole rises) and the shorted segments XR1..XR4
0.35 x 7.1 um (was 8.5). The pair, Rs and the two segment lengths answer
the offset row's 40 samples, which missed at tt (-6.009 mV) with the pair
10/4, Rs 68.7 / 68 um and the segments 9 and 7.3 um
(notes/offset40-face-and-pair.md, attempts E1 to F). For S2 the core's
two NMOS sinks went to L = 2 for their flicker, the tail XMT nfet_01v8
10/2 (was 5/1) and stage 2's load XN2L 8.5/2 (was 4/1), each drawn as two
fingers (5/2 and 4.25/2, m=2), on a filtered nbias line of the bias (RF
0.35 x 860 um into CF, nfet_01v8 gate 7 x 20/20 um, corner about 9.3 kHz
at tt), whose NMOS unit is nfet_01v8 4/2. Attempts and levers:
notes/attempts-offset300.md, notes/offset40-face-and-pair.md,
notes/loops-inner-light-levers.md, notes/attempts-noise.md (N4 to N11);
the decks' operating point with the filtered bias:
notes/bias-op-transient.md.

In short (the whole run below): |mean| + 3 sigma of 300 samples 4.53 mV
at worst, sigma 1.44 to 1.47 mV (the earlier core: 6.00 mV and 1.78 mV
at tt); the offset row's 40 samples 4.64 mV at tt and the rows offset40_*
4.66 mV at worst, against the specification's 6 mV; systematic offset
-0.16 to +0.09 mV over five corners and six conditions (the offset bench
without samples); input noise 35.4 nV/rtHz at 100 kHz, tt (noise bench,
the core from its blocks' schematics as the row asks; the earlier core's
whole run: 169); supply 290 uA at tt; the output's Iq 116.6 uA at tt,
1.0 V in (ledger bench); the heavy step settles in 2.54 us at ss_cold and
2.58 us at worst at -40 C, 1.8 and 1.98 V (row settle_heavy_cold_supply;
v2's clamp XDV2 in stage 3, section "Loops").

The third range (the issue "A third range for a bare pin"): the bare
range for 2 to 20 pF, a second range pin and an internal load in the core
(section "The bare range"); the whole run below holds its rows, and the
heavy and light figures of this ledger are unchanged by it to 0.2 deg
(the load sits on out through its off switch, about 0.12 pF).

"The earlier core" below is the design before this revision (mirror
24/1 over Rs 68 um with R3 at 67.8 um, pair 10/4, tail 5/1, N2L 4/1, P2
5/0.75, N3 4/0.5, C1 trim 11.5 um, shorted segments 8.5 um, kept segment
9 um; notes/attempts-offset300.md); its figures stay only as comparison
lines, each naming its run.

Runs (each in a folder of its own; the netlist is named with each):
- **whole run** (this ledger's figures unless a section says otherwise):
  `signoff run signoff/ensmill.toml`, as `make test` runs it, by .ci/run
  on a clean clone of 518e0a3 (build/signoff/ensmill): verdict SIGNOFF
  PASS, 50 of 50 rows met, the 4 planted faults each caught. Every bench
  at its rows' corners, the core simulated from its Magic extraction
  (layout/ensmill_core.tcl;
  build/signoff/ensmill/netlists/ensmill_core.spice) for the transistor
  rows, the bias and range logic from their schematics; the ledger bench's
  and the model's blocks from their schematics, the tail and N2L in two
  fingers each. It holds the model bench at the five corners, the loop_mm
  bench (40 mismatch samples at ss_cold), the offset row and the rows
  offset40_* at 40 samples and the rows offset300_* at 300. signoff labels
  its rows "met on the schematic", as the bias and the range logic have no
  layout. The same .ci/run's `signoff run signoff/ensmill_core.toml`
  (build/signoff/ensmill_core): SIGNOFF PASS, DRC 0, LVS 35 devices; the
  core's drawn box 379.6 x 104.5 um (39670 um2).
- **systematic offset**: the offset bench without mismatch samples,
  `signoff sim signoff/ensmill.toml offset --corner
  tt,ss_cold,sf_cold,ss_hot,ff_cold --samples 0`, on the whole run's
  extracted netlist (the same ensmill_core.spice), the bias and range
  logic from their schematics.
- **run P** (before the sinks were drawn in fingers in the schematic):
  `signoff sim
  signoff/ensmill.toml inner_light inner_heavy loop_mid loop_light
  loop_heavy loop_safe loop_least settle supply psrr buffer ledger offset
  startup noise --samples 0` at tt, ss_cold, sf_cold, ss_hot and ff_cold
  (each bench at its rows' corners: supply, psrr and noise at tt), on the
  extraction before v2's clamp (C1 trim 12.3 um), with the pair 10/4 and
  Rs 68.7 / 68 um: the core simulated from its Magic extraction
  (layout/ensmill_core.tcl), the bias and range logic from their
  schematics; the offset bench without mismatch samples. Its figures stay
  only as comparison lines, each naming it.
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
| input pair | XM1, XM2 nfet_01v8_lvt 12/4 (two 6/4 units a side); tail XMT nfet_01v8 5/2 m=2 on nbias | 6.9 / 4.6 uA a side (tail 13.8 / 9.3) | gm1 90.4 uS (83.2 ss_cold) | R1 = 1/(gds1 + gds3) = 0.48 MOhm, A1 = 43.8 | C1 = 647 fF: gates of P2 and the output PMOS, the C1 trim 12.85 x 12.85 um, wiring | inside the Miller loop |
| mirror (current buffer) | XM3, XM4 pfet_01v8_lvt 32/1, wells on their sources; Rs XR3 = XR4 res_high_po 1.41 x 86.8 | 6.9 / 4.6 uA | gm_m 97.7 uS | face Z = 1/gm_m + Rs = 30.5 kOhm (Rs 20.3), 34.2 at ss_cold | C_vx 216 fF | vx 44 / 46 MHz heavy, 144 / 103 MHz light |
| stage 2 | XP2 pfet_01v8_lvt 6.5/0.75; load XN2L nfet_01v8 4.25/2 m=2 on nbias; shunt Rz 0.35 x 74 (74.6 kOhm) and Cz 4 x 18 x 18 um (2.64 pF) from v2 to v3 | 11.9 / 8.0 uA | gm2 99.4 uS | above the shunt's zero R2 = Rz/(1 + A3): A2 = 2.31 (2.48 ss_cold) | C2 21.3 fF | v2 322 / 277 MHz |
| stage 3 | XN3 nfet_01v8 2/0.25; diode XND 1/1 m=2; source XP3 pfet_01v8 100/1; clamp XPCL, XNCL, XNDR, XMCL (off); v2's clamp XDV2 nfet_01v8_lvt 0.42/0.5 to v3 (off) | P3 114.1 = N3 57.9 + ND 56.1 uA (ss_cold 72.0 = 35.4 + 36.6) | gm3 434 uS, gm_d 204 uS | 1/(gm_d + gds) 4.6 kOhm, A3 = 1.98 (1.81 ss_cold) | C3 235 fF (CSMC's bottom plates and the route in it) | v3 148 / 141 MHz |
| output | XPO pfet_01v8_lvt 6.5/0.75 m=10; XNO nfet_01v8 1/1 m=4 | Iq 116.6 uA (PO), 111.6 uA (NO); ss_cold 78.05 / 73.05 | gm_PO 982 uS, gm4 405 uS | rout 32.0 kOhm, RL' 12.3 kOhm | CL 100 pF | RL' CL = 1.23 us |
| comp | CSMC stacked cap_mim_m3_1 + cap_mim_m3_2, 5 + 5 units of 29 x 29 um; XR1..XR4 0.35 x 7.1 um, XR5 0.35 x 4.3 um; TG nfet 4/0.15 + pfet_01v8_lvt 8/0.35 | - | - | Rseg 8.0 kOhm, Rkept 5.2 kOhm, R_TG 0.93 kOhm (6.2 at ss_cold); Rc_h 67.9, Rc_l 36.7 kOhm (74.2, 45.1 at ss_cold) | CSMC 17.0 pF (19.1 ss_cold) | tau_h 1.15 us, tau_l 0.62 us (1.42 / 0.86 at ss_cold) |
| bias | ensmill_bias (schematic): constant-gm loop on the nfet_01v8 4/2 unit; nbias (XMT, XN2L) through RF 0.35 x 860 um into CF, nfet_01v8 gate 7 x 20/20 um; pbias unfiltered | 16.9 uA in all at tt (supply bench); nbias unit 5.41 / 3.63 uA (startup bench) | - | RF 857 kOhm at tt (the filter's ac run, N11 of notes/attempts-noise.md, not the whole run) | CF 19.7 pF at tt (the same ac run) | filter corner 9.3 kHz at tt (the same ac run); start-up 0.84 us at tt, 3.07 us at worst (sf_cold; row startup, whole run) |

Run P's ledger bench, with the sinks as one device each (and the pair
10/4), read for comparison: the tail 14.6 / 10.2 uA, gm1 87.1 uS, A2 2.53,
A3 1.85, Iq 126.4 uA (PO) and 121.4 uA (NO) at tt; the fingers' lower
current took about 6 % off the tail at tt and 8 % off the output's Iq.

Supply (supply bench, whole run): 290 uA at tt against 350 uA (the
earlier core's whole run: 285 uA; the first cut: 243 uA), of it the bias
16.9 uA and the clamp's replica 5.5 uA (XPCL, ledger bench). R_TG reaches
6.2 kOhm at ss_cold against the plan's 3 kOhm: at vx's level the TG's
NMOS is nearly off at 1.62 V, cold, and its PMOS carries it; in parallel
with the four shorted segments (34.4 kOhm there) it moves Rc_l by 13 %
(45.1 kOhm against 39.8 with Rkept and Z alone), which the light rows
carry (tau_l 0.86 us against the plan's 0.40 to 0.60: a low light zero
only adds phase lead).

## Loops (whole run: the extracted core; the relations from its ledger bench)

| quantity | relation | tt | ss_cold | worst corner |
|---|---|---|---|---|
| inner crossover, heavy | w_c = A2 A3 / (Rc_h C1) (ledger bench) | 16.5 MHz (inner_heavy's crossing 17.5) | 14.8 MHz (15.6) | - |
| inner crossover, light | the same with Rc_l | 30.6 MHz (inner_light's crossing 32.2) | 24.3 MHz (27.1) | - |
| outer UGF, heavy | gm1 G_out Rc_h / (2 pi CL), G_out = gm4 + gm_PO / (A2 A3) | 3.83 MHz (loop_heavy; ground return, 4.65 to 0.9 V) | 2.65 MHz | 2.65 ss_cold |
| pm_heavy | loop_heavy | 75.0 deg | 71.6 deg | 71.6 ss_cold |
| pm_light | loop_light | 72.4 deg | 61.0 deg | 61.0 ss_cold |
| inner_heavy | inner_heavy (break at vx, outer loop closed) | 58.9 deg | 59.9 deg | 58.6 sf_cold |
| inner_light | inner_light | 49.2 deg | 47.6 deg | 47.6 ss_cold |
| dc_gain | loop_heavy at 1 Hz | 88.4 dB | 87.9 dB | 85.1 sf_cold |
| settle_heavy | settle (5 kOhm source, 20 ns edge) | 1.73 us | 2.54 us | 2.54 ss_cold |

The earlier core's whole run, for comparison: pm_heavy 71.3, pm_light
64.3, inner_light 46.3 deg and ugf_heavy 3.06 MHz at ss_cold, inner_heavy
60.3 deg (ff_cold), dc_gain 83.8 dB and settle_heavy 2.82 us (sf_cold).

The revision's mirror, wider P2 finger and pair cost the light inner loop
most. What moves it at ss_cold, measured by edits of one extraction
(notes/loops-inner-light-levers.md): each 20 fF on vx about 2.3 deg, the
mirror 24/1 -> 32/1 -2.2 deg, the P2/PO finger 5 -> 6.5 um -2.4 deg, N3
4/0.5 -> 2/0.25 +3.9 deg (less gate on v2), C1 +50 fF +2.0 deg for -2.2
deg of mid_pm_heavy; and (notes/offset40-face-and-pair.md) the mirror's
face, Rs 86.8 um with the kept segment 4.3 um, about +3 deg as vx's light
pole rises, the pair 10/4 -> 12/4 -1.5 deg. N3 2/0.25, the C1 trim at
12.85 um, the mirror's face and the shorted segments at 7.1 um (for
mid_pm_heavy) leave inner_light 47.6 deg at ss_cold and mid_pm_heavy
58.8 deg in the whole run. The note's 50 deg aim is not reached; its
remaining lever, less wiring on vx and v2, is not drawn in this revision.
Aims missed, each on signoff/pending (aim_*), the rows' limits met:
inner_light 47.6 against 50 deg and mid_pm_heavy 58.8 against 60 deg,
both at ss_cold. The aim of 2.6 us on settle_heavy is met: 2.54 us at
ss_cold. On the earlier core the drawing had cost the inner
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
12.3). settle_heavy reads 2.54 us at ss_cold in the whole run, and row
settle_heavy_cold_supply (tt and ss_cold at -40 C, 1.8 and 1.98 V) 2.58 us
at worst (ss_cold, 1.98 V, load returned to 0.9 V); the mirror's larger
face leaves more of the slow doublet in the step's tail than the core
before it did (2.21 and 2.28 us; notes/offset40-face-and-pair.md). The
ledger bench and the model carry the clamp's wiring, not the device (no
entry in their device lists).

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
loop_mm holds over its 40 samples at ss_cold with at least 66.8 deg
(sample 7) and 85.4 dB (sample 11), against the rows' 55 deg and 80 dB.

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
| tt | -0.81 deg | -0.64 deg | +1.40 deg | -0.22 deg | 0.8 % |
| ss_cold | -1.21 deg | -0.79 deg | +1.31 deg | +0.37 deg | 0.8 % |
| sf_cold | -0.90 deg | -0.91 deg | +1.17 deg | -0.21 deg | 0.5 % |
| ss_hot | -0.77 deg | -0.54 deg | +1.52 deg | -0.26 deg | 1.0 % |
| ff_cold | -1.03 deg | -0.86 deg | +1.37 deg | -0.14 deg | 0.6 % |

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
negative: it creeps up). Where two slow poles meet and split into a
nearly real conjugate pair (|Im p| < 0.25 |Re p|), as the light and bare
ranges' do at 1.2 V in at tt and ff_cold with the mirror's larger face,
the model counts the pair as one doublet, its tail the pair's sum
(model/ensmill_model.py, doublets()). A second doublet, of the stage-2
shunt Rz-Cz, sat at 450 to 520 kHz in both ranges on the earlier core (the
whole run's model bench does not print it). Runs: the whole run's model bench
(spec/model/CORNER: model_*_settle_*, model_*_doublet_*, model_step.csv)
and its settle bench on the extracted core, whose light-range copies
(20 pF, heavy tied low) print settle_light_us beside the row's figure.

| corner | heavy: transistors to 2 mV (us) | model to 2 mV | model to 0.1 mV | heavy doublet: pole / zero, tail | light: transistors to 2 mV | model to 2 mV | model to 0.1 mV | light doublet: pole / zero, tail |
|---|---|---|---|---|---|---|---|---|
| tt | 1.73 | 0.59 | 4.40 | 175 / 170 kHz, +12.5 mV | 0.92 | 1.16 | 2.42 | 408 / 450 kHz, -66.0 mV |
| ss_cold | 2.54 | 1.23 | 4.99 | 143 / 140 kHz, +9.0 mV | 1.65 | 2.21 | 4.18 | 246 / 318 kHz, -64.7 mV |
| sf_cold | 2.12 | 0.72 | 4.53 | 180 / 174 kHz, +16.7 mV | 0.97 | 1.40 | 2.76 | 368 / 433 kHz, -62.7 mV |
| ss_hot | 1.49 | 1.32 | 3.24 | 134 / 134 kHz, -1.2 mV | 1.62 | 1.91 | 3.67 | 280 / 348 kHz, -64.4 mV |
| ff_cold | 1.75 | 1.64 | 3.72 | 235 / 223 kHz, +23.7 mV | 0.35 | 0.65 | 1.47 | 582 / 596 kHz, -19.6 mV |

Reading: in the heavy range the zero sits within 5 % of the pole at every
corner (the string and CSMC were sized for 100 pF): the tail is under
24 mV and 0.1 mV takes 3.24 to 4.99 us. The transistors' 2 mV figure is
longer than the model's at every corner, by 0.11 us (ff_cold) to 1.40 us
(sf_cold): the slew (the tail's current into CSMC on a 0.4 V step, which
a small-signal model does not hold). In the light range the zero sits 2
to 29 % above the pole (its Rc is set by the inner loop, not by the 20 pF
load): a tail of 20 to 66 mV that creeps up, 1.5 to 4.2 us to 0.1 mV. There the model reads 0.2 to 0.6 us longer
than the transistors at 2 mV: the record starts at the final operating
point, where the large step's first part runs at others. No row is set on
either range's 0.1 mV time; the datasheet gives them as the model's.

The earlier core's whole run, for comparison: heavy, model to 0.1 mV
2.81 to 5.88 us, tails -6.7 to +15.7 mV; light, 1.71 to 4.30 us, tails
-20.2 to -61.2 mV.

## The offset

The rho relation of the plan, with the degenerated mirror's face
Z = 1/gm_m + Rs in place of 1/gm_m:

    mirror share = sqrt(2) A_VT / sqrt(W L)_mirror x 1 / (Z gm1)    (1/(Z gm1) = 0.36 at tt)
    pair share   = sqrt(2) 5.456 mV um / sqrt(W L)_pair

1/(Z gm1) is the ledger bench's rho (whole run): 0.36 at tt, 0.35 to 0.36
over the five corners (0.45 at tt with Rs at 68 um and the 10/4 pair).

### Systematic offset (offset bench, no samples)

The whole run samples its offset bench and prints no nominal; the table is
the same bench without samples on the whole run's netlist (Runs:
systematic offset). The whole run's model bench reads the 1.0 V, 0.9 V
column's figures again on its whole-buffer copy
(whole_offset_systematic_mv: -0.019, -0.088, -0.110, +0.055, -0.054 mV
over tt, ss_cold, sf_cold, ss_hot, ff_cold).

mV, input-referred; inp 0.8, 1.0, 1.2 V, the load returned to 0.9 V or
to ground (off_0v8_v09_mv and so on):

| corner | 0.8 V, 0.9 V | 0.8 V, gnd | 1.0 V, 0.9 V | 1.0 V, gnd | 1.2 V, 0.9 V | 1.2 V, gnd |
|---|---|---|---|---|---|---|
| tt | -0.085 | -0.103 | -0.019 | -0.037 | +0.011 | -0.006 |
| ss_cold | -0.134 | -0.154 | -0.088 | -0.107 | -0.066 | -0.086 |
| sf_cold | -0.145 | -0.164 | -0.110 | -0.128 | -0.131 | -0.160 |
| ss_hot | -0.040 | -0.064 | +0.055 | +0.033 | +0.095 | +0.071 |
| ff_cold | -0.101 | -0.116 | -0.054 | -0.069 | -0.027 | -0.041 |

From -0.16 mV (sf_cold, 0.8 V, ground) to +0.09 mV (ss_hot, 1.2 V, 0.9 V
return), inside the revision's aim of 0.25 mV; the earlier core read
-0.50 to -0.92 mV (notes/attempts-offset300.md). Its cause was v1
sitting under vx (P2's Vsg) with R3's trim sized for the undegenerated
mirror. Rs's drop at 86.8 um now brings vx to v1's level: v1 - vx reads
-11.2 to +2.4 mV over the five corners (ledger bench of the whole run,
v1_minus_vx_mv; -30 to -33 mV with Rs at 68 um, which R3's 0.7 um trim
took up), so M3 and M4 see the same Vsd and R3 = R4.

### Spread (whole run, 300 samples)

Mean, sigma and |mean| + 3 sigma of 300 mismatch samples, mV, each
condition a row of its own (offset300_*; offset is the 1.0 V, 0.9 V
one):

| inp, return | tt: mean / sigma / \|mean\| + 3 sigma | ss_cold | ss_hot |
|---|---|---|---|
| 0.8 V, 0.9 V | -0.09 / 1.46 / 4.47 | -0.15 / 1.45 / 4.51 | -0.04 / 1.47 / 4.44 |
| 0.8 V, ground | -0.11 / 1.46 / 4.49 | -0.17 / 1.45 / **4.53** | -0.07 / 1.47 / 4.47 |
| 1.0 V, 0.9 V | -0.02 / 1.45 / 4.38 | -0.10 / 1.44 / 4.43 | +0.05 / 1.46 / 4.43 |
| 1.0 V, ground | -0.04 / 1.45 / 4.40 | -0.12 / 1.44 / 4.45 | +0.03 / 1.46 / 4.41 |
| 1.2 V, 0.9 V | +0.01 / 1.45 / 4.36 | -0.08 / 1.44 / 4.40 | +0.09 / 1.46 / 4.47 |
| 1.2 V, ground | -0.01 / 1.45 / 4.36 | -0.10 / 1.44 / 4.43 | +0.07 / 1.46 / 4.45 |

Worst: 4.53 mV at ss_cold, 0.8 V in, ground return, against the
specification's 6 mV (24 % to spare); every condition is within the
revision's aim of 5.0 mV (4.36 to 4.53 mV). Sigma reads 1.44 to 1.47 mV
against the aim of 1.45 mV: at or within it at 1.0 and 1.2 V in at
ss_cold and at 1.2 V in at tt, over it by 0.02 mV at most elsewhere; more
pair area at the same gm1 costs mid_ugf_light
(notes/offset40-face-and-pair.md, E3 and H; notes/attempts-offset300.md;
signoff/pending, aim_offset_sigma). The core before the mirror's face and
the 12/4 pair read sigma 1.65 to 1.73 mV and 5.26 mV at worst (the whole
run of that core). A resized device's generated cell takes a new name,
and Magic's extraction lists its devices elsewhere in the netlist, so the
same seeds fall on the devices differently, as with v2's added clamp:
these 300 samples are a new population, and sigma over 300 samples is the
measure of the spread (notes/offset40-face-and-pair.md).

The offset row and the rows offset40_*, as the whole run samples them: the
first 40 of the 300 samples above, at tt and ss_cold (the offset row is
1.0 V in, 0.9 V return), mV:

| inp, return | tt: mean / sigma / \|mean\| + 3 sigma | ss_cold |
|---|---|---|
| 0.8 V, 0.9 V (offset40_0v8_v09) | +0.06 / 1.51 / 4.60 | 0.00 / 1.50 / 4.52 |
| 0.8 V, ground (offset40_0v8_gnd) | +0.05 / 1.51 / 4.58 | -0.03 / 1.50 / 4.54 |
| 1.0 V, 0.9 V (offset) | +0.13 / 1.50 / 4.64 | +0.04 / 1.49 / 4.52 |
| 1.0 V, ground (offset40_1v0_gnd) | +0.11 / 1.50 / 4.62 | +0.02 / 1.49 / 4.50 |
| 1.2 V, 0.9 V (offset40_1v2_v09) | +0.16 / 1.50 / **4.66** | +0.06 / 1.49 / 4.52 |
| 1.2 V, ground (offset40_1v2_gnd) | +0.14 / 1.50 / 4.64 | +0.02 / 1.49 / 4.50 |

The offset row reads -4.39 / +4.64 mV at tt and -4.45 / +4.52 mV at
ss_cold (mean - 3 sigma / mean + 3 sigma), the rows offset40_* 4.66 mV at
worst (tt, 1.2 V in, 0.9 V return), against the specification's 6 mV:
met with 1.34 mV to spare. 40 samples carry about 11 % of uncertainty on
sigma, which the 300-sample rows remove.

The model's block shares (whole run, model bench, model/errors.py; the
heavy range at 1.0 V in, 20 kOhm to 0.9 V; each block's draw from its own
mismatch run, 40 samples; spec/model/CORNER, model_offset.csv):

| corner | pair (offset_pair_sigma_mv) | current buffer (offset_buffer_sigma_mv) | stage 2 | model sigma (summed) | model \|mean\| + 3 sigma | whole buffer, 40 copies: sigma / \|mean\| + 3 sigma |
|---|---|---|---|---|---|---|
| tt | 0.97 mV | 0.95 mV | 0.04 mV | 1.36 mV | 4.28 mV | 1.37 / 4.17 mV |
| ss_cold | 0.96 mV | 0.93 mV | 0.05 mV | 1.34 mV | 4.28 mV | 1.36 / 4.24 mV |
| sf_cold | 0.96 mV | 0.97 mV | 0.05 mV | 1.36 mV | 4.38 mV | 1.38 / 4.31 mV |
| ss_hot | 0.98 mV | 0.95 mV | 0.05 mV | 1.37 mV | 4.24 mV | 1.38 / 4.14 mV |
| ff_cold | 0.96 mV | 0.95 mV | 0.04 mV | 1.35 mV | 4.27 mV | 1.36 / 4.18 mV |

The model's summed sigma reads within 1.6 % of its own whole-buffer copies
(offset_sigma_res_pct -0.5 to -1.6 %), both on 40 draws, and 6 to 8 %
under the offset bench's 300 samples (1.44 to 1.47 mV).

The earlier core, for comparison: 40 samples, its whole run: -4.84 /
+4.38 mV at tt (sigma about 1.5 mV), -4.61 / +4.40 mV at ss_cold; 300
samples (`signoff sim signoff/ensmill.toml offset --corner tt --samples
300`, extracted): mean -0.67 mV, sigma 1.78 mV, mean - 3 sigma -6.00 mV at
tt; -0.54, 1.74 and -5.75 mV at ss_cold. Its model's block shares at tt
(`make model`, model/errors.py): current buffer 1.33 mV, pair 1.06 mV,
stage 2 0.06 mV, summed 1.70 mV (the whole run: 0.95, 0.97, 0.04 and
1.36 mV) (notes/offset-300-samples.md, design review N10). The bench reads under the relation with the kit's own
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
| 15 pF (light least load) | 51.8 deg ss_cold (row least_light) | 8.87 MHz ss_cold | - | - |
| 20 pF | 61.0 deg ss_cold (row pm_light) | 6.66 MHz ss_cold | - | - |
| 60 pF (changeover) | 81.5 deg ss_cold (row mid_pm_light) | 2.19 MHz ss_cold (row mid_ugf_light) | 58.8 deg ss_cold (row mid_pm_heavy) | 4.46 MHz ss_cold (row mid_ugf_heavy) |
| 100 pF | 84.1 deg ff_cold (row loop_safe) | 1.27 MHz ss_cold | 71.6 deg ss_cold (row pm_heavy) | 2.65 MHz ss_cold (row ugf_heavy) |

Against CL: the model bench's model_loads.csv of the whole run (worst PM
and least UGF of six cases, each corner; the worst over the five corners
below, with the transistors' rows beside where a row sits at that load):

| load | light PM, worst corner | light UGF, least | heavy PM, worst corner | heavy UGF, least |
|---|---|---|---|---|
| 10 pF | 36.0 deg ss_cold | 13.0 MHz ss_cold | unstable (-1.4 deg ff_cold) | - |
| 15 pF (light least load) | 51.2 deg ss_cold (transistors 51.8, row least_light) | 8.72 MHz ss_cold (transistors 8.87) | 12.2 deg ss_cold | - |
| 20 pF | 60.2 deg ss_cold (transistors 61.0, row pm_light) | 6.57 MHz ss_cold (transistors 6.66) | 22.0 deg ss_cold | - |
| 50 pF | 78.6 deg ss_cold | 2.62 MHz ss_cold | 52.4 deg ss_cold | 5.31 MHz ss_cold |
| 60 pF (changeover) | 80.8 deg ss_cold (transistors 81.5, row mid_pm_light) | 2.17 MHz ss_cold (transistors 2.19, row mid_ugf_light) | 57.7 deg ss_cold (transistors 58.8, row mid_pm_heavy) | 4.43 MHz ss_cold (transistors 4.46, row mid_ugf_heavy) |
| 70 pF | 82.3 deg ss_cold | 1.84 MHz ss_cold | 61.9 deg ss_cold | 3.80 MHz ss_cold |
| 100 pF | 84.0 deg ff_cold (transistors 84.1, row loop_safe) | 1.25 MHz ss_cold (transistors 1.27) | 70.4 deg ss_cold (transistors 71.6, row pm_heavy) | 2.64 MHz ss_cold (transistors 2.65, row ugf_heavy) |
| 150 pF | 80.1 deg ff_cold | 0.79 MHz ss_cold | 78.0 deg ss_cold | 1.72 MHz ss_cold |

The whole run has no transistor run at 10, 50, 70 or 150 pF; the earlier
core's checks there (`--at cl_least=10p`, `--at cl_mid=50p,70p`) read
the transistors 2 to 4 deg above its model. The earlier core's model, for
comparison: light 36.3 deg at 10 pF and 52.6 deg at 15 pF, heavy 50.9 deg
at 50 pF, 56.3 deg at 60 pF and 69.2 deg at 100 pF, all at ss_cold.

So: the light range from 15 pF (least load, PM >= 45 deg; row least_light)
to the changeover load, 60 pF; the heavy range from 60 to 150 pF. On the
earlier core the window of the changeover ran from about 54 pF (heavy
55 deg) to about 65 pF (light 2 MHz) at the worst corners (fresh review
N3); the whole run's rows at 60 pF keep 3.8 deg and 0.19 MHz over those
limits (the model there: 2.7 deg and 0.17 MHz).

## The bare range (a third range for a bare pin)

The bare range serves loads from 2 to 20 pF, with 20 kOhm or with no
resistor (a pad, a probe, another chip's input): the light range's string
(TG on) with an internal load switched onto out, cells/ensmill_bare.spice:
5 stacked MIM units (cap_mim_m3_1 under cap_mim_m3_2, 29 x 29 um) through
res_high_po 5.73 x 3.5 um, switched to vss by nfet_01v8 2 x 5/0.15 whose
gate is sel_bare. The ledger's UGF = gm1 G_out Rc / (2 pi CL) grows as
1/CL and Rc cannot fall under the mirror's face Z (30.5 kOhm at tt), so the
light range alone peaks and oscillates under 15 pF (design review S3, S5);
the internal load holds the loop's load at 17 pF or more. Its series
resistance turns it resistive above 1/(2 pi R C) (about 27 MHz at tt),
which damps out near the inner crossover; the sizing sweep (series R 1 to
500 Ohm, 3 to 6 units) is notes/bare-range-levers.md. Attempts: four units
through about 270 Ohm read inner_bare 48.7 deg at ff_cold on the
extraction (`signoff sim signoff/ensmill.toml inner_bare --corner
ff_cold`, 8 % over the limit); five units through about 350 Ohm (the
design of record) 50.7 deg, before v2's clamp (the whole run: 53.2).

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
| TG at its operating point in the light range (kOhm, r_tg_kohm) | 0.93 | 6.21 | 2.28 | 1.75 | 0.53 |
| TG off (GOhm, tg_off_gohm) | 44.8 | 25.0 | 25.0 | 5.6 | 250 |
| TG off, leakage with 100 mV across (pA, tg_leak_pa) | 0.40 | 0.58 | 0.58 | 1.96 | 0.22 |
| load switch on (Ohm, sw_on_ohm) | 75.9 | 75.7 | 61.1 | 106.4 | 47.8 |
| load switch off, leakage at 1.2 V (pA, sw_leak_pa) | 8.2 | 2.4 | 2.5 | 70.0 | 2.5 |
| series resistance in all (Ohm, bare_rs_ohm) | 347 | 376 | 326 | 422 | 275 |

The TG off beside the four segments it shorts (about 32 kOhm) and the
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

The wiring with the mirror's face and the 12/4 pair (the same sum, from
`signoff extract signoff/ensmill_core.toml ensmill_core` at 82b0734 and
at 518e0a3): nbias 27.69 -> 27.69 fF, pbias 21.53 -> 21.53, vx 27.74 ->
28.18 (the pair's wider drains), vxc 3.39 -> 2.96 (the shorter kept
segment), v1 63.71 -> 64.14, v2 10.46 -> 10.46, v3 996.57 -> 996.57, inn
8.90 -> 9.32, the tail 18.98 -> 20.09, s3 32.46 and s4 32.40 unchanged
(the mirror's longer resistors run away from the channel, on the row's
far side). The quiet lines do not move; vx gains 0.44 fF.

The bare range's rows (whole run, extracted core, worst of inp 0.8, 1.0,
1.2 V and both returns, every corner; limits in signoff/ensmill.toml):

| row (bench.figure) | limit | tt | ss_cold | sf_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| pm_bare (loop_bare.pm_deg, 20 kOhm // 5 pF) | >= 55 deg | 89.0 | 84.7 | 86.6 | 92.8 | 84.1 |
| ugf_bare (loop_bare.ugf_mhz) | >= 2 MHz | 7.14 | 5.47 | 6.14 | 5.79 | 9.02 |
| least_bare (loop_bare_least.pm_deg, 2 pF with 20 kOhm and alone) | >= 45 deg | 88.9 | 85.4 | 86.9 | 92.8 | 83.8 |
| inner_bare (inner_bare.pm_deg, 20 kOhm // 5 pF and 2 pF alone) | >= 45 deg | 54.6 | 56.7 | 54.8 | 56.5 | 53.2 |
| settle_bare (settle_bare.settle_us, 20 kOhm // 5 pF) | <= 3 us | 0.78 | 1.35 | 0.80 | 1.44 | 0.33 |
| change_pm_bare (loop_change.pm_deg, 20 kOhm // 20 pF) | >= 55 deg | 87.0 | 83.8 | 85.4 | 89.5 | 84.1 |
| change_ugf_bare (loop_change.ugf_mhz) | >= 2 MHz | 4.22 | 3.35 | 3.65 | 3.54 | 5.14 |
| change_ugf_light (loop_light.ugf_mhz, 20 kOhm // 20 pF) | >= 2 MHz | 7.92 | 6.66 | 6.89 | 7.00 | 9.16 |

The thinnest is inner_bare, 53.2 deg at ff_cold (18.2 % over its limit;
the 5 pF load to ground at 1.2 V in). The heavy and light ranges keep
every row with the load present and off (whole run: pm_heavy 71.6,
pm_light 61.0, inner_light 47.6 deg at ss_cold; the load adds about
0.12 pF on out through its off switch).

The changeover to the light range is 20 pF: the light range keeps
55 deg there (row pm_light, 61.0 deg at ss_cold) but not at 15 pF (row
least_light, 51.8 deg at ss_cold, its limit 45), and the bare range keeps
2 MHz up to about 40 pF (model below). So the bare range takes 2 to
20 pF, the light range 20 to 60 pF (15 pF least), the heavy range 60 to
150 pF.

The loop model against CL (model_loads.csv of the whole run's model
bench, worst PM and least UGF over the six cases and the five corners;
the model reads the bare range 0.6 to 0.9 deg under the transistors'
outer margin and 1.1 to 1.6 deg under the inner one, its UGF within 2.0 %,
ugf_err_bare_pct):

| CL (20 kOhm //) | 2 pF | 5 pF | 10 pF | 15 pF | 20 pF | 40 pF | 100 pF | 150 pF |
|---|---|---|---|---|---|---|---|---|
| bare PM, worst (deg) | 84.2 | 83.2 | 82.8 | 82.7 | 82.8 | 84.2 | 83.7 | 78.4 |
| bare UGF, least (MHz, ss_cold) | 6.17 | 5.39 | 4.46 | 3.81 | 3.32 | 2.18 | 1.03 | 0.69 |
| light PM, worst (deg) | -32.0 | 6.1 | 36.0 | 51.2 | 60.2 | 75.4 | 84.0 | 80.1 |
| heavy PM, worst (deg) | -50.6 | -24.3 | -1.4 | 12.2 | 22.0 | 45.4 | 70.4 | 78.0 |

Each range on the others' nominal loads (a wrong selection), the loop
broken at inn (the whole run's bench loop_wrong, which it runs for its row
wrong_bare_heavy: extracted core, schematic bias and range logic; light on
100 pF is row loop_safe, bare on 20 pF row change_pm_bare), worst PM of
the six cases:

| range on load | tt | ss_cold | sf_cold | ss_hot | ff_cold | stable (PM >= 45 deg)? |
|---|---|---|---|---|---|---|
| heavy on 20 kOhm // 20 pF | 25.6 | 21.7 | 24.3 | 27.3 | 23.0 | no: it rings |
| heavy on 20 kOhm // 5 pF | -22.3 | -23.3 | -23.9 | -19.8 | -24.5 | no: it oscillates |
| light on 20 kOhm // 5 pF | 23.9 | 7.5 | 17.6 | 25.3 | 20.8 | no: it rings |
| light on 20 kOhm // 100 pF (loop_safe) | 85.7 | 85.3 | 85.7 | 87.1 | 84.1 | yes (UGF 1.27 MHz at ss_cold) |
| bare on 20 kOhm // 100 pF (row wrong_bare_heavy) | 85.7 | 86.8 | 86.3 | 87.6 | 83.9 | yes (UGF 1.04 MHz at ss_cold) |
| bare on 20 kOhm // 20 pF (row change_pm_bare) | 87.0 | 83.8 | 85.4 | 89.5 | 84.1 | yes |

The closed loop with no break, bare range (the whole run's bench
closed_bare, row peak_bare): the largest |out/inp| above its 1 Hz value,
worst of the six cases, and the least -3 dB bandwidth:

| load | tt | ss_cold | sf_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 20 kOhm // 2 pF: peaking (dB) / bandwidth (MHz) | 0 / 7.5 | 0 / 5.3 | 0 / 6.3 | 0 / 5.6 | 0 / 10.6 |
| 2 pF alone | 0.18 / 11.9 | 0.08 / 14.1 | 0.07 / 13.3 | 0.26 / 8.4 | 0.14 / 17.8 |
| 20 kOhm // 5 pF | 0 / 7.1 | 0 / 5.0 | 0 / 5.6 | 0 / 5.3 | 0 / 9.4 |
| 20 kOhm // 15 pF | 0.008 / 5.0 | 0 / 3.5 | 0 / 4.2 | 0 / 4.0 | 0.033 / 6.3 |

At most 0.26 dB (2 pF alone, ss_hot; row peak_bare, at most 1 dB): the
margins of 53 to 93 deg read from the broken loops are the closed loop's
too, where the light range alone peaked 16.1 dB on 2 pF (design review S3).

## Headroom (ledger bench, whole run)

| check | tt | ss_cold | sf_cold | ss_hot | ff_cold | plan |
|---|---|---|---|---|---|---|
| pair Vds at inp = 1.2 V, least of both sides | 0.59 V | 0.29 V | 0.19 V | 0.40 V | 0.77 V | >= 0.1 V |
| tail Vds at inp = 0.8 V, 0.9 V return | 0.21 V | 0.19 V | 0.22 V | 0.21 V | 0.20 V | >= 0.15 V |
| least saturation margin, inp 0.8 V, 0.9 V return | 0.065 V (the tail) | 0.088 V (the tail) | 0.117 V (the tail) | 0.041 V (the tail) | 0.093 V (the tail) | - |
| least saturation margin, inp 1.2 V into ground | 0.354 V (the clamp's feeder XPCL) | 0.115 V (XPCL) | 0.093 V (M1) | 0.178 V (XPCL) | 0.433 V (the tail) | - |
| N3's current at 0.8 V out, 0.9 V return (R1) | 49.5 uA | 27.6 uA | 34.5 uA | 50.6 uA | 42.5 uA | - |
| output NMOS at 1.2 V into ground (row gnd_nmos, the simulated core) | 54.1 uA | 15.5 uA | 23.6 uA | 55.2 uA | 47.2 uA | >= 10 uA |

At 0.8 V in the least margin is the tail's at every corner; at ss_hot
it is 0.041 V, the thinnest of the core (0.028 V with the 10/4 pair; run
P, with the tail as one device: 0.022 V; the earlier core's whole run gave
sf_cold and ss_cold only: 0.110 and 0.074 V, the tail too).

## Crossings

`make crossings` (signoff/crossings/crossings.toml) runs loop_heavy,
loop_light, loop_bare, inner_heavy, inner_light, inner_bare, settle,
startup and ledger once at five corners beyond the lock's, on the
extracted core with the bare range drawn (the whole run's netlist; the
bias's schematic). Worst of the benches' cases:

| corner | pm_heavy | pm_light | pm_bare | dc_gain | inner_heavy | inner_light | inner_bare | settle | gnd_nmos (ledger) | least margin (0.8 V / 1.2 V gnd) | start_us |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_lv (ff, 1.62 V, 85 C, res and cap low) | 77.5 | 75.6 | 89.5 | 83.5 | 58.1 | 48.1 | 52.8 | 0.58 us | 99.4 uA | 0.028 / 0.131 V | 0 |
| ff_cold_rchigh (ff, 1.98 V, -40 C, res and cap high) | 68.9 | 65.9 | 85.5 | 88.7 | 60.3 | 51.4 | 58.3 | 2.28 us | **9.84 uA** | 0.130 / 0.455 V | 1.97 |
| ss_cold_rclow (ss, 1.62 V, -40 C, res and cap low) | 76.1 | 63.0 | 80.5 | 87.7 | 58.2 | **44.6** | 51.4 | 1.79 us | 57.9 uA | 0.047 / 0.047 V | 1.57 |
| ss_hot_rclow (ss, 1.62 V, 85 C, res and cap low) | 74.2 | 69.0 | 84.0 | **79.4** | 57.8 | 47.5 | 52.6 | 1.33 us | 118.3 uA | -0.021 / 0.084 V | 0 |
| fs_cold (fs, 1.62 V, -40 C) | 69.6 | 65.5 | 83.3 | 88.3 | 59.8 | 50.4 | 57.6 | 2.18 us | 30.7 uA | 0.067 / 0.067 V | **1000** |

The bare range holds its rows at every crossing (pm_bare 80.5 deg and
inner_bare 51.4 deg at worst, both at ss_cold_rclow; ugf_bare 3.73 MHz at
ff_cold_rchigh). Against the crossings of the core before the mirror's
face and the 12/4 pair, the light inner loop gained 1.4 to 2.6 deg
(ss_cold_rclow 43.2 -> 44.6 deg), dc_gain at ss_hot_rclow 1.6 dB (77.8 ->
79.4), and the heavy step settles later at ff_cold_rchigh (1.97 ->
2.28 us, limit 3 us). Row settle_heavy_cold_supply, run at the crossings
too (-40 C, 1.8 and 1.98 V), reads 2.28 us at worst (ff_cold_rchigh,
1.98 V).

The earlier core read settle 4.51 us and gnd_nmos 8.5 uA at
ff_cold_rchigh, dc_gain 78.7 dB at ss_hot_rclow, inner_light 44.1 deg at
ss_cold_rclow and started at every crossing (fs_cold 2.22 us of settling,
its start-up within the limit).

Four misses, bold; each stands on signoff/pending under the project's own
key (crossings_*), with its analysis. Three are the earlier core's, moved
a little by the revision: at ff_cold_rchigh the bias's RB is high, so
every current is low against fast devices, and the output idles low
(9.84 uA in the output NMOS at 1.2 V into ground); at ss_hot_rclow the
bias runs high and hot, the tail leaves its saturation (margin -0.021 V at
0.8 V in) and the gain falls to 79.4 dB; at ss_cold_rclow the light inner
loop reads 44.6 deg, where low R and C speed the inner crossover. The
bias's tracking against res and cap is the common cause: a bias reference
whose current does not follow res_high_po's corner (or a trim) is the fix
to try. Three attempts on the bias (RB 10 % shorter, 10 % longer, a third
of it diffusion) are recorded in notes/attempts-crossings.md: the level
trades the ff_cold_rchigh miss against the ss_*_rclow ones. The fourth is
the filtered bias's: at fs_cold the replica's NMOS pass switches cannot
carry pm, nbias stays at 0 V through the hold and the filter charges after
it, 34 mV short at 60 us (notes/bias-replica-pass-gate.md, three
attempts). On the revised core the tail's margin at the lock's ss_hot,
0.8 V in, is 0.041 V in the whole run (Headroom above; 0.022 V in run P's
ledger bench). The settling at ff_cold_rchigh, the earlier core's fourth
miss, is met (2.28 us against 3 us).
