# errors: the transistors' bias-line gains read 0.248, not the review's 0.249

What failed: the first .ac of the whole buffer with the tail's gate split
(errors_gains.sp, tt, core from its blocks' schematics) gave 0.2482 V/V from
XMT's gate to the input, where the review read 0.249 (N2L 0.3318 against
0.333, P3 0.0211 against 0.021).

Cause: the review read the gain to out, |v(out) / v(gate)|; to the input it
is divided by the whole buffer's own gain from inp, |v(out) / v(inp)| =
1.0022 at 100 kHz: 0.2487, 0.3326 and 0.02114 to out.

Fix: none to the circuit or the deck. The figures (tr_gain_*_vv) are to the
input, as the model's path gains are; model_bias_gains.csv holds both
(tr_vv, tr_out_vv), so the review's reading is reproduced there.
