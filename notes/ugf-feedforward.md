# core: UGF too high once A2 A3 was low (output PMOS feedforward)

What failed: with the stage-2 shunt in, the heavy UGF was 10 MHz and the
light 21 MHz at tt, too close to the inner crossovers (outer PM 43 deg
light).

Cause: the output current is (gm_NO + gm_PO / (A2 A3)) v3, and v3 = gm1 Rc
vid above the zero. With A2 A3 near 0.4, the output PMOS's gm through v1
(the feedforward path) dominated, and the output devices ran at high gm/Id.

Fix: A2 A3 raised to about 2.9 (Rz, N3 sized against the diode), output
NMOS in strong inversion (W/L 4, gm4 about 365 uS at 86 uA), output PMOS
and stage 2's PMOS at L = 1. Heavy UGF 5.4 to 6.1 MHz, light 8.9 to
10.4 MHz at tt.
