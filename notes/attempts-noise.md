# Attempts on the noise stretch row (input noise <= 40 nV/rtHz at 100 kHz, tt)

Each attempt was simulated on a scratch copy of the project (the bias cell
changed, the drawn core as extracted); runs `signoff sim signoff/ensmill.toml
noise supply startup --corner tt` (noise from the blocks' schematics, as the
row asks). The design of record is unchanged by them.

Where the noise comes from (the noise bench's deck with every device's part
printed, tt, design of record, 169.4 nV/rtHz in all): the bias's nbias diode
xb.xmn1 155 nV/rtHz (its flicker), xb.xmn2 44, xb.xmp4 22, xb.xmp3 21,
xb.xrb 16; the core's own: stage 2's load N2L 23, each pair device 19, the
tail 15, the output NMOS 8, each mirror resistor 7 to 8, each mirror device
6 to 7, P2 5. Without the bias's devices the core alone sums to about
41 nV/rtHz: the row is over its limit even with a noiseless bias.

| # | change (bias cell only) | noise (nV/rtHz) | idd (uA) | start_us (limit 10) | verdict |
|---|---|---|---|---|---|
| N1 | every bias device four times (m), RB and RP a quarter: the same voltages at four times the current | 92.3 | 335.1 | 0 | noise halved as the devices' area quadruples; the supply row keeps 15 uA of margin; the row still missed |
| N2 | nbias and pbias through an RC low-pass in the bias cell (res_high_po 0.35 x 700 um, about 650 kOhm; 14 MIM units of 30 x 30 um, about 25 pF; corner about 10 kHz) | 44.8 | 284.8 | 1000 (the bias not settled in the record) | the bias's share filtered out, the core's 41 nV/rtHz remains; the start-up row fails |
| N3 | the same filter with its resistor 0.35 x 100 um (about 93 kOhm, tau about 2.3 us) | 79.7 | 284.8 | 29.1 tt, 49.3 ss_cold, 23.0 ff_cold | a filter fast enough for start-up leaves most of the bias's flicker; the start-up row fails anyway (25 pF charged by the start-up branch) |

Analysis: the row asks for 40 nV/rtHz at 100 kHz; the core's own devices
(the pair, the tail, N2L and the degenerated mirror, all drawn) sum to about
41 nV/rtHz, and the bias adds 150. Filtering the bias below 100 kHz conflicts
with the start-up row (10 us to 2 %), and scaling it costs supply current
(four times the bias: 92 nV/rtHz at 335 uA of the 350 uA row). Reaching 40
needs both a quieter core (a larger pair gm1 and a quieter stage-2 load,
i.e. a new drawn core and new loop margins) and a bias filter with a
start-up bypass; neither is in this issue. Best figure with every binding
row met: 169.4 nV/rtHz (design of record; 92.3 with N1, not adopted: it
spends most of the supply row's margin for a row that stays missed).

## Second revision: a filtered line for the core's NMOS sinks (N4 to N11)

The plan's lever (architecture, "Second revision: margins, then a third
range"; design review, third round, S2): nbias for the tail MT and stage 2's
load N2L only, an RC copy of the loop's diode node nl outside the loop,
bypassed at power-up. From N5 on, the core's two nbias users are single
devices at L = 2 (MT nfet_01v8 10/2, N2L 8/2, in place of 5/1 and 4/1) and
every NMOS on nl or nbias in the bias is the unit nfet_01v8 4/2 or m= copies
of it. Runs, each on the bias cell of its row, schematic bias: `signoff sim
signoff/ensmill.toml startup -j 2` (the five corners; start_us is the worst
of them), `signoff sim signoff/ensmill.toml noise --corner tt` (the core
from its blocks' schematics, as the row asks; the bias's part from the same
deck with every device's part printed), and `signoff sim
signoff/ensmill.toml supply --corner tt` with --schematic (the core's
schematic, with MT and N2L at L = 2) and without it (the extracted core of
record, whose sinks are still 5/1 and 4/1). Other ramps (30 us to 300 us):
the startup bench's deck with tramp changed, on a copy.

| # | change | noise (nV/rtHz) | idd (uA) | start_us (limit 10) | verdict |
|---|---|---|---|---|---|
| N4 | the draft found in the cell: MN1, MN2, MN5 and the replica's diode as series stacks of 2/1 units, RF 0.35 x 860 um into CF (nfet_01v8 gate, 7 x 20/20 um), RF's switch XSR, a hold h from su, and a replica of MP3/MC3 (four times) into nbias and its diode on nbias through two 4/0.5 lvt switches; core sinks of record | 43.1 (bias 9.1) | 284.8 (extracted core; 279.2 schematic core); bias 15.7 | 25.2 ss_cold, 26.8 ss_hot | missed: at the hold's end nbias falls 2.4 mV (ss_cold) and RF brings it back with an 18 us time constant (notes/bias-hold-end-kick.md) |
| N5 | the 4/2 unit (MN1 one, MN2 m=4, MN5 4.5/2, the replica's diode MNR m=4 at its own node qr), core sinks at L = 2, RB 11.3 um; one switch XSW 0.42/0.5 from qr to nbias, the replica turned off by a switch in MNR's drain | not run | not run | 11.8 ss_hot | missed: XSW too weak, nbias 3 mV under nl when the hold ends; unit current 5.06 uA at tt |
| N6 | XSW 1/0.15 | not run | not run | 6.7 ss_cold | met, but the switched-off replica draws 1.2 uA at ss_hot (notes/bias-replica-off-leak.md) |
| N7 | the replica turned off at its gate: MPR's gate on pm through a PMOS switch, pulled to vdd after the hold; XSW 0.42/0.15; RB 10.8 um, MN5 4.4/2 | not run | not run | 5.6 ss_cold | met, unit currents 5.40 / 5.53 uA at tt; the turn-off kicks pbias 8 % (notes/bias-hold-end-kick.md) |
| N8 | both replica gates (pm, pc) through small NMOS switches on h, pulled to vdd on hd, two inverters later | not run | not run | 40.9 ss_hot | missed: the hold, timed from su, ends before CF has reached nl at ss_hot (notes/bias-hold-slow-ramps.md) |
| N9 | hold capacitor CH 8/6 to 12/12, XSW 1/0.15 | not run | not run | 3.1 sf_cold | met on the bench's ramps; a 100 us ramp gives 49 us at tt (notes/bias-hold-slow-ramps.md) |
| N10 | the hold held while vdd is low: a copy of the start-up inverter with an NMOS on pm in series as the hold's trigger; then a comparator on vdd - nl, XV1 pfet_01v8 0.42/0.42, then pfet_01v8_lvt 0.42/0.35 | not run | not run | 3.3 sf_cold; 3.2 sf_cold; 3.2 sf_cold | met on the bench, each wrong in its aim: on the 1 ms ramp the hold still ends at vdd 0.80 and 0.85 V at tt, 0.69 and 0.75 V at ss_hot (the first and the third); the second leaves the replica on at the end of a ramp's record at ss_cold and sf_cold (ibias 26.2 and 29.6 uA) |
| N11 | comparator XV1 pfet_01v8_lvt 0.42/2; XSW 4/0.15 | 36.2 (bias 9.7; core 34.9) | 286.3 (schematic core; 245.4 extracted core of record); bias 16.9 | 3.07 sf_cold (both ramps; 1.62 and 1.98 V: 3.07 at worst; 30 to 300 us ramps: 1.98 at worst) | met; adopted |

Where N11's noise comes from (tt, input-referred at 100 kHz): the bias's
devices 9.7 nV/rtHz in all (budget 15, aim 13.5): MN1 6.4, RF 6.4, MN2
2.0, MP4 1.7, MP3 1.6, RB 1.3, MN5 1.2, XSR 0.7, MP6 0.6, the rest under
0.1; the core's own 34.9: each pair device 18.8, N2L 12.7, MT 8.3, the
output NMOS 7.7, the mirror's resistors 7.7 and 6.6, its devices 6.9 and
5.9, P2 5.0, the string's segments 1.3 each. The filter: RF 857 kOhm and CF
19.7 pF at tt, corner 9.3 kHz (8.2 to 10.7 kHz over the five corners); CF
is 2,800 um2 of nfet_01v8 gate. At the other corners (same deck, not a row):
32.5 ss_cold, 30.8 sf_cold, 43.7 ss_hot, 28.1 ff_cold, of which the bias
8.7, 8.3, 11.6, 7.6. N11's supply figure on the extracted core is not the
design's: that core's 5/1 and 4/1 sinks run under their current on an nbias
set for the 4/2 unit, until the core is drawn with MT and N2L at L = 2.
