# Attempts on the four misses at the crossings outside the lock

The crossings (signoff/crossings/crossings.toml, `make crossings`) are the
project's own corners beyond the lock's five. Four misses stood after the
drawn core (doc/ledger.md, Crossings): settle 4.51 us and gnd_nmos 8.5 uA at
ff_cold_rchigh (ff, 1.98 V, -40 C, res and cap high), dc_gain 78.7 dB at
ss_hot_rclow (ss, 1.62 V, 85 C, res and cap low), inner_light 44.1 deg at
ss_cold_rclow (ss, 1.62 V, -40 C, res and cap low). Their common cause is the
bias: a constant-gm bias sets I proportional to 1 / (mu RB^2), so the
currents span about 1.8 times between the res corners against the devices'.

Each attempt: a scratch copy with the bias cell changed, `signoff sim
signoff/crossings/crossings.toml settle ledger loop_heavy inner_light --corner
ff_cold_rchigh,ss_hot_rclow,ss_cold_rclow` on the extracted core. X0 is the
design of record in the same run.

| # | change | ff_cold_rchigh settle / gnd_nmos / ugf | ss_hot_rclow dc_gain / pm_heavy | ss_cold_rclow inner_light |
|---|---|---|---|---|
| X0 | none | 4.50 us / 8.5 uA / 2.30 MHz | 78.7 dB / 76.8 deg | 44.1 deg |
| X1 | RB 10 % shorter (l 11.3 -> 10.2 um): every current up about 20 % | 2.41 us / 19.1 uA / 3.42 MHz | 71.9 dB / 59.6 deg | 42.2 deg |
| X2 | RB 10 % longer (l 12.4 um): every current down | 8.36 us / 0.6 uA / 1.58 MHz | 81.3 dB / 80.9 deg | 46.3 deg |
| X3 | RB a third diffusion (res_generic_nd, +-10 % corner against res_high_po's +-14 %): 7.5 um of res_high_po and 0.42 x 14.35 um of N+ diffusion | 4.66 us / 8.1 uA / 2.24 MHz | 79.8 dB / 79.0 deg | 43.9 deg |

Reading: X1 mends both ff_cold_rchigh misses and breaks ss_hot_rclow
(71.9 dB) and ss_cold_rclow further; X2 does the reverse. The output NMOS's
idle current at ff_cold_rchigh sits on a cliff (0.6, 8.5, 19 uA for -10, 0,
+10 % of current), and so does the heavy UGF there. No bias level meets all
four; a narrower resistor spread (X3) moves them by little. Mending them
needs the core to take a wider current range: the tail's headroom at
0.8 V in (ss_hot_rclow), the output stage's idle current set apart from the
bias level (ff_cold_rchigh), and the slew over CSMC. That is a new drawn
core and is not in this issue; the four stay on signoff/pending with these
figures (best: the design of record, X0).
