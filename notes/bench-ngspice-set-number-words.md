# bench: ngspice's `set` list turns a load's name into a number

What failed: closed_bare's first run printed peak_2E-12_db and
peak_1.5E-11_db in place of peak_2p_db and peak_15p_db, and signoff read
only the one load whose name was no number (open).

Cause: a word list of `set` (set loads = ( 2p open 5p 15p )) holds numbers
where a word reads as one; `$ld` then echoes 2E-12, not 2p.

Fix: the loads' names begin with a letter (r2p, open, r5p, r15p); the
values that alterparam takes stay numbers in a list of their own.
