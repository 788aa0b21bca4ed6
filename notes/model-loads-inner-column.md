# model: an inner-loop column in model_loads.csv could not be made

What failed: model_loads.csv with the inner loop's PM beside the outer's
(each range, CL 2 to 150 pF) stopped the model bench at tt: "loop gain has
no 0 dB crossing between 1 Hz and 1e+09 Hz (|T| from -132.01 dB to
-51.32 dB)".

Cause: the heavy range at 2 pF (and one case at 5 pF) has no inner
crossover: its outer loop there has -32 deg of margin, and the inner loop
broken with the outer closed has no margin to read. A figure that cannot
be made raises; a blank or a sentinel would not be a figure.

Fix: model_loads.csv keeps the outer loop's PM and UGF (range, cl_pf,
pm_deg, ugf_mhz). The bare range's inner loop at its least loads is
printed instead (model_inner_bare_2p_pm_deg, _2p_open_pm_deg), and at
20 kOhm // 5 pF beside the transistors (inner_bare_pm_res_deg).
