# bias: a plain switch across RF loads the loop with CF

What failed: with the replica bypass taken out and a switch (nfet_01v8_lvt
4/0.15, gate h) from nl to nbias during the hold in its place, start_us was
12.8 / 14.2 / 17.4 / 6.9 / 12.5 us at tt / ss_cold / sf_cold / ss_hot /
ff_cold on the 10 us ramp (limit 10 us); the 1 ms ramp passed. At sf_cold nl
crept from 0.53 to 0.69 V over 12 us after the start-up device let go. Run:
the startup bench's deck on a copy of the cell as N11 in
notes/attempts-noise.md, five corners.

Cause: the switch puts CF's 20 pF on the loop's diode node. Once su falls
the start-up device stops pushing, and the beta multiplier's own surplus
current near its operating point is small, so it charges 20 pF slowly.

Fix: CF is charged by a replica of the loop's output half (MPR, MCR, MNR) at
four times the unit current through its own switch XSW; the loop never sees
CF (N11: start_us 3.07 us at worst).
