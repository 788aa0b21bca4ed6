# core: inner Miller loop oscillated (stage 2 was an integrator)

What failed: the first core (stage 2 a PMOS into a current-sink load) held
a 0.85 V peak-to-peak relaxation oscillation on v3 in the closed loop at tt
(dev run, ideal bias, heavy, 20k // 100p); the inner loop, broken at vx,
showed its upper crossing near 90 MHz with the phase past -180 deg.

Cause: with a current-source load, v2's own R is ro (about 250 kOhm), so
v2's pole 1/(R2 C2) sat near 30 MHz while the inner crossover
A2 A3 / (Rc C1) was hundreds of MHz: two integrators (v1 and v2) in the
inner loop above the CSMC zero.

Fix: a series Rz-Cz shunt at v2 (40 kOhm, 2.6 pF): full gain gm2 ro at DC,
A2 = gm2 Rz (about 2.6) above 1.5 MHz, v2's pole 1/(Rz C2) near 400 MHz.
C1 was then trimmed (0.16 pF MIM to vdd) so that the light range's
crossover stays under its poles.
