# bias: the whole circuit's operating point fell to the zero state

What failed: with the filtered bias (hold and replica) and the revised core,
inner_heavy at ss_cold printed no margin: the loop gain ran from -98 to
-109 dB with no 0 dB crossing (`signoff sim signoff/ensmill.toml
inner_heavy --corner ss_cold`, extracted core). The deck's log: Newton, gmin
stepping and source stepping all failed; the transient op "finished
successfully" with out at 0 V or at the return in all six copies, the bias
in its zero-current state. Two other decks (inner_heavy and loop_heavy at
sf_cold) had needed the transient op too and happened to find the running
state.

Cause: six whole copies, each bias with a second, zero-current state and a
hold of weak devices; the bias alone converged by gmin stepping, the six
not. The replica's gate switches XGP and XGC (nfet_01v8_lvt 0.42/0.15 from
pm and pc) are what the stepping stumbles on: without XGC the bias alone
converged at once. Tried on the way: XGP/XGC as nfet_01v8 0.42/0.5 (the op
converged; the startup bench then read 48.7 us at tt and 50.8 us at
ff_cold: nbias not settled at the hold's end); the replica's cascode gate
tied to pc for good, no XGC (start_us 14.5 us at ss_cold: turning the
replica off kicked pc); `optran 1 1 1 100n 60u 10u` (a power-up ramp in
the transient op: the running state, but the .ac after it read the loop
gain at -118 dB); `.option optran` is ignored under ngspice's HSPICE
compatibility (ngbehavior=hsa, as signoff runs it); KLU, gminsteps=10,
abstol 1e-11, itl1=400: the zero state.

Also tried: `option gmin=1e-14` (ss_cold then converged by stepping, but
inner_heavy and loop_heavy at sf_cold fell to the zero state in the
transient op instead); gmin 1e-15 and 1e-16 (the running state in three
decks, by luck of the transient op as much as by stepping).

Why the transient op kept the zero state: ngspice's transient op steps the
supplies on at t = 0 and by default runs 10 us; from a supply step the bias
takes up to 17.9 us to start (the startup bench's deck with its ramp set to
10 ns, 100 ns and 1 us at the five corners: 1.3 to 8.6 us, and 17.9 us at
ff_cold from a 100 ns ramp), so at 10 us it was still in its hold.

Fix: `optran 1 1 1 100n 100u 0` for every deck (signoff/ensmill.toml,
[spice] init): the transient op runs 100 us, a whole power-up. The three
decks that had failed then read the running state and the margins of the
other runs (inner_heavy 60.3 deg at ss_cold, 59.2 at sf_cold; loop_heavy
74.8 deg at sf_cold, against 74.9 in a run whose op converged by Newton).
The bias cell's comment tells users' decks the same.
