# The offset bench reads under the rho relation (fresh review N1)

What: the offset bench's 40 samples give sigma 2.72 mV at tt (schematic),
while the relation with the kit's own single-device figures predicts
3.8 mV. Single devices, 40 seeds each, diode-connected at 8.5 uA, tt (a
scratch deck on the signoff header with MC_MM_SWITCH=1): Vgs sigma 3.66 mV
for a pfet_01v8_lvt 8/1, 4.85 mV for 4/1, 1.08 mV for the nfet_01v8_lvt
8/4 pair device. Prediction: mirror sqrt(2) x 3.66 x 1/(Z gm1) (0.676) =
3.50 mV, pair sqrt(2) x 1.08 = 1.53 mV. Measured in the whole circuit: with
the pair made 25 times larger (40/20, same W/L, scratch copy), sigma
2.63 mV, so the mirror's share is about 2.6 mV and the pair's about 0.7 mV.
Cause: not found. Both shares read about 0.5 to 0.75 of the relation; a
correlation of the draws between devices of one run, or a mismatch model
that is not all threshold, would do it; neither was shown.
Consequence: the row is missed either way (8.7 mV); if the relation is
right, the true spread is larger than the bench's. Left open, listed on
signoff/pending with the row.
