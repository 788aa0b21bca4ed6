ensmill: second review of the plan
==================================

Three cases from a second reading of the plan and the specification, each
checked here by the shortest run that would show it, on the schematic
netlists at tt. Status as of this issue: case 1 fixed, case 2 still open
and listed, case 3 already handled.

Case 1: a 20 kOhm load to ground turns the output NMOS off
----------------------------------------------------------

The plan returned the load to 0.9 V in every bench and idled the output at
40 to 50 uA. A user's 20 kOhm to ground draws 60 uA at 1.2 V out: the
output PMOS has to source more than it idles at, v1 falls, the NMOS shuts
off, and stages 2 and 3 and the inner loop lose their gain.

Run: a copy of the present core with the output PMOS cut to 4 fingers
(XPO m=4, Iq 46.5 uA, the plan's figure), through ``signoff sim
signoff/ensmill.toml ledger loop_heavy inner_heavy inner_light --corner
tt`` (schematic).
The case held: at 1.2 V out into ground the output NMOS carried 3e-12 A,
the heavy loop's margin fell to 18.8 deg and its DC gain to 50.7 dB, the
inner margins to 19.2 deg (heavy) and 3.4 deg (light), while the heavy
loop with the 0.9 V return read 88.5 deg.

Fixed: the output PMOS is ten copies of stage 2's PMOS (Iq about 114 uA at
tt, 80 to 84 uA at ss_cold); the NMOS keeps 53 uA at tt and 21.9 uA at ss_cold
at 1.2 V into ground. The loop, inner-loop, settling and buffer benches
run with both returns and report the worse; the project's row gnd_nmos
holds the NMOS's current there at >= 10 uA at every corner. The rows this
return now sets (inner_light at tt, settle_heavy at the cold corners) are
on the pending list.

Case 2: between 20 and 100 pF neither range is sure to be stable and fast
--------------------------------------------------------------------------

The specification allows any load up to 100 pF; the plan tested only 20 and
100 pF. On a middle load the light range's UGF drops with its smaller Rc,
and the heavy range's UGF rises toward its inner crossover.

The changeover load is 50 pF (README, Loads): light below it, heavy above.
Project rows at 20 kOhm // 50 pF in both ranges, every corner:
mid_pm_heavy and mid_pm_light (>= 55 deg), mid_ugf_heavy and mid_ugf_light
(>= 2 MHz), from the loop_mid bench. The case held for the heavy range:
37.3 deg at tt (24.4 deg at ss_cold), its UGF 9.0 MHz against the heavy
inner crossover of 13 to 23 MHz (inner_heavy, on 100 pF). The light range meets both at 50 pF (86.0 deg,
2.75 MHz at tt; 2.10 MHz at sf_cold).

Still open, listed (signoff/pending, mid_pm_heavy). No single changeover
fixes it with the present Rc ratio (heavy / light = 2.6): moving it up
costs the light range its 2 MHz, and the heavy range needs its inner
crossover at about three times its UGF on the changeover load. The
sizings tried are in notes/attempts.md; the corners issue takes it up.

Case 3: the inner margin read at the wrong 0 dB crossing
--------------------------------------------------------

With the outer loop closed, the gain at the inner loop's break crosses 0 dB
twice: rising near the outer UGF with its phase near +90 deg (a margin of
about 270 deg if read there), and falling at the inner crossover, where
the margin lies.

Already handled: the loop measurement (benches/ensmill_meas.py, loop
margins) takes every 0 dB crossing, rising or falling, wraps 180 deg plus
its phase into (-180, 180] and keeps the margin nearest zero; the UGF is
the first falling crossing. A pytest case (tests/test_meas.py) has one
rising crossing (naive margin above 250 deg) and one falling crossing at
10 deg, and expects 10 deg. On the tt run of inner_light every raw file
has the two crossings, the rising one near 6 to 8 MHz at about +84 deg and
the falling one at 27.6 to 45.6 MHz, where the margin is read.
