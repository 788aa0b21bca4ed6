#!/usr/bin/env python3
"""noise: ensmill's input-referred noise at 100 kHz, from .noise on the schematic.

A command bench (signoff runs it with $SIGNOFF_HEADER and $SIGNOFF_NETLIST):
the specification takes the noise from the schematic, so the core is built
from its blocks' schematics (model/oprun.py, buffer_from_blocks), whatever
the netlist holds for the core; the bias and range logic are the netlist's.
Heavy range, 20 kOhm // 100 pF returned to 0.9 V, inp = 1.0 V, the loop
closed at unity gain: input-referred = output noise / |gain|, as ngspice's
inoise_spectrum gives. Prints noise_nv (nV/rtHz) and the share of the
compensation string XR1..XR5 (heavy: all five in series): noise_rc_nv, its
input-referred part, and noise_rc_pct, its part of the noise power (the
res_high_po models are plain R elements, rhead and rbody, noisy by default:
a non-zero share shows that poly resistors make noise in .noise).
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import oprun  # noqa: E402

CONTROL = """.control
set num_threads=1
* an op in the bias's zero-current state is no measurement: it fails the row
op
let nb = v(nbias)
set nbias = $&nb
* default solver (sparse): not KLU for .noise
noise v(out) vinp lin 1 100k 100k 1
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let n_nv = inoise_spectrum * 1e9
* the five segments' rhead and rbody, as output noise power
* (a variable's name runs on over '.': the suffixes are variables too)
set seg = onoise_r.xcmp.xr
set rh = ".rhead"
set rb = ".rbody"
let rc2 = 0
foreach k 1 2 3 4 5
  let rc2 = rc2 + $seg$k$rh^2 + $seg$k$rb^2
end
let rc_nv = sqrt(rc2) / gain * 1e9
let rc_pct = 100 * rc2 / onoise_spectrum^2
if $nbias < 0.4
  echo "bias off in op"
  let n_nv = 1e6
end
echo "noise_nv = $&n_nv"
echo "noise_rc_nv = $&rc_nv"
echo "noise_rc_pct = $&rc_pct"
.endc
.end
"""


def main():
    header, netlist, work = oprun.signoff_env("noise")
    lines = ["noise: ensmill at 100 kHz, core from its blocks' schematics",
             f".include {header}", f".include {netlist}"]
    lines += oprun.buffer_from_blocks(netlist)
    lines += ["vdd vdd 0 {vdd}", "vh heavy 0 {vdd}", "vinp inp 0 dc 1.0 ac 1",
              "rl out ret 20k", "cl out ret 100p", "vret ret 0 0.9",
              "* no .save: a .save list drops the per-device parts from the noise plot"]
    try:
        stdout = oprun.ngspice("\n".join(lines) + "\n" + CONTROL, work, "noise")
    except oprun.OpError as e:
        sys.exit(f"noise: {e}")
    figures = [l for l in stdout.splitlines() if l.startswith("noise_")]
    if len(figures) != 3:
        sys.exit(f"noise: {len(figures)} of 3 figures printed; see noise.log")
    print("\n".join(figures))


if __name__ == "__main__":
    main()
