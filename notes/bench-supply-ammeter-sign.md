# bench supply: ibias_ua printed negative

What failed: the first supply run printed ibias_ua = -16.823.

Cause: the bias's ammeter is `Vib vdd vb 0`: current from vdd into the bias
flows through it from + to -, which ngspice counts positive, unlike the
supply `Vdd vdd 0`, whose i(vdd) is negative when it delivers.

Fix: ibias = i(vib), idd = -i(vdd) - i(vret).
