# loop: raw files named from a foreach variable

What failed: the first `loop_heavy` run stopped with "Error: k.raw: no such
variable." six times, and ngspice wrote one file named `t`, from
`foreach k v09_0v8 ... / write $k.raw t`.

Cause: ngspice takes the dot as part of a variable's name, so `$k.raw` asks
for a variable `k.raw`; `write` then took `t` as the file name.

Fix: the name is closed by braces, `write {$k}.raw t` (the same in
`alter @vs_{$k}[acmag]=0` in the inner benches). Every loop bench now writes
CASE.raw into its run folder.
