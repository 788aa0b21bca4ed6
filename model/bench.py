#!/usr/bin/env python3
"""model: the loop model against the transistors, at one corner (command bench).

signoff runs it once a corner with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
$SIGNOFF_DIR. It
1. solves the block runs (model/oprun.py) and builds both loops of both
   ranges from them (model/ensmill_model.py), at inp = 0.8, 1.0, 1.2 V and
   the load returned to 0.9 V and to ground, as the loop benches;
2. runs the transistors' own loop benches on the same netlist and corner
   (benches/loop_heavy.sp, loop_light.sp, inner_heavy.sp, inner_light.sp,
   their leaf-cell includes replaced by the netlist), each in a folder of its
   own;
3. prints, as `name = number`: for each loop (outer_heavy, outer_light,
   inner_heavy, inner_light) the model's and the transistors' worst margin
   (model_*_pm_deg, tr_*_pm_deg) and their difference (*_pm_res_deg,
   model minus transistors), the outer loops' worst UGF and its error, and
   ugf_err_pct: the largest |model - transistors| / transistors of the heavy
   range's UGF over the six cases (the locked row model_ugf);
   closed_loop_max_re_mhz: the largest real part of the model's closed-loop
   poles over every case and range (positive: unstable).
It writes model_poles.txt (the heavy outer loop's poles and zeros at each
case) and model_loads.csv (PM and UGF against CL from 2 to 150 pF, each
range, worst of the six cases) in $SIGNOFF_DIR. It exits non-zero when a run fails or a figure cannot
be made.
"""

import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ensmill_meas as em        # noqa: E402
import ensmill_model as mdl      # noqa: E402
import oprun                     # noqa: E402

FREQ = np.logspace(0, 9, 9 * 40 + 1)          # as the benches: 40 a decade, 1 Hz to 1 GHz
LOOPS = {  # name: (range, load, model function, transistor bench)
    "outer_heavy": ("heavy", 100e-12, mdl.outer_loop, "loop_heavy"),
    "outer_light": ("light", 20e-12, mdl.outer_loop, "loop_light"),
    "inner_heavy": ("heavy", 100e-12, mdl.inner_loop, "inner_heavy"),
    "inner_light": ("light", 20e-12, mdl.inner_loop, "inner_light"),
}
LEAF_INCLUDES = re.compile(r"^\.include\s+(cells/ensmill_core\.spice|cells/ensmill_bias\.spice|"
                           r"build/range/ensmill_range\.spice)\s*$", re.I)


def fail(msg):
    sys.exit("model: " + msg)


def model_margins(op, pas, wires):
    """{loop: {case: margins}} from the model."""
    out = {}
    for loop, (rng, cl, fn, _) in LOOPS.items():
        out[loop] = {}
        for ret, vin in oprun.CASES:
            case = oprun.case_name(ret, vin)
            T = fn(op[rng][case], pas, wires, cl, FREQ)
            out[loop][case] = em.loop_margins(FREQ, T)
    return out


def transistor_margins(header, netlist, work):
    """{loop: {case: margins}} from the transistor benches on this netlist."""
    out = {}
    for loop, (_, _, _, bench) in LOOPS.items():
        folder = os.path.join(work, "tr_" + bench)
        os.makedirs(folder, exist_ok=True)
        lines = [f"{bench} for the model", f".include {header}", f".include {netlist}"]
        with open(os.path.join(ROOT, "benches", bench + ".sp")) as f:
            body = f.read().splitlines()[1:]          # the title line is replaced
        for line in body:
            if LEAF_INCLUDES.match(line.strip()):
                continue
            m = re.match(r"^\.include\s+(\S+)\s*$", line.strip(), re.I)
            lines.append(f".include {os.path.join(ROOT, m.group(1))}" if m else line)
        oprun.ngspice("\n".join(lines) + "\n", folder, bench)
        out[loop] = {}
        for ret, vin in oprun.CASES:
            case = oprun.case_name(ret, vin)
            plot = em.read_raw(os.path.join(folder, case + ".raw"))
            out[loop][case] = em.loop_margins(plot["frequency"], plot["t"])
    return out


LOADS_PF = (2, 5, 8, 10, 12, 15, 20, 30, 40, 50, 60, 70, 100, 150)


def write_loads(op, pas, wires, work):
    """model_loads.csv: the outer loop's PM and UGF against CL (20 kOhm in
    parallel), each range, worst of the six cases: the least loads and the
    changeover load of the datasheet."""
    with open(os.path.join(work, "model_loads.csv"), "w") as f:
        f.write("range,cl_pf,pm_deg,ugf_mhz\n")
        for rng in ("light", "heavy"):
            for cl in LOADS_PF:
                ms = [em.loop_margins(FREQ, mdl.outer_loop(op[rng][c], pas, wires, cl * 1e-12, FREQ))
                      for c in op[rng]]
                f.write(f"{rng},{cl},{min(m['pm_deg'] for m in ms):.2f},"
                        f"{min(m['ugf_hz'] for m in ms) / 1e6:.3f}\n")


def write_poles(op, pas, wires, work):
    with open(os.path.join(work, "model_poles.txt"), "w") as f:
        f.write("model_poles: the heavy outer loop's poles and zeros (Hz), "
                "written by model/bench.py\n")
        for ret, vin in oprun.CASES:
            case = oprun.case_name(ret, vin)
            z, p, k = mdl.pole_zero(op["heavy"][case], pas, wires, 100e-12, FREQ)
            f.write(f"\n{case}: gain {abs(k):.4g}\n")
            for name, roots in (("pole", p), ("zero", z)):
                for r in roots:
                    if abs(r) < 1e9:
                        q = abs(r) / (-2 * r.real) if r.real else math.inf
                        f.write(f"  {name} {abs(r) / 1e6:10.4f} MHz  re {r.real / 1e6:10.4f}  Q {q:.3g}\n")


def main():
    header, netlist, work = oprun.signoff_env("model")
    try:
        op, pas, wires, _ = oprun.run(header, netlist, work)
        mod = model_margins(op, pas, wires)
        tr = transistor_margins(header, netlist, work)
        write_poles(op, pas, wires, work)
        write_loads(op, pas, wires, work)
        poles = [mdl.closed_loop_poles(op[r][c], pas, wires, cl)
                 for r, cl in (("heavy", 100e-12), ("light", 20e-12)) for c in op[r]]
    except (oprun.OpError, em.MeasError, em.RawError, ArithmeticError) as e:
        fail(str(e))

    figures = {}
    for loop in LOOPS:
        pm_m = min(m["pm_deg"] for m in mod[loop].values())
        pm_t = min(m["pm_deg"] for m in tr[loop].values())
        figures[f"model_{loop}_pm_deg"] = pm_m
        figures[f"tr_{loop}_pm_deg"] = pm_t
        figures[f"{loop}_pm_res_deg"] = pm_m - pm_t
        if loop.startswith("outer"):
            ugf_m = min(m["ugf_hz"] for m in mod[loop].values()) / 1e6
            ugf_t = min(m["ugf_hz"] for m in tr[loop].values()) / 1e6
            figures[f"model_{loop}_ugf_mhz"] = ugf_m
            figures[f"tr_{loop}_ugf_mhz"] = ugf_t
            figures[f"{loop}_ugf_res_pct"] = (ugf_m - ugf_t) / ugf_t * 100
    errs = [abs(mod["outer_heavy"][c]["ugf_hz"] - tr["outer_heavy"][c]["ugf_hz"])
            / tr["outer_heavy"][c]["ugf_hz"] * 100 for c in tr["outer_heavy"]]
    figures["ugf_err_pct"] = max(errs)
    figures["closed_loop_max_re_mhz"] = max(float(np.max(p.real)) for p in poles) / 1e6
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    for loop in LOOPS:
        for case in tr[loop]:
            print(f"case {loop} {case}: model {mod[loop][case]['pm_deg']:.2f} deg "
                  f"{mod[loop][case]['ugf_hz'] / 1e6:.3f} MHz, transistors "
                  f"{tr[loop][case]['pm_deg']:.2f} deg {tr[loop][case]['ugf_hz'] / 1e6:.3f} MHz")


if __name__ == "__main__":
    main()
