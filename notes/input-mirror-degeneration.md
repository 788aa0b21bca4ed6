# input: the degenerated mirror's systematic offset, and its face

What failed: the first degenerated mirror (8/1 lvt, 4.5 kOhm res_high_po
in each source, wells on the sources; I2) halved the mirror's offset share
(sigma 4.35 -> 2.73 mV, tt) but its systematic offset was -1.15 mV at tt
(limit 0.9), -0.95 at sf_cold.

Cause: the 8/1 device needs 80 mV less Vsg than the 4/1 at 8.5 uA, more
than its 38 mV source drop, so vx idles 80 mV over v1 (stage 2 sets v1 by
its density). M3's larger Vds adds 0.77 % to the mirrored current (mirror
alone, tt) and the pair's Vds difference adds about 0.4 mV.

Fix: R3 0.7 um longer than R4 (about 160 Ohm, 0.9 % less current in M3).
Systematic at 1.0 V in: -0.21 mV tt, -0.25 sf_cold, -0.09 ss_cold, -0.11
ss_hot, -0.29 ff_cold (offset bench, --samples 0). The trim follows v1 - vx:
if stage 2's density moves v1, R3 must be re-set.

The face, mirror alone (scratch deck, 8.5 uA into vx, v1 held at 1.03 V,
20 fF beside vx, tt), old 4/1 -> kept 8/1 degenerated:
- |Z(vx)| at 1 MHz 16.85 -> 16.94 kOhm, at 27 MHz 16.63 -> 16.67 kOhm
- current gain vx -> v1 at 100 kHz 0.987 -> 0.976 (the R3 trim)
- its phase at 13, 27, 50 MHz: -5.0, -10.3, -18.7 -> -5.8, -11.9, -21.5 deg
- so the vx node's equivalent capacitance rises by about 6 fF (the -3 dB
  of the gain falls from 169 to 151 MHz); the string and CSMC see the same
  1/gm_m to within 1 %.
