# ensmill ledger (revised core)

The ledger of the revised core: each stage's gm, R, C and current, the
loops' relations and their figures, the loop model's residuals, the offset
relation, the loads, the headroom and the crossings. Every figure is
simulated unless the line says "estimate"; each table names its run.

Runs (each in a folder of its own; the netlist is named with each):
- **schematic run**: `signoff sim signoff/ensmill.toml loop_heavy loop_light
  inner_heavy inner_light loop_safe loop_mid loop_least settle offset supply
  buffer startup psrr noise ledger model loop_mm --schematic --out build/sch`:
  every bench at its rows' corners, the core's schematic (no wire loads: the
  drawn core's extraction carries them, so the schematic figures here are
  without wiring).
- **extracted run**: the same benches without `--schematic` (the core's
  layout key is set: its Magic extraction is simulated); the figures are in
  the README's results table, from the whole `signoff run`.
- **ledger bench** (benches/ledger.py): the block runs of the loop model
  (model/oprun.py): the core's blocks from their schematics, wired as the
  core, with the bias and range logic; BSIM4's operating point of each
  device; every resistor and MIM measured alone at the corner; the wiring
  read from the simulated netlist's capacitors.

## Stages (schematic run, heavy range, inp = 1.0 V, 0.9 V return)

| stage | devices (cells/) | current tt / ss_cold | gm | R | C | pole 1/(2 pi R C) |
|---|---|---|---|---|---|---|
| input pair | XM1, XM2 nfet_01v8_lvt 8/4; tail XMT nfet_01v8 6/1 | 8.5 / 6.3 uA a side | gm1 86.7 uS | R1 = 1/(gds1 + gds3) = 0.63 MOhm, A1 = 54.8 | C1 = 442 fF: gates of P2 and the output PMOS, the C1 trim 10.5 x 10.5 um | inside the Miller loop |
| mirror (current buffer) | XM3, XM4 pfet_01v8_lvt 8/1, wells on their sources; Rs XR3, XR4 res_high_po 1.41 x 17.9 / 18 | 8.5 / 6.3 uA | gm_m 79 uS | face Z = 1/gm_m + Rs = 17.1 kOhm (Rs 4.42 kOhm) | C_vx 77 fF | vx 156 MHz heavy, 244 MHz light |
| stage 2 | XP2 pfet_01v8_lvt 5/0.75; load XN2L nfet_01v8 4/1; shunt Rz 0.35 x 74 (74.6 kOhm) and Cz 4 x 18 x 18 um (2.64 pF) from v2 to v3 | 11.5 / 8.5 uA | gm2 85.4 uS | above the shunt's zero R2 = Rz/(1 + A3): A2 = 1.88 | C2 18 fF | v2 401 MHz |
| stage 3 | XN3 nfet_01v8 4/0.5; diode XND 1/1 m=2; source XP3 pfet_01v8 100/1; clamp XPCL, XNCL, XNDR, XMCL (off) | P3 113.7 = N3 59.7 + ND 54.0 uA (ss_cold 75.0 = 36.7 + 38.3) | gm3 462 uS, gm_d 200 uS | 1/(gm_d + gds) about 4.8 kOhm, A3 = 2.17 | C3 90 fF (no bottom plate in the schematic run) | v3 376 MHz |
| output | XPO pfet_01v8_lvt 5/0.75 m=10; XNO nfet_01v8 1/1 m=4 | Iq 112.5 uA (PO), 107.5 uA (NO); ss_cold 81.6 / 76.6 | gm_PO 839 uS, gm4 399 uS | rout 35 kOhm, RL' 12.7 kOhm | CL 100 pF | RL' CL = 1.28 us |
| comp | CSMC stacked cap_mim_m3_1 + cap_mim_m3_2, 5 + 5 units of 29 x 29 um; XR1..XR4 0.35 x 10 um, XR5 0.35 x 15 um; TG nfet 4/0.15 + pfet_01v8_lvt 8/0.35 | - | - | Rseg 10.9 kOhm, Rkept 15.9 kOhm, R_TG 1.0 kOhm (7.4 at ss_cold); Rc_h 76.6, Rc_l 33.9 kOhm | CSMC 17.0 pF (19.1 ss_cold) | tau_h 1.30 us, tau_l 0.58 us (1.55 / 0.78 at ss_cold) |
| bias | ensmill_bias (schematic, unchanged) | 16.8 uA in all | - | - | - | start-up 0 us |

Supply (supply bench, schematic run): 282 uA at tt against the limit of
350 uA (the first cut: 243 uA; the rise is P3's 30 uA more and the clamp's
replica, 5.5 uA).

## Loops (schematic run)

| quantity | relation | tt | ss_cold | worst corner |
|---|---|---|---|---|
| inner crossover, heavy | w_c = A2 A3 / (Rc_h C1) (ledger bench) | 19.2 MHz | 18.5 MHz | - |
| inner crossover, light | the same with Rc_l | 43.3 MHz | 36.9 MHz | - |
| outer UGF, heavy | gm1 G_out Rc_h / (2 pi CL), G_out = gm4 + gm_PO / (A2 A3) | 4.50 MHz (loop_heavy) | 3.66 MHz | 3.66 MHz ss_cold |
| pm_heavy | loop_heavy | 73.6 deg | 70.0 deg | 70.0 ss_cold |
| pm_light | loop_light | 75.9 deg | 66.2 deg | 66.2 ss_cold |
| inner_heavy, inner_light | inner_* (break at vx, outer loop closed) | 71.8, 59.5 deg | 71.8, 58.8 deg | 71.2 ff_cold, 58.8 ss_cold |
| dc_gain | A1 A2_dc A3 gm4 RL' (loop_heavy at 1 Hz) | 85.9 dB | 86.1 dB | 82.4 ss_hot |
| settle_heavy | settle (5 kOhm source, 20 ns edge) | 1.30 us | 1.61 us | 2.02 ss_hot |

### What made ss_cold's outer margins fall (the model, pole by pole)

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
mm_pm_heavy and mm_dc_gain, bench loop_mm: least 65.8 deg and 82.6 dB, schematic run).

### The loop model's residual

The model (model/, `signoff sim signoff/ensmill.toml model --corner C`)
rebuilds both loops of both ranges from the block runs at the corner, as
nodal equations with BSIM4's capacitance matrix per device, and runs the
transistors' own loop benches beside them. Residual, model minus
transistors, worst case of six (schematic run):

| corner | outer heavy PM | outer light PM | inner heavy PM | inner light PM | heavy UGF (ugf_err_pct) |
|---|---|---|---|---|---|
| tt | -0.19 deg | -0.31 deg | +1.32 deg | +0.93 deg | 0.28 % |
| ss_cold | -0.13 deg | -0.05 deg | +1.45 deg | +1.18 deg | 0.23 % |

Before the capacitance matrix (two-terminal gate capacitors) the model read
2 to 5 deg optimistic; with the first cut's extraction it read -3.3 to +2.0
deg and 3.7 % (the wiring then on unlabelled nets, taken as ground). The
extracted core's figures are in the README.

## The offset

The rho relation of the plan, with the degenerated mirror's face
Z = 1/gm_m + Rs in place of 1/gm_m:

    mirror share = sqrt(2) A_VT / sqrt(W L)_mirror x 1 / (Z gm1)    (1/(Z gm1) = 0.68 at tt)
    pair share   = sqrt(2) 5.456 mV um / sqrt(W L)_pair            (1.36 mV for 8/4)

Offset bench, 40 samples (schematic run): sigma 2.72 mV at tt, mean -0.03 mV
(after the R3 trim): -8.67 / +7.70 mV; ss_cold likewise. The first cut read
sigma 4.35 mV. Z is held near 17 kOhm by the loops (Rc_l and the vx pole)
and gm1 by the pair's headroom (R3), so the mirror's area is the only
lever left, and the vx pole limits it (notes/input-offset-row.md; attempts
in notes/attempts-input.md). The row stays on signoff/pending with that
best figure.

## Loads

PM and UGF against CL, the loop model at each corner (worst of six cases,
schematic block runs), checked by transistor runs at two loads (loop_least
at 10 pF and, with `--at cl_least=5p`, at 5 pF):

| load | light PM, worst corner | light UGF, least | heavy PM, worst corner | heavy UGF, least |
|---|---|---|---|---|
| 5 pF | 20.5 deg ss_cold (transistors 20.8) | 27.5 MHz | unstable | - |
| 10 pF | 45.9 deg ss_cold (transistors 45.9) | 14.4 MHz | 10 deg | - |
| 20 pF | 65.9 deg ss_cold | 7.3 MHz | 28 deg | - |
| 60 pF (changeover) | 82.9 deg ss_cold | 2.37 MHz sf_cold | 58.0 deg ss_cold | 6.07 MHz |
| 100 pF | 86.3 deg | 1.36 MHz | 69.7 deg ss_cold | 3.67 MHz |
| 150 pF | 83.9 deg | 0.86 MHz | 77.1 deg | 2.42 MHz |

So: light range from 10 pF (least load, PM >= 45 deg; row least_light) to
the changeover load, 60 pF; heavy range from 60 pF to 150 pF. The light
range is stable on any load from 10 pF up (loop_safe: 86.4 deg on 100 pF),
with its UGF under 2 MHz above about 70 pF.

## Headroom (ledger bench, schematic run)

| check | sf_cold | ss_cold | plan |
|---|---|---|---|
| pair Vds at inp = 1.2 V, least of both sides | 0.20 V | 0.29 V | >= 0.1 V |
| tail Vds at inp = 0.8 V | 0.185 V | 0.148 V | >= 0.15 V (missed by 2 mV at ss_cold) |
| least saturation margin, inp 0.8 V | 0.082 V (the tail) | 0.046 V (the tail) | - |
| least saturation margin, inp 1.2 V | 0.081 V (M2) | 0.110 V (the clamp's feeder XPCL) | - |

## Crossings

`make crossings` (signoff/crossings/crossings.toml) runs loop_heavy,
loop_light, inner_heavy, inner_light, settle, startup and ledger once at
five corners beyond the lock's: ff_hot_lv (ff, 1.62 V, 85 C, res and cap
low), ff_cold_rchigh (ff, 1.98 V, -40 C, res and cap high), ss_cold_rclow
and ss_hot_rclow (ss, 1.62 V, res and cap low), fs_cold (fs, 1.62 V,
-40 C). The table of the revised core's run is below (see "Crossings run").
