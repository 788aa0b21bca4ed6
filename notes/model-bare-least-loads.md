# model: the bare range's least loads, model against scratch transistor decks

Not a failure: the calibration of the bare range's least loads, which the
model bench prints for the model alone (model_*_bare_2p_*, *_2p_open_*).

Run: a scratch script (build/scratch, not committed) that solves the op
run and the model as model/bench.py does and runs four scratch decks with
the bench's include replacement, at tt, ss_cold and ff_cold, on each
corner's header and schematic netlist from the model bench's run
(`signoff sim signoff/ensmill.toml model --corner C --schematic`). Decks:
loop_bare and inner_bare (the scratch copies of loop_light and inner_light
with bare at vdd) on 20 kOhm // 2 pF, and the same on 2 pF alone
(loop_case and inner_case copied without RL). Model minus transistors,
worst of the cases:

    2 pF // 20 kOhm  outer PM  -0.07 / +0.18 / +0.04 deg, UGF <= 0.40 %
                     inner PM  -0.13 / -0.09 / -0.19 deg
    2 pF alone       outer PM  -0.08 / +0.15 / +0.02 deg, UGF <= 0.19 %
                     inner PM  +0.06 / +0.34 / +0.05 deg
    (tt / ss_cold / ff_cold)

The inner loop's crossover reads 2.4 to 2.8 % high in the model at these
loads (41.8 against 40.8 MHz, tt), its margin within 0.34 deg. The
no-resistor cases use the op run's open_* points (RL at 1 TOhm).
