# loops: settling over 3 us at ss_cold and sf_cold (v3 dip, CSMC recovery)

What failed: settle 3.9 us at ss_cold and 4.0 us at sf_cold, 20 kOhm to
ground (attempt L9), once every loop row was met.

Cause (transient with internal nodes, build/loops/tr.py): on the 0.8 -> 1.2 V
step N3 pulled v3 to 0.06 V, far below the output NMOS's cut-off, and v3
then rose only as fast as the pair's tail current charges CSMC through the
string (about 0.5 V/us): 1 to 1.5 us of recovery, then the linear tail.

Fix: a clamp on v3 (XMCL, a follower from vdd whose gate comes from a
replica of the diode's level, ensmill_gain): ss_cold 2.44, sf_cold 1.23 us
(L10). Its first level (replica one copy of ND) conducted at 1.2 V into
ground at sf_cold (4.6 uA) and cost 4 dB of dc_gain (79.4 dB): replica
four copies of ND (L12). ss_hot then read 3.07 us: tau_h 2.0 us against
RL' CL about 1.1 us at 1.2 V out, 1.62 V (the output PMOS's rout); CSMC
6 -> 5 stacked units took it to 2.24 us.
