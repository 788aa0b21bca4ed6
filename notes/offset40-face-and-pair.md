# offset: the 40-sample row missed at tt after v2's clamp; the mirror's face and the pair

What failed: the offset row of 40 samples read -6.009 mV at tt (limit 6)
on the core with v2's clamp, and at inp 0.8 V -6.13 / -6.16 mV at tt and
-6.05 / -6.08 mV at ss_cold (rows offset40_*, 0.9 V / ground return;
`signoff sim signoff/ensmill.toml offset --corner tt,ss_cold`, extracted
core). Over 300 samples the same core read sigma 1.69 to 1.70 mV at tt.

Cause: the spread itself. With sigma about 1.70 mV, |mean| + 3 sigma sits
near 5.2 mV over 300 samples, and a sigma of 40 samples scatters by
about 11 %, so a new population of draws (v2's clamp renumbered them) can
take the row over 6 mV. The model's shares were the pair's 1.06 mV and the
current buffer's 1.18 mV (1/(Z gm1) = 0.45 at tt); every square micron of
the pair or the mirror costs inner_light, which had 1.1 deg over its
45 deg limit.

Fix: raise the mirror's face Z with Rs and take the same resistance out of
the string's kept segment, then spend what that gives the light inner
loop on a wider pair.
- Rs 68 -> 86.8 um a side (R3 = R4; 20.3 kOhm at tt), the kept segment
  9 -> 4.3 um: Z 26.2 -> 30.5 kOhm and Rc_l kept (36.7 kOhm). vx's light
  pole rises (97 -> 144 MHz at tt) as Z || (Rkept + R_TG) falls, and vx
  comes down to v1's level (v1 - vx -33 -> -4 mV at tt), so the R3 trim
  is no longer needed.
- The pair 10/4 -> 12/4 (units 6/4, the dummies too): area +20 %, gm1
  +7 % (84 -> 90 uS at tt), which gives back mid_ugf_light (M2's signal
  current takes the string more than the mirror when Z is large).
- The shorted segments 7.3 -> 7.1 um keep mid_pm_heavy over its value
  before.

Runs: `signoff sim signoff/ensmill.toml inner_light loop_mid inner_heavy
loop_light loop_heavy --corner ss_cold --samples 0`, `... settle --corner
ss_cold --samples 0`, `... offset --corner tt,ss_cold` (40 and 300
samples), each on the extracted core of its drawing (`make layout`).
Degrees at ss_cold; sigma over 300 samples at tt; the row's 40 samples,
worst of the six conditions at tt and ss_cold.

| # | change | inner_light | mid_pm_heavy | mid_ugf_light | settle | sigma (300, tt) | 40 samples, worst |
|---|---|---|---|---|---|---|---|
| base | core with v2's clamp | 46.09 | 58.50 | 2.205 | 2.21 | 1.69 to 1.70 | 6.155 (missed) |
| E1 | Rs 86.8 um, R3 = R4, kept 4.3 um | 49.08 | 60.13 | 2.064 | 2.55 | 1.60 | 5.896 |
| E2 | E1 + pair 12/4 | 47.59 | 58.06 | 2.188 | 2.47 | 1.46 to 1.47 | 4.418 |
| E3 | E1 + pair 12.5/5 | 47.20 | 58.78 | 2.052 | - | not run | not run |
| H | E1 + pair 12/4.8 | 47.56 | 59.06 | 2.054 | - | not run | not run |
| G | E2 + shorted 6.3 um | 47.67 | 61.77 | 2.179 | 2.74 | - | - |
| F | E2 + shorted 7.1 um, dummies 6/4 (kept) | 47.60 | 58.79 | 2.187 | 2.54 | 1.45 to 1.46 | 4.657 |

Not kept: E1 left mid_ugf_light 3 % over its limit and the row 2 % under
its own; E3 and H (more pair area at the same W/L, no more gm1) left
mid_ugf_light at 2.05 MHz; E2 took mid_pm_heavy 0.44 deg under its value
before (the listed aim); G put the settling at 2.74 us (shorter shorted
segments lower Rc_h and leave more of the slow doublet in the step's tail:
+5.3 mV at 3.5 us against +3.8 mV for E2, 0.9 V return).

F over the five corners (`signoff sim signoff/ensmill.toml` with every
bench but buffer and noise, `--corner tt,ss_cold,sf_cold,ss_hot,ff_cold`):
every row met; settle_heavy 2.54 us and settle_heavy_cold_supply 2.58 us
at ss_cold (2.21 and 2.28 before: the larger Z leaves more of the same
doublet); the 300-sample rows 4.53 mV at worst at their corners (sigma
1.44 to 1.47 mV), the 40-sample rows 4.66 mV at worst at tt and ss_cold;
systematic offset -0.16 to +0.10 mV (--samples 0). `make crossings`: the
listed misses read inner_light 44.6 deg at ss_cold_rclow (43.2 before),
dc_gain 79.4 dB at ss_hot_rclow (77.8), gnd_nmos 9.84 uA at
ff_cold_rchigh (9.83), startup 1000 us at fs_cold (1000). Beside them, settle
at ff_cold_rchigh 2.28 us (1.97 before; limit 3).

The draws: each resize renames the device's generated cell, and Magic's
extraction then lists that cell's devices elsewhere in the netlist, so
the samples fall on the devices differently (a new population, as with
v2's clamp). E1 moved only passive devices (the kept segment, one Rz
half, one MIM unit): its 40-sample sigma fell 6.2 % and its 300-sample
sigma 5.8 %. E2 and F moved the pair's units: their 40 samples are a new
population, and the 300-sample sigma is the measure of the spread
(-14 % at tt against the core before). No device was reordered in the
drawing's tables or the netlist, and no seed changed.
