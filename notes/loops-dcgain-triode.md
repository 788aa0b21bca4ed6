# loops: dc_gain 71 dB at sf_cold, 72 dB at ss_hot (devices near triode)

What failed: loop_heavy dc_gain 71.0 dB at sf_cold and 72.3 dB at ss_hot
(attempt L7), 1.2 V out.

Cause: sf_cold, 1.2 V in: v1 = vdd - Vsg(P2) = 0.66 V left the v1-side pair
device 0.14 V of Vds (margin 0.02 V, gds 7.3 uS: A1 about 11). ss_hot,
1.2 V into ground: the output PMOS had 0.10 V of margin (gds 49 uS, rout
19 kOhm), and N3 at 88 uA held v2 at 1.12 V, leaving P2 0.5 V.

Fix: P2 and the output PMOS fingers 4/1 -> 6/0.75 (lower Vsg and Vdsat),
N3 2/0.5 -> 4/0.5 (v2 lower): 83.7 and 81.9 dB (L9). 6/0.75 put v1 64 mV
above vx and the systematic offset at 1.07 mV (tt); the final 5/0.75 keeps
v1 44 mV above vx: 0.72 mV, and 82.3 / 81.0 dB (L15, L18). What is left
is the pair's own Vds at 1.2 V in, 1.62 V, sf_cold: the vx-side device
has 0.18 V (margin 0.05 V), set by the mirror's Vsg.
