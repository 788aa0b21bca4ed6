# bench: the buffer bench over signoff's 30-minute time-out

What failed: the whole run (`signoff run signoff/ensmill.toml`) gave no
value for the rows buffer and buffer_typical: "ngspice had not finished
after 30 minutes" at all five corners.

Cause: the machine, not the circuit. The buffer bench's deck runs ten
whole buffers over 1.145 ms at a 20 ns step at most. Its tt run folder
with the landed run's extracted core (500f900, no v2 clamp) took 2177 s
(`ngspice -b run.sp` in a copy of the folder, beside the whole run for
its last 20 minutes; err_mv = 1.38 at tt); its first 60 us took 108 s
with that core and 138 to 140 s with and without the clamp, two runs side
by side. The landed run's .ci/run
took 20 min in all on the machine of that day.

Fix: the bench's time-out set to 60 minutes (minutes = 60 in
signoff/ensmill.toml); the deck is unchanged.
