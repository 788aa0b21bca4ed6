* ensmill_output: the push-pull output. The PMOS, gate v1, is a scaled copy
* of stage 2's PMOS (same 6.5/0.75 finger, 10 fingers): Iq = 10 x I2, 117 uA
* at tt and 78 uA at ss_cold (ledger bench of the whole run, `signoff run
* signoff/ensmill.toml`), so that the NMOS still conducts at 1.2 V
* out into 20 kOhm to ground (60 uA; second review, case 1): 15.5 uA at
* ss_cold (project row gnd_nmos). The NMOS, gate v3, is a copy of stage 3's
* diode (same 1/1 finger, 4 against 2). NMOS W/L = 4 in strong inversion:
* gm4 about 300 to 450 uS over the output range, a low gm/Id that keeps the
* UGF (gm1 gm4 Rc / CL) near 5 MHz with little gate charge on v3. PMOS gm
* 980 uS (tt): through v1 it is the feedforward path (gm_PO / A2A3 adds to
* gm4). Its W/L of 8.7 keeps it out of triode at 1.2 V out, 1.62 V: 0.39 V
* of saturation margin at ss_hot (ledger bench; at 4/1 the margin was
* 0.10 V and rout fell to 19 kOhm).
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).
.subckt ensmill_output vdd vss v1 v3 out
XPO  out v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.75 m=10 ad=1.885 as=1.885 pd=13.58 ps=13.58
XNO  out v3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ensmill_output
