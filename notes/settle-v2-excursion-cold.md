# settle: the heavy step over 3 us at slow and typical devices, 1.8 to 1.98 V, -40 C

What failed: settle_heavy (0.8 -> 1.2 V, heavy, 20 kOhm // 100 pF) read
3.98 us at ss, 1.98 V, -40 C, res and cap high, 3.48 us at 1.8 V and
3.002 us at tt, 1.98 V, -40 C (load to ground; the settle bench, extracted
core of e8a5e81, `signoff sim signoff/ensmill.toml settle --corner
tt,ss_cold,ff_cold --samples 0 --at vdd=1.62,1.8,1.98 --at
temp=-40,27,85`). The lock's corners run slow devices cold only at 1.62 V
and typical devices only at 27 C; the new row settle_heavy_cold_supply
runs the bench at tt and ss_cold at 1.8 and 1.98 V, -40 C.

Cause (one copy of the buffer from that run's netlist, internal nodes
saved; ss, 1.98 V, -40 C, load to ground): while the output slews, P2
drives v2 to 1.77 V and N3 holds v3 at its clamp (0.35 V), so Cz (v3 to
z2) takes up to 1.4 V. After the slew Cz still holds 0.64 V at 2.2 us
against its final 0.15 V and gives it back through Rz into v2 (about
1 uA for a microsecond); v2 stays 75 mV high at 2.4 us, v3 comes back
late (0.62 V at 2.4 us, final 0.83 V), the string's end vc sits below vx
and the string charges CSMC 65 mV past its final voltage (at 3.0 us),
which leaves at tau_h: out overshoots to +7.2 mV at 4 us. The higher the
supply, the higher v2 goes (1.52 V at 1.62 V). A diode across Cz alone
(z2 to v3, lvt 0.42/0.5 or 2/0.5) did not help (3.96, 3.93 us): v2's own
excursion sets it.

Fix: XDV2, an nfet_01v8_lvt diode 0.42/0.5 from v2 to v3 (ensmill_gain):
v2 - v3 held near a threshold while P2 is driven hard. Scratch runs (the
earlier extraction with the device added; settle us, load to ground / to
0.9 V, at ss 1.98 V -40 C):

| clamp | ss 1.98 V -40 C | worst of tt, ss (res high), ff (res low), 27 conditions | ff, res high, 1.62 V -40 C |
|---|---|---|---|
| none | 3.98 / 2.81 | 3.98 | - |
| nfet_01v8 0.42/0.5 | 1.14 / 2.65 | 2.65 (ss, 1.98 V, -40 C, 0.9 V) | 1.80 / 2.34 |
| nfet_01v8_lvt 0.42/0.5 | 1.30 / 2.28 | 2.28 | 2.20 / 0.62 |
| nfet_01v8_lvt 1/0.5 | 1.68 / 1.96 | 2.06 | 2.56 / 0.65 |
| nfet_01v8_lvt 0.42/0.25 | 1.40 / 2.29 | - | 2.43 / 0.64 |
| pfet_01v8_lvt 0.42/0.35 (v2 to v3, gate on v3) | 1.12 / 2.51 | - | 2.16 / 0.64 |

The PMOS leaked up to 106 nA at fs, 1.62 V, 85 C in normal operation
(a conductance across v2 and v3 that would take the DC gain); the NMOS
diodes carry under 3 pA at every one of 63 conditions (tt, ss, ff, sf,
fs and ff and ss with the other res and cap, three supplies, three
temperatures; inp 0.8, 1.0 and 1.2 V, both returns), their source on v3
lifting the threshold. A stronger clamp settles the step to 0.9 V sooner
and the step to ground later: 0.42/0.5 lvt is the balance.

Drawn: the device and its wiring cost inner_light 1.1 deg at ss_cold
(46.17 -> 45.06 deg right of N3, 45.12 left of it; the device alone in the
earlier extraction 0.26 deg: most is wiring, right of N3 v2 to vss
+1.17 fF and v2 to v3 +0.28 fF). Joining its gate to its drain in the cell (one drop)
gave 0.02 deg and was not kept; L = 0.25 gave 0.04 deg. C1 12.3 -> 12.85 um
took inner_light back: 46.10 deg, mid_pm_heavy 59.85 -> 58.50 deg
(12.6 um: 45.66 and 59.11).

After (the settle bench on the drawn core, the same command): 2.28 us at
worst over tt, ss and ff devices at 1.62, 1.8 and 1.98 V and -40, 27 and
85 C (ss, 1.98 V, -40 C, load to 0.9 V); ss_cold 2.21 us (2.67 before).

Then the offset (the whole run, `signoff run signoff/ensmill.toml`, with
the clamp and C1 12.85 um): the row offset (|mean| + 3 sigma of 40
samples) read -6.009 mV at tt (limit 6; -4.87 before). Not the circuit:
the added device shifts the random draws of every device after it in the
extracted netlist, so the samples are a new population. Sample 21 at tt
reads 7.05 mV with the clamp, 7.05 mV with the clamp's terminals all on
vss (drawn, no longer connected) and 2.55 mV with the device deleted.
Over 300 samples the spread read 1.69 mV at tt (1.53 to 1.59 before, on
another population); every layout change reshuffles it (the extraction's
device order follows the drawing).

Attempts on the row (each a new population; inner_light / mid_pm_heavy /
mid_ugf_light at ss_cold, offset of 40 samples at tt):

| # | change | inner_light | mid_pm_heavy | mid_ugf_light | offset 40 |
|---|---|---|---|---|---|
| - | clamp, C1 12.85 um (design of record) | 46.10 | 58.50 | 2.20 | -6.009 (sigma 1.90; 300 samples 1.69) |
| Y1 | and the pair 10/4 -> 10/5 | 46.23 | 60.00 | 2.03 | -4.76 (sigma 1.54; 300 samples 1.60) |
| T | Y1, tail 5/2 -> 5.5/2 m=2, C1 13.2 um | 46.31 | 57.73 | 2.20 | +5.75 (300 samples: sigma 1.75, mean +0.36) |
| Z | Y1, the kept segment 9 -> 10 um, C1 13.0 um | 45.98 | 58.79 | 2.10 | - |

Y1's whole run, stopped once its ledger, model and offset benches had
run (the model bench at tt; the ledger bench): the pair's share of the spread
fell by area, 1.06 -> 0.95 mV, and the mirror's rose as gm1 fell (84 ->
77 uS), 1.18 -> 1.30 mV: no gain in the sum; its pass is its population.
It also cost the UGF rows (mid_ugf_light 2.03 MHz, ugf_heavy 2.46) and the
tail's saturation margin at 0.8 V in (13 mV at ss_hot, 28 before). T took
gm1 back with the tail and lost mid_pm_heavy; its mean moved with the
tail's current (R3's trim was not redone). None was taken: the design of
record is the first line, and the row stands on signoff/pending with its
figure.
