# bias: a hold timed from the start-up node ends too early on slow ramps

What failed: with the hold timed from su alone (tm charged while su is high,
then discharged by a weak copy on nl), the bench's two ramps passed
(start_us 3.14 us at worst, N9 in notes/attempts-noise.md), but between them
they did not: a 100 us ramp gave 49 us at tt and a 300 us ramp 32 us at
ss_cold (the startup bench's deck with tramp = 100u and 300u). With the
first, shorter hold (CH 8/6, N8) even the 10 us ramp failed at ss_hot (40.9
us).

Cause: su falls as soon as nl rises, at vdd 0.63 to 1.34 V on the 1 ms ramp
over the five corners. The hold then ran out at vdd 0.85 V (tt, 1 ms ramp),
where the replica has no headroom and nbias is far from nl; RF then has to
carry nbias the rest of the way, at 17 us a time constant. Two detectors
that did not do it: a copy of the start-up inverter with an NMOS on pm in
series as the hold's trigger (pm tracks vdd at low current; the hold still
ended at 0.80 V at tt and 0.69 V at ss_hot), and a comparator with pfet_01v8
0.42/0.42 on vdd - nl (it let the hold end only at 1.46 to 1.70 V on the 1
ms ramp, and left the replica on at the end of a ramp's record at ss_cold
and sf_cold: ibias 26.2 and 29.6 uA).

Fix: CH 12/12 (hold 6.2 to 14 us after su falls on the 10 us ramp), tm held
at vdd while the comparator vh (XV1 pfet_01v8_lvt 0.42/2 on vdd - nl against
XV2, a weak copy on nl) reads vdd low: the hold ends at vdd 1.26 to 1.53 V
on the 1 ms ramp, where the replica follows the loop; XSW 4/0.15 so that
nbias follows qr at a low h. start_us 0 to 1.98 us on 30, 100 and 300 us
ramps at the five corners, 3.07 us at worst on the bench (N11).
