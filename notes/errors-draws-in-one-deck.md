# errors: copies of a fixture in one deck draw independently

Checked before the offset part (model/errors.py) put its `samples` copies
of each block fixture in one deck. Scratch decks on the tt header of
`signoff sim signoff/ensmill.toml model --corner tt` with MC_MM_SWITCH=1:
diode-connected pfet_01v8_lvt 24/1 and nfet_01v8_lvt 10/4 (the mirror's and
the pair's devices), 7 uA each, every copy its own instance.

- 20 decks (seeds 101 to 120) of 20 copies each: the within-deck sigma of
  Vgs is 1.96 mV (pfet) and 0.868 mV (nfet); the 20 decks' means spread by
  0.386 and 0.214 mV against 0.439 and 0.194 mV expected of independent
  draws (sigma / sqrt(20)); the first copy over the 20 seeds, 2.19 and
  0.99 mV (20 samples). No shared draw a deck.
- Adjacent copies of one deck of 200: correlation -0.03; a copy's pfet
  against its nfet -0.05.
- Two pfet diodes a copy, their Vgs difference: 2.98 mV over 200 copies of
  one deck (seed 1000) and 3.03 mV over 40 one-copy decks with seeds 1 to
  40 (signoff's own seeds): seeds 1 to 40 are not a biased set here.
- agauss(0, 1, 1) itself, 1000 instances of a resistor: sigma 0.969.

So one deck of n copies is n samples. Each deck gets its own seed
(pair 11, buffer 12, stage 2 13, the whole buffers 1400 + k): one seed in
two decks would hand the same numbers to their first devices.

Found on the way: a pfet_01v8_lvt 24/1 diode's Vgs moves 0.88 to 0.89 of its
delvto draw (1.96 to 1.98 mV against 10.89 / sqrt(24) = 2.22 mV, 400
samples), an nfet_01v8_lvt 10/4 diode's 1.03 (0.888 against 0.863 mV): the
kit's sigma is not quite the Vgs sigma at these currents.
