# bench noise: a variable's name runs on over '.'

What failed: `onoise_r.xdut.xamp.xcore.xcmp.xr$k.rhead` in a foreach gave
"k.rhead: no such variable", and the resistor share came out 0.

Cause: in ngspice's control language `$k.rhead` names the variable
"k.rhead".

Fix: the suffixes are variables too: `$seg$k$rh` with rh = ".rhead".
