# bias: at fs, -40 C the replica never drives nbias during the hold (open)

What fails: `make crossings` on the revised core reads start_us 1000 at
fs_cold (fs, 1.62 V, -40 C, outside the lock's five corners): 60 us after
the 10 us ramp the copy on nbias carries 2.29 uA against about 4.3 (the
bench's dead-bias test is 2.5 uA). The bias does start: nbias is 34 mV
under nl at 60 us and still rising.

Cause: the replica's gates reach pm and pc through NMOS switches (XGP, XGC,
nfet_01v8_lvt 0.42/0.15, gate h). At fs, -40 C pm sits at 1.04 V at 10 us;
with the body effect the switch cannot pass it: gp stays at vdd, the
replica stays off and nbias near 0 V through the hold (h high from 10 to
20.4 us); after it RF charges CF from 0 V (about 18 us a time constant).

Attempts (startup bench's deck at fs_cold, then the bench):
1. XH1 and XH3 as pfet_01v8_lvt: no change (nbias 0.67 V under nl at
   10 us).
2. also the hold's inverters' PMOS lvt: no change.
3. XGP and XGC made transmission gates, a PMOS on hb beside each NMOS:
   as pfet_01v8_lvt 0.42/0.35 they leaked at ff, 85 C, 1.62 V when off
   (the unit current 12 % low, start_us 28.4 us at ff_hot_lv); as
   pfet_01v8 0.42/0.35 start_us was 1.70 us at fs_cold and at most 2.91 us
   over the crossings' corners and the lock's five at 1.62 and 1.98 V, but
   the whole run's operating points then failed in many decks (Newton,
   gmin and source stepping; the transient op kept wrong states: the
   ledger's core at ss_hot with out at 0.636 V, offset samples at ss_hot
   at 170 mV, the model at sf_cold with no loop gain; `make test`). Taken
   back.

Open: signoff/pending, crossings_fs_cold_startup. The fix wants pass
switches that carry pm at every corner without a second path for the
operating point to fall into (for example the replica's gates driven by a
level it makes itself); not done in this revision.
