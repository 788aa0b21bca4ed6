# bench psrr: op check and one-point AC vector

What failed: "indexing a scalar (psrr)", then "vector nb is not available".

Cause: `ac lin 1 10 10` gives a one-point vector, which ngspice does not
index; and nb, taken in the op's plot, is not seen from the AC plot.

Fix: `real(psrr)` with no index; the op's nbias is kept in a variable
(`set nbias = $&nb`), which all plots see.
