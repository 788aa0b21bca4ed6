# core: stage 3 starved at 0.8 V out

What failed: heavy outer-loop PM 51.6 deg at inp = 0.8 V against 84 deg at
1.2 V (dev run, tt); the inner crossover moved 2x with the output level.

Cause: stage 3's PMOS source (40 uA) was less than the diode's current at
0.8 V out (half the output NMOS's 85 uA): N3 was left with almost nothing,
so A3 = gm3/gm_d, and with it the inner crossover, collapsed.

Fix: P3 at twelve bias units (60 uA), more than the diode's largest idle
current, so N3 keeps 15 to 20 uA; PM at 0.8 V then 81 deg in that run.
