* rc_raw: the raw-file cases of tests/test_meas.py; the tests run it (ngspice -b rc_raw.sp) in a temporary folder, where it writes rc_*.raw
* R1 C1: one RC pole at 1/(2 pi R1 C1) = 159.155 kHz, v(out)/v(in) = 1/(1 + s R1 C1).
* R2 C2 and R3 C3: poles at 1 kHz and 10 MHz; t = 1e4 v(p1) v(p2) is a two-pole
* loop gain A0/((1 + s/p1)(1 + s/p2)) for the loop-margin tests and the CLI.
V1 in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n
R2 in p1 159.1549430918953k
C2 p1 0 1n
R3 in p2 15.91549430918953
C3 p2 0 1n
.options interp
.control
ac dec 5 1 1e9
let t = 1e4 * v(p1) * v(p2)
write rc_ac.raw v(in) v(out) t
tran 0.2u 6u
write rc_tran.raw v(out) i(v1)
write rc_multi.raw ac1.v(out) tran1.v(out)
set filetype=ascii
setplot ac1
write rc_ac_ascii.raw v(in) v(out) t
setplot tran1
write rc_tran_ascii.raw v(out) i(v1)
.endc
.end
