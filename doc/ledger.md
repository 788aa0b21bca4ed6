# ensmill ledger (revised core)

The ledger of the revised core: each stage's gm, R, C and current, the
loops' relations and their figures, the loop model's residuals, the offset
relation, the loads, the headroom and the crossings. Every figure is
simulated unless the line says "estimate"; each table names its run.

Runs (each in a folder of its own; the netlist is named with each):
- **whole run**: `signoff run signoff/ensmill.toml` (what CI runs): every
  bench at its rows' corners, the core simulated from its Magic extraction
  (layout/ensmill_core.tcl; build/signoff/ensmill/netlists/ensmill_core.spice),
  the bias and range logic from their schematics. Its figures are the
  README's results table; the ledger and model figures below are the same
  run's ledger and model benches.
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
| input pair | XM1, XM2 nfet_01v8_lvt 10/4; tail XMT nfet_01v8 5/1 | 6.9 / 5.0 uA a side (tail 13.8 / 10.0) | gm1 84.4 uS | R1 = 1/(gds1 + gds3) = 0.54 MOhm, A1 = 45.3 | C1 = 534 fF: gates of P2 and the output PMOS, the C1 trim 11.5 x 11.5 um, wiring | inside the Miller loop |
| mirror (current buffer) | XM3, XM4 pfet_01v8_lvt 24/1, wells on their sources; Rs XR3, XR4 res_high_po 1.41 x 67.8 / 68 | 6.9 / 5.0 uA | gm_m 92 uS | face Z = 1/gm_m + Rs = 26.8 kOhm (Rs 15.9), 29.1 at ss_cold | C_vx 172 fF | vx 54 / 57 MHz heavy, 120 / 102 MHz light |
| stage 2 | XP2 pfet_01v8_lvt 5/0.75; load XN2L nfet_01v8 4/1; shunt Rz 0.35 x 74 (74.6 kOhm) and Cz 4 x 18 x 18 um (2.64 pF) from v2 to v3 | 11.5 / 8.5 uA | gm2 85.4 uS | above the shunt's zero R2 = Rz/(1 + A3): A2 = 1.88 | C2 24 fF | v2 300 / 261 MHz |
| stage 3 | XN3 nfet_01v8 4/0.5; diode XND 1/1 m=2; source XP3 pfet_01v8 100/1; clamp XPCL, XNCL, XNDR, XMCL (off) | P3 113.7 = N3 59.7 + ND 54.1 uA (ss_cold 75.0 = 36.7 + 38.4) | gm3 462 uS, gm_d 201 uS | 1/(gm_d + gds) about 4.6 kOhm, A3 = 2.17 | C3 234 fF (CSMC's bottom plates and the route in it) | v3 145 / 143 MHz |
| output | XPO pfet_01v8_lvt 5/0.75 m=10; XNO nfet_01v8 1/1 m=4 | Iq 112.5 uA (PO), 107.5 uA (NO); ss_cold 81.6 / 76.6 | gm_PO 840 uS, gm4 399 uS | rout 35 kOhm, RL' 12.7 kOhm | CL 100 pF | RL' CL = 1.28 us |
| comp | CSMC stacked cap_mim_m3_1 + cap_mim_m3_2, 5 + 5 units of 29 x 29 um; XR1..XR4 0.35 x 8.5 um, XR5 0.35 x 9 um; TG nfet 4/0.15 + pfet_01v8_lvt 8/0.35 | - | - | Rseg 9.4 kOhm, Rkept 9.9 kOhm, R_TG 0.91 kOhm (6.5 at ss_cold); Rc_h 74.4, Rc_l 37.6 kOhm (80.1, 45.3 at ss_cold) | CSMC 17.0 pF (19.1 ss_cold) | tau_h 1.26 us, tau_l 0.64 us (1.53 / 0.86 at ss_cold) |
| bias | ensmill_bias (schematic, unchanged) | 16.8 uA in all | - | - | - | start-up 0 us |

Supply (supply bench, whole run): 285 uA at tt against 350 uA (the first
cut: 243 uA; P3 30 uA more, the clamp's replica 5.5 uA). R_TG reaches
6.5 kOhm at ss_cold against the plan's 3 kOhm: at vx's level (about
0.85 V there) the TG's NMOS is nearly off at 1.62 V, cold, and its PMOS
carries it; in parallel with the four shorted segments (37.6 kOhm) it moves
Rc_l by 13 %, which the light rows carry (tau_l 0.86 us against the plan's
0.40 to 0.60: a low light zero only adds phase lead).

## Loops (whole run, extracted core)

| quantity | relation | tt | ss_cold | worst corner |
|---|---|---|---|---|
| inner crossover, heavy | w_c = A2 A3 / (Rc_h C1) (ledger bench) | 16.4 MHz | 15.4 MHz | - |
| inner crossover, light | the same with Rc_l | 32.3 MHz | 27.3 MHz | - |
| outer UGF, heavy | gm1 G_out Rc_h / (2 pi CL), G_out = gm4 + gm_PO / (A2 A3) | 3.85 MHz (loop_heavy) | 3.06 MHz | 3.06 ss_cold |
| pm_heavy | loop_heavy | 74.8 deg | 71.3 deg | 71.3 ss_cold |
| pm_light | loop_light | 74.4 deg | 64.3 deg | 64.3 ss_cold |
| inner_heavy | inner_heavy (break at vx, outer loop closed) | 60.6 deg | - | 60.3 ff_cold |
| inner_light | inner_light | 47.9 deg | 46.3 deg | 46.3 ss_cold |
| dc_gain | loop_heavy at 1 Hz | 87.3 dB | - | 83.8 sf_cold |
| settle_heavy | settle (5 kOhm source, 20 ns edge) | 2.11 us | - | 2.82 sf_cold |

The drawing costs the inner loops most: on the offset revision's cells,
inner_light read 54.1 deg at ss_cold on the schematic and 42.7 deg on the
first extraction (notes/layout-offset-inner-light.md: v2 about 0.6 deg per
fF, vx about 0.18). The tail (2.5 units) and the C1 trim (11.5 um) were then
chosen with the loop model on the extraction (notes/attempts-loops.md,
L19 to L23).

### What made ss_cold's outer margins fall (the model, pole by pole)

Run: the model bench on the first cut's schematic (`signoff sim
signoff/ensmill.toml model --corner tt`, then `--corner ss_cold`, at commit
0b707a8, where the model was added), with its block runs' operating points.
On the first cut at ss_cold, 0.8 V out with the 0.9 V return, the diode took
45.4 uA of P3's 52.4 uA: N3 carried 7.0 uA (18.2 uA at tt), gm3 fell to
112 uS against gm_d 218 uS, and A3 = gm3 / gm_d fell from 0.81 to 0.50. The
model's pole list (model bench, model_poles.txt) shows both consequences: the
outer loop's second pole, which is the inner crossover w_c = A2 A3/(Rc C1),
fell from 9.3 MHz (tt) to 5.2 MHz, and the output PMOS's feedforward share of
G_out, gm_PO / (A2 A3), rose (G_out 764 to 961 uS), lifting the UGF toward
it. The UGF and the second pole closed from both sides, which put the margin
on the steep part of its curve in C1. N3's current is the difference of two
others (P3 against half the output NMOS's), and P3 is a pfet_01v8 copy of
pbias while the diode follows the lvt output PMOS: the two track badly at
ss_cold. The revision gives N3 its margin (P3 100 um: N3 28.95 uA at
ss_cold, 0.8 V out) and held under 40 mismatch samples at ss_cold (rows
mm_pm_heavy and mm_dc_gain, bench loop_mm: least 67.2 deg and 83.4 dB, whole run).

### The loop model's residual

The model (model/, `signoff sim signoff/ensmill.toml model --corner C`)
rebuilds both loops of both ranges from the block runs at the corner, as
nodal equations with BSIM4's capacitance matrix per device and the
extraction's wiring, and runs the transistors' own loop benches beside
them. Residual, model minus transistors, worst case of six (whole run):

| corner | outer heavy PM | outer light PM | inner heavy PM | inner light PM | heavy UGF (ugf_err_pct) |
|---|---|---|---|---|---|
| tt | -1.43 deg | -1.39 deg | +1.20 deg | -0.54 deg | 4.2 % |
| ss_cold | -2.04 deg | -2.49 deg | +1.27 deg | -0.51 deg | 4.9 % |
| sf_cold | -0.98 deg | -1.11 deg | +1.03 deg | -0.42 deg | 1.1 % |
| ss_hot | -1.73 deg | -1.66 deg | +1.37 deg | -0.77 deg | 6.8 % |
| ff_cold | -1.21 deg | -1.23 deg | +1.21 deg | -0.30 deg | 1.5 % |

On the schematic (no wiring) the residual was within 1.5 deg and 0.3 %;
the extraction's devices differ from the schematic's (fingers, drain
areas) and the model takes the blocks' devices from their schematics,
which leaves the few degrees above. Before the capacitance matrix
(two-terminal gate capacitors) the model read 2 to 5 deg optimistic.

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
negative: it creeps up). A second doublet, of the stage-2 shunt Rz-Cz, sits
at 450 to 520 kHz in both ranges. Runs: `signoff sim signoff/ensmill.toml
model --corner tt,ss_cold,sf_cold,ss_hot,ff_cold` (extracted core) and the
settle bench on the same netlist, whose light-range copies (20 pF, heavy
tied low) print settle_light_us beside the row's figure.

| corner | heavy: transistors to 2 mV (us) | model to 2 mV | model to 0.1 mV | heavy doublet: pole / zero, tail | light: transistors to 2 mV | model to 2 mV | model to 0.1 mV | light doublet: pole / zero, tail |
|---|---|---|---|---|---|---|---|---|
| tt | 2.11 | 0.70 | 4.46 | 149 / 147 kHz, +6.5 mV | 1.00 | 1.30 | 2.71 | 350 / 394 kHz, -39.3 mV |
| ss_cold | 2.59 | 1.37 | 2.81 | 122 / 122 kHz, -0.2 mV | 1.65 | 2.21 | 4.30 | 231 / 268 kHz, -50.8 mV |
| sf_cold | 2.82 | 0.87 | 4.51 | 153 / 150 kHz, +7.6 mV | 1.05 | 1.59 | 3.11 | 321 / 380 kHz, -53.0 mV |
| ss_hot | 1.46 | 1.94 | 5.88 | 114 / 116 kHz, -6.7 mV | 1.82 | 2.18 | 4.14 | 247 / 302 kHz, -61.2 mV |
| ff_cold | 2.23 | 1.60 | 4.06 | 199 / 192 kHz, +15.7 mV | 0.38 | 0.76 | 1.71 | 498 / 522 kHz, -20.2 mV |

Reading: in the heavy range the zero sits within 3 % of the pole at every
corner (the string and CSMC were sized for 100 pF): the tail is under
16 mV and 0.1 mV takes 3 to 6 us. The transistors' 2 mV figure is longer
than the model's at four corners by the slew (the tail's current into
CSMC on a 0.4 V step, which a small-signal model does not hold); at ss_hot
the model is the longer, with the slower doublet. In the light range the
zero sits 5 to 22 % above the pole (its Rc is set by the inner loop, not by
the 20 pF load): a tail of 20 to 61 mV that creeps up, 1.7 to 4.3 us to
0.1 mV. There the model reads 0.3 to 0.6 us longer than the transistors at
2 mV: the record starts at the final operating point, where the large
step's first part runs at others. No row is set on either range's 0.1 mV
time; the datasheet gives them as the model's.

## The offset

The rho relation of the plan, with the degenerated mirror's face
Z = 1/gm_m + Rs in place of 1/gm_m:

    mirror share = sqrt(2) A_VT / sqrt(W L)_mirror x 1 / (Z gm1)    (1/(Z gm1) = 0.44 at tt)
    pair share   = sqrt(2) 5.456 mV um / sqrt(W L)_pair

Offset bench, 40 samples, whole run (extracted): -4.84 / +4.38 mV at tt
(sigma about 1.5 mV), -4.61 / +4.40 mV at ss_cold; met. The offset
revision raised Z from 17 to 25 kOhm (Rs 15.9 kOhm) and tripled the
mirror's area, and took the same resistance out of the string, so that
Rc_h and Rc_l stayed (notes/attempts-input.md, I15 to I27). The first cut
read sigma 4.35 mV; the degenerated 8/1 mirror 2.72 mV. The bench reads
under the relation with the kit's own single-device sigmas
(notes/offset-relation-discrepancy.md); and each drawing renumbers the
extracted devices, so the same 40 seeds fall on them differently: the
figure moved from 4.8 to 6.1 mV between drawings that changed the tail
alone (notes/attempts-loops.md, L19 to L23).

The row's 40 seeds read low. The same deck at 300 samples
(`signoff sim signoff/ensmill.toml offset --corner tt --samples 300`,
extracted): mean -0.67 mV, sigma 1.78 mV, mean - 3 sigma -6.00 mV at tt;
-0.54, 1.74 and -5.75 mV at ss_cold. The model's block shares at tt
(`make model`, model/errors.py): current buffer 1.33 mV, pair 1.06 mV,
stage 2 0.06 mV, summed 1.70 mV, against 1.98 mV for the model bench's own
40 whole copies; systematic -0.57 mV (model), -0.67 mV (whole). The margin
is therefore in the sampling: notes/offset-300-samples.md, design review
N10.

## Loads

PM and UGF against CL: the model bench's model_loads.csv of the whole run
(worst of six cases, each corner), checked on the extracted transistors at
the loads of the rows and at neighbours (`--at cl_least=10p`,
`--at cl_mid=50p,70p`):

| load | light PM, worst corner | light UGF, least | heavy PM, worst corner | heavy UGF, least |
|---|---|---|---|---|
| 10 pF | 36.3 deg ss_cold (transistors 39.8) | 14.0 MHz | unstable | - |
| 15 pF (light least load) | 52.6 deg ss_cold (transistors 55.4, row least_light) | 9.2 MHz | 10.8 deg | - |
| 20 pF | 61.8 deg ss_cold (transistors 64.3, row pm_light) | 6.9 MHz | 20.5 deg | - |
| 50 pF | 79.7 deg | 2.75 MHz | 50.9 deg ss_cold (transistors 53.1) | 6.29 MHz |
| 60 pF (changeover) | 81.7 deg (transistors 82.7) | 2.27 MHz sf_cold (transistors 2.19 ss_hot) | 56.3 deg ss_cold (transistors 58.6) | 5.26 MHz |
| 70 pF | 83.1 deg | 1.93 MHz sf_cold (transistors 1.87 ss_hot) | 60.6 deg ss_cold (transistors 62.8) | 4.52 MHz |
| 100 pF | 85.3 deg ff_cold (transistors 85.2, row loop_safe) | 1.31 MHz | 69.2 deg ss_cold (transistors 71.3) | 3.16 MHz |
| 150 pF | 82.4 deg ff_cold | 0.83 MHz | 77.0 deg ss_cold | 2.07 MHz |

So: the light range from 15 pF (least load, PM >= 45 deg; row least_light)
to the changeover load, 60 pF; the heavy range from 60 to 150 pF. The
window of the changeover runs from about 54 pF (heavy 55 deg) to about
65 pF (light 2 MHz) at the worst corners (fresh review N3).

## Headroom (ledger bench, whole run)

| check | sf_cold | ss_cold | plan |
|---|---|---|---|
| pair Vds at inp = 1.2 V, least of both sides | 0.18 V | 0.28 V | >= 0.1 V |
| tail Vds at inp = 0.8 V | 0.21 V | 0.17 V | >= 0.15 V |
| least saturation margin, inp 0.8 V, 0.9 V return | 0.110 V (the tail) | 0.074 V (the tail) | - |
| least saturation margin, inp 1.2 V into ground | 0.079 V (M1) | 0.110 V (the clamp's feeder XPCL) | - |
| N3's current at 0.8 V out, 0.9 V return (R1) | 37.5 uA | 28.9 uA | - |

## Crossings

`make crossings` (signoff/crossings/crossings.toml) runs loop_heavy,
loop_light, inner_heavy, inner_light, settle, startup and ledger once at
five corners beyond the lock's, on the extracted core. The revised core's
run (build/signoff/crossings/spec/table.md), worst of the benches' cases:

| corner | pm_heavy | pm_light | dc_gain | inner_heavy | inner_light | settle | gnd_nmos (ledger) | least margin (0.8 V / 1.2 V gnd) |
|---|---|---|---|---|---|---|---|---|
| ff_hot_lv (ff, 1.62 V, 85 C, res and cap low) | 77.4 | 77.2 | 81.9 | 60.3 | 47.7 | 1.17 us | 84.4 uA | 0.031 / 0.110 V |
| ff_cold_rchigh (ff, 1.98 V, -40 C, res and cap high) | 68.2 | 67.5 | 88.1 | 61.5 | 49.7 | **4.51 us** | **8.5 uA** | 0.123 / 0.463 V |
| ss_cold_rclow (ss, 1.62 V, -40 C, res and cap low) | 76.0 | 66.7 | 86.3 | 59.8 | **44.1** | 1.91 us | 59.3 uA | 0.036 / 0.044 V |
| ss_hot_rclow (ss, 1.62 V, 85 C, res and cap low) | 76.8 | 74.8 | **78.7** | 59.5 | 46.7 | 1.56 us | 111.7 uA | -0.029 / 0.084 V |
| fs_cold (fs, 1.62 V, -40 C) | 68.9 | 67.3 | 87.3 | 60.9 | 48.7 | 2.22 us | 32.9 uA | 0.056 / 0.063 V |

Four misses, bold, none mended in this issue; each stands on
signoff/pending under the project's own key (crossings_*), with its
analysis: at ff_cold_rchigh the bias's RB is high, so every current is low
against fast devices, and the output idles low (8.5 uA in the output NMOS
at 1.2 V into ground; the tail's slew over CSMC makes the settling 4.5 us);
at ss_hot_rclow the bias runs high and hot, the tail leaves its saturation
(margin -0.03 V at 0.8 V in) and the gain falls to 78.7 dB; at
ss_cold_rclow the light inner loop reads 44.1 deg, where low R and C speed
the inner crossover. The bias's tracking against res and cap is the common
cause: a bias reference whose current does not follow res_high_po's corner
(or a trim) is the fix to try. Three attempts on the bias (RB 10 % shorter,
10 % longer, a third of it diffusion) are recorded in
notes/attempts-crossings.md: the level trades the ff_cold_rchigh misses
against the ss_*_rclow ones, and the output NMOS's idle current at
ff_cold_rchigh sits on a cliff (0.6, 8.5, 19 uA for -10 %, 0, +10 % of
current); none meets all four, so they stay open with the design of record's
figures.
