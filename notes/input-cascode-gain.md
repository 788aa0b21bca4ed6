# input: a cascoded mirror raised the gain and cost the outer margins

What failed: the degenerated mirror at 16/0.5 with lvt cascodes (8/1 or
4/0.5, gate vb from a lvt 1/2 diode on one nbias unit) raised dc_gain from
81.2 to 88 to 90.6 dB at tt and held inner_light within 0.6 deg, but
pm_heavy fell 1.7 deg at tt and 2.4 deg at ss_cold (I7, I11, I12).

Cause: the gain itself. With a test-only 1.2 MOhm from v1 to a 1.028 V
source, which brings R1 and dc_gain back to 81.2 dB, pm_heavy returned to
57.4 deg (I9): the outer loop at 0.8 V out is sensitive to R1 through the
low-frequency poles and the stage-2 shunt's doublet, not to the mirror's
high-frequency face. The cascode's own gate capacitance on n3 and n4 costs
inner_light 2 deg with 8/1 cascodes, 0.6 deg with 4/0.5.

Fix: not adopted while the loop rows may not fall. The extra 7 to 9 dB
is an option for the dc_gain row (69.3 dB at sf_cold) once the outer loop
is re-tuned for it.
