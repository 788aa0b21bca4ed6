# loop: figures from two versions of the circuit

What failed: the first set of loop figures mixed circuits. The cells
(ensmill_bias, ensmill_gain, ensmill_input, ensmill_output) changed between
the tt runs and the corner runs, and build/range/ensmill_range.spice (XPD
l = 20 to 15) during the corner runs; loop_heavy at tt moved from 71.9 to
65.6 deg and its dc gain from 73.4 to 81.4 dB from one version to the next.

Cause: other work edits the cells while the benches run; a signoff run reads
whatever is on disk when it starts.

Fix: the reported set is one pass of all six benches at all five corners,
with md5 sums of cells/*.spice, build/range/ensmill_range.spice and
benches/ensmill_meas.py taken before and checked after (unchanged). A
figure is quoted only with the pass it came from.
