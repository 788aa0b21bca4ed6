# bias: RF on nl from a discharged CF holds the loop down at power-up

What failed: with RF's switch XSR shorted (RF always between nl and the
filter capacitor CF on nbias, the rest of the cell as N11 in
notes/attempts-noise.md), start_us was 20.4 us at ss_cold on the 10 us ramp
(2.9 to 5.7 us at the other corners); nl sat at 0.56 V for about 16 us after
vdd reached 1.62 V. Run: the startup bench's deck on a copy of the cell,
five corners, 10 us, 100 us and 1 ms ramps (ss_cold 100 us: 7.3 us).

Cause: while the loop is still coming up, RF (917 kOhm at ss_cold) draws the
start-up current from nl into the empty 20 pF of CF; nl stays under the
level where the loop's own gain takes over until CF has charged through RF.

Fix: XSR in series with RF, open during power-up and the hold (gate tmb); CF
is charged by the replica bypass instead, and RF joins only once nbias is at
nl (start_us 3.07 us at worst, N11).
