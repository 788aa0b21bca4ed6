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
