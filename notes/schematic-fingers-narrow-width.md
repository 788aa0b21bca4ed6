# schematic against layout: the sinks' fingers carry less than one wide device

What failed: the whole run's model_ugf row (the loop model's UGF against
the transistors', limit 15 %) read 26.1 % at ss_cold (`make test`): the
model, built on the blocks' schematics, put 24.7 uA in the output NMOS at
1.2 V into ground, the extracted core 15.5 uA (ledger bench).

Cause: the schematic had the tail as one nfet_01v8 10/2 and N2L as one
8.5/2; the layout draws them as two fingers of 5/2 and 4.25/2. At the same
bias (ss_cold, Vgs 0.726 V, Vds 0.5 V) a 10/2 device carries 1.033 uA/um,
a 5/2 finger 0.940 and a 4.25/2 finger 0.910 (the narrow-width effect in the
kit's models): the drawn tail and N2L carried about 9 % less than the
schematic's, v1 sat 10 mV higher, and the output NMOS, on its cliff at
1.2 V into ground, lost a third of its current.

Fix: the schematic states the fingers (XMT w=5 l=2 m=2, XN2L w=4.25 l=2
m=2), as drawn: the schematic's output NMOS current is then 15.2 uA and the
model's UGF within 1 % at ss_cold and sf_cold (`signoff sim
signoff/ensmill.toml model --corner ss_cold,sf_cold`). The extracted rows
(run P) were always of the drawn fingers.
