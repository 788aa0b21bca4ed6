# ensmill ledger (first cut, typical)

Every figure here is simulated, not estimated by hand, unless the line says
otherwise. Source of each:

- **ledger run**: `signoff sim signoff/ensmill.toml ledger --corner tt`
  (benches/ledger.py): the whole circuit ensmill with bias and range logic,
  schematic netlists, heavy range on 20 kOhm // 100 pF returned to 0.9 V,
  DC operating points at inp = 0.8, 1.0 and 1.2 V and once more at 1.2 V with
  the load returned to ground. Device gm, gds, Id and capacitances are
  BSIM4's at the operating point; node C is the sum of the devices' cgg and
  cdd on the node, the schematic's capacitors and the wire estimates Cw_*.
  Rc, Rz and the MIM values are the drawn sizes at the kit's tt sheet
  figures (1070 Ohm/um at w = 0.35 um, 2 fF/um2). Poles are 1/(2 pi R C)
  with each node's own R.
- **loop runs**: `signoff sim signoff/ensmill.toml loop_heavy loop_light
  inner_heavy inner_light --corner tt` (schematic), AC loop gains broken at
  inn (outer) or at vx in the compensation branch (inner), worst of
  inp = 0.8, 1.0, 1.2 V and of the 0.9 V and ground returns.
- **offset run**: `signoff sim signoff/ensmill.toml offset --corner tt`
  (schematic, 40 mismatch samples).

Values at tt, heavy range, inp = 1.0 V unless said. The plan's targets are
those of the plan of record (architecture, Ledger).

## Stages

| stage | devices (cells/) | current | gm | R | C | pole | plan target |
|---|---|---|---|---|---|---|---|
| input pair | XM1, XM2 nfet_01v8_lvt 8/4; tail XMT nfet_01v8 6/1 | 17.0 uA tail, 8.5 uA a side | gm1 86.7 uS | R1 = 1/(gds1 + gds3) = 0.74 MOhm, A1 = 63.9 | C1 = 410 fF (below) | v1 alone 1/(R1 C1) = 0.53 MHz (inside the Miller loop) | input 10 uA |
| mirror (current buffer) | XM3, XM4 pfet_01v8_lvt 4/1 | 8.5 uA | gm_m 58.6 uS, 1/gm_m = 17.1 kOhm | - | C_vx 51 fF | vx: (gm_m + 1/Rstring)/C_vx = 234 MHz heavy, (gm_m + 1/Rseg)/C_vx = 445 MHz light | gm_m/gm1 0.3 to 0.4 (here 0.68, see F4) |
| stage 2 | XP2 pfet_01v8_lvt 4/1 on v1; load XN2L nfet_01v8 4/1; Rz 0.35 x 37 res_high_po (about 40 kOhm) in series with Cz 2.6 pF MIM to vss | 11.5 uA | gm2 70.9 uS | DC 0.52 MOhm (A2 = 36.5); above the Rz-Cz zero (about 1.5 MHz) 36.8 kOhm, A2 = 2.61 | C2 10.6 fF | v2: 409 MHz | gain in stage 2 |
| stage 3 | XN3 nfet_01v8 2/0.5 on v2; diode XND nfet_01v8 1/1 m=2; source XP3 pfet_01v8 70/1 | P3 79.8 uA = N3 25.2 + ND 54.6 | gm3 209 uS, gm_d 201 uS | 1/(gm_d + gds) = 4.8 kOhm, A3 = 1.0 | C3 174 fF, of which 140 fF the CSMC bottom-plate estimate Cw_v3 | v3: gm_d/C3 = 184 MHz | A3 about 2, low R3, stage 3 fast |
| output | XPO pfet_01v8_lvt 4/1 m=10 on v1; XNO nfet_01v8 1/1 m=4 on v3 | Iq 114 uA (PO), 109 uA (NO) | gm_PO 701 uS, gm4 401 uS | rout 53 kOhm; with 20 kOhm, RL' 14.5 kOhm | CL 100 pF | load RL' CL = 1.45 us (0.11 MHz) | Iq 40 to 50 uA (changed: second review, case 1) |
| comp | CSMC MIM 29 x 29 m=12; five res_high_po 0.35 x 11; TG nfet 4/0.15 + pfet_01v8_lvt 8/0.35 | - | - | Rseg 11.8 kOhm; Rc heavy 75.9 kOhm, light 28.9 kOhm (TG's own R left out) | CSMC 20.2 pF | tau_h 1.53 us, tau_l 0.58 us | tau_h 2.0 us; tau_l 0.40 to 0.60 us |
| bias | ensmill_bias: beta multiplier, RB 0.35 x 11.3 (12.2 kOhm), cascoded, start-up | unit 5.4 uA, 16.8 uA in all | - | - | - | start-up 0 us (startup run) | bias 20 uA |

Supply at tt: 243 uA (supply run, inp 0.9 V, load to 0.9 V), against the
plan's 250 uA at tt and the limit of 350 uA.

## Loops

| quantity | equation | ledger run | loop runs | plan target |
|---|---|---|---|---|
| inner crossover, heavy | w_c = A2 A3 / (Rc C1) | 13.3 MHz | 13.3 MHz (0.8 V out, 0.9 V return) to 22.7 MHz (1.2 V out, ground return); PM 58.2 deg at the latter | heavy w_c >= 3 x highest UGF: 13.3 / 6.05 MHz = 2.2 x at 0.8 V out, 0.9 V return - missed |
| inner crossover, light | same, light Rc | 34.9 MHz | 27.6 MHz (0.8 V, 0.9 V return) to 45.6 MHz (1.2 V, ground return); PM 41.0 deg at the latter, 50.4 deg at 1.2 V with the 0.9 V return | PM >= 45 deg - missed at tt (pending) |
| outer UGF, heavy | gm1 (gm4 + gm_PO/(A2 A3)) Rc / (2 pi CL) | 7.0 MHz at 1.0 V | 4.40 MHz (ground), 6.05 MHz (0.9 V) | >= 2.4 MHz at 1.2 V out, worst corner: 3.27 MHz at sf_cold - met |
| outer PM | - | - | heavy 57.7 deg, light 64.6 deg | >= 55 deg - met at tt |
| DC gain | A1 A2 A3 gm4 RL' | - | 81.2 dB | >= 85 dB worst - missed (limit 80 met at tt) |

The ledger's UGF estimate adds the output PMOS's feedforward through v1
(gm_PO / A2 A3) to gm4; it reads 7.0 MHz at 1.0 V against 6.05 MHz
simulated (the lowest of the three inputs with the 0.9 V return).

## Findings F1 to F5

**F1, the inner loop's poles.** Written as 1/(R C) with each node's own R:
v2 409 MHz (R2 = Rz above the shunt's zero), v3 184 MHz (1/gm_d with the
CSMC bottom plate and gm4's gate), vx 234 / 445 MHz. The inner loop
reads worst at 1.2 V out into a ground return: the diode then carries half
of Iq - 60 uA (ledger: output NMOS 53 uA there, against 97 uA with the
0.9 V return), gm_d falls, so A3 = gm3/gm_d and the crossover rise
(light: 45.6 MHz against 35.3 MHz with the 0.9 V return) while v3's pole
gm_d/C3 falls; the light margin is 41.0 deg there at tt. Each inner loop
gain crosses 0 dB twice, rising near the outer UGF (phase about +84 deg)
and falling at the crossover; the margin is read at both and the smaller
kept (second review, case 3). inner_light is on the pending
list; notes/attempts.md has the sizings tried.

**F2, Iq and gm4.** The output PMOS is ten copies of stage 2's PMOS (same
gate v1, same 4/1 finger). Ledger run, heavy, 0.9 V return:

| out | Iq (PMOS) | output NMOS | gm4 |
|---|---|---|---|
| 0.8 V | 115 uA | 120 uA | 411 uS |
| 1.0 V | 114 uA | 109 uA | 401 uS |
| 1.2 V | 112 uA | 97 uA | 385 uS |
| 1.2 V, load to ground | 113 uA | 53 uA | 298 uS |

The loop benches run at all three outputs and print the worst. The
output NMOS at 1.2 V into ground is the project's row gnd_nmos
(>= 10 uA, every corner; 21.9 uA at ss_cold).

**F3, the pair's headroom.** Ledger run: the pair's Vds at inp = 1.2 V is
0.53 V at tt; the same bench at sf_cold reads 0.145 V and at ss_cold
0.237 V (`signoff sim signoff/ensmill.toml ledger --corner sf_cold`,
schematic). The tail keeps 0.165 V at inp = 0.8 V (tt). The mirror is
pfet_01v8_lvt, Vsg 0.73 V at tt (0.92 V at sf_cold). At sf_cold the pair
is near the edge, and the DC gain with it (dc_gain pending, 69.3 dB there).

**F4, the mirror's line.** pfet_01v8_lvt 4/1, 8.5 uA: 1/gm_m = 17.1 kOhm
(part of Rc: light Rc = 11.8 + 17.1 kOhm), vx pole 234 MHz heavy and
445 MHz light, Vsg 0.73 V, gm_m/gm1 = 0.68. Offset share, by hand from the
plan's mismatch slope (10.9 mV um for pfet_01v8_lvt): 10.9/sqrt(4 um2) =
5.45 mV a device, times gm_m/gm1 = 3.7 mV at the input, against 0.97 mV
for a pair device (5.46 mV um over 32 um2); the offset run reads sigma
4.35 mV at tt and a mean of -0.77 mV: the mirror dominates, and the offset
row is missed (pending). A mirror of 56 um2 would bring the vx pole near
38 MHz, inside the light inner crossover: the trade is the next issue's.

**F5, C1 as a sum.** C1 = 410 fF at tt: the output PMOS's gates 216 fF,
stage 2's PMOS 22 fF, the trim MIM (9 x 9 um, 162 fF), the drains of the
pair and the mirror on v1 and the wire estimate Cw_v1 (10 fF). Raising C1
to 490 fF (trim 0.24 pF) met inner_light at tt and took pm_heavy under
55 deg (attempt A4, notes/attempts.md).

## Changes to the plan, with their reasons

- ensmill_core has one port more, vxc (the compensation string's end,
  joined to vx in ensmill_amp): the inner loop is broken there on the leaf
  cell itself (inner_heavy, inner_light).
- Iq is about 110 uA, not 40 to 50 uA: a user's 20 kOhm to ground draws
  60 uA at 1.2 V out, and the output NMOS must still conduct (second
  review, case 1).
- Stage 2 has a series Rz-Cz shunt at v2: full gain at DC, A2 about 2.6
  inside the inner loop. Stage 3 is an NMOS into a diode against a PMOS
  source; the output NMOS is a copy of the diode.
- C1 has a 0.16 pF trim MIM beside the gates on v1.
- The tail is 15 uA by design (17 uA simulated): it sets the slew and the
  charge left on CSMC, hence the settling tail (notes/settle-tail-slew.md).
- The bias is cascoded (start-up row on the 1 ms ramp).
