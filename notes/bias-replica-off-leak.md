# bias: the switched-off replica drew 1.2 uA at ss_hot

What failed: with the replica turned off at its diode (a switch in MNR's
drain on hd, N6 in notes/attempts-noise.md) the bias drew 17.1 uA at ss_hot
against 15.9 uA in its branches (startup bench, ibias_ua, and each device's
drain current at the end of the 10 us ramp's record).

Cause: the replica's output qr then sits at vdd while MCR's gate stays at pc
(about 0.5 V): ammeters on each terminal showed 1.3 uA into MCR's bulk and
1.6 uA out of its drain into qr, and on to vss through the switch and MNR. A
regular-Vth switch (nfet_01v8 4/0.5) in place of the lvt one did not help
(17.8 uA): the current is MCR's, not the switch's.

Fix: the replica is turned off by its gates (gp, gc pulled to vdd after the
hold), with qr left to MNR, which takes it down to 0.1 to 0.25 V; no device
then has its drain at vdd with its gate low. The running supply is 16.9 uA
at tt, the sum of the branches (supply bench, N11).
