# bench offset: a run.sp rerun by hand gives another offset

What failed: rerunning a mismatch sample's run.sp by hand
(`ngspice -b run.sp` in its folder) gave offset_mv = -7.2 mV where the tool
had printed 14.1 mV for the same file (a transient by hand gave -7.2 mV too).

Cause: the tool runs ngspice with SPICE_USERINIT_DIR pointing to its own
.spiceinit (build/signoff/ensmill.sim.BENCH/spice/.spiceinit: ngbehavior=hsa,
ng_nomodcheck, ...). ngbehavior=hsa is the line that matters: that file
less this line gives the hand-run value again (ss_cold sample 2: 10.40 mV
with it, -5.16 mV without). With the tool's file, op and a transient from a
ramp agree (14.1 mV).

Fix: rerun by hand as the tool does, e.g.
`SPICE_USERINIT_DIR=/work/main/build/signoff/ensmill.sim.offset/spice ngspice -b run.sp`.
Nothing in the deck changes.
