#!/usr/bin/env python3
"""model: the loop model against the transistors, at one corner (command bench).

signoff runs it once a corner with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
$SIGNOFF_DIR. It
1. solves the block runs (model/oprun.py) and builds both loops of the
   three ranges from them (model/ensmill_model.py), at inp = 0.8, 1.0,
   1.2 V and the load returned to 0.9 V and to ground, as the loop benches:
   heavy on 20 kOhm // 100 pF, light // 20 pF, bare // 5 pF;
2. runs the transistors' own loop benches on the same netlist and corner
   (benches/loop_heavy.sp, loop_light.sp, loop_bare.sp, inner_heavy.sp,
   inner_light.sp, inner_bare.sp, their leaf-cell includes replaced by the
   netlist), each in a folder of its own; a bench that is missing fails the
   run;
3. prints, as `name = number`: for each loop (outer_heavy, outer_light,
   outer_bare, inner_heavy, inner_light, inner_bare) the model's and the
   transistors' worst margin (model_*_pm_deg, tr_*_pm_deg) and their
   difference (*_pm_res_deg, model minus transistors), the outer loops'
   worst UGF and its error, and
   ugf_err_pct: the largest |model - transistors| / transistors of the heavy
   range's UGF over the six cases (the locked row model_ugf), and
   ugf_err_bare_pct, the same measure for the bare range;
   the bare range's least loads, the model alone, worst of the cases:
   2 pF with the 20 kOhm (six cases, model_{outer,inner}_bare_2p_*) and
   2 pF alone (inp 0.8, 1.0, 1.2 V, no resistor: model_*_bare_2p_open_*);
   the bare load's values (model_bare_rb_ohm, _ron_ohm, _cb_pf, _cnb_ff and
   _off_c_ff, the series C that out sees in the heavy and light ranges);
   closed_loop_max_re_mhz: the largest real part of the model's closed-loop
   poles over every case and range, the least loads too (positive:
   unstable).
4. prints the settling records of the three ranges (the 0.8 to 1.2 V step,
   small signal about the final operating point, both returns, the worse):
   model_{heavy,light,bare}_settle_2mv_us and _settle_01mv_us (to 2 mV and to
   0.1 mV of the final value), and the compensation's doublet, its zero
   against RL' CL: model_*_doublet_khz (the closed-loop pole),
   _doublet_zero_khz and _doublet_mv (its tail in out - final at t = 0:
   negative, the output creeps up; positive, it comes down).
5. prints the offset and noise of model/errors.py: the model's offset
   spread from the block mismatch runs (input stage, current buffer,
   stage 2) beside the whole circuit's 40 samples (model_offset_*,
   whole_offset_*, offset_sigma_res_pct), and the noise at 100 kHz from
   the blocks' .noise, the bias's share through nbias and pbias named,
   beside the whole circuit's .noise (model_noise_nv, noise_*_nv,
   whole_noise_*, noise_res_pct); the gain from each bias line's gate to
   the input at 100 kHz, the model's path beside the transistors' .ac with
   that gate alone driven (model_gain_{tail,n2l,p3}_vv, tr_gain_*_vv); and
   the output noise, rms over 1 kHz to 10 MHz, of both ranges (heavy
   20 kOhm // 100 pF, light // 20 pF): the transistors' .noise
   (noise_out_rms_{heavy,light}_uv) beside the model's closed loop with the
   blocks' swept noises (model_noise_out_rms_*_uv, noise_out_res_*_pct).
It writes in $SIGNOFF_DIR: model_poles.txt (the heavy outer loop's poles and
zeros at each case), model_loads.csv (the outer loop's PM and UGF against
CL from 2 to 150 pF, 20 kOhm in parallel, each of the three ranges, worst
of the six cases), model_step.csv (each range's
worst step record) and model_loop.csv (the three ranges' outer loop gain,
model and transistors, inp = 1.0 V, 0.9 V return), model_offset.csv and
model_offset_hist.csv (the offset of each sample, model and whole
circuit), model_noise.csv (each block's noise share), model_bias_gains.csv
(each bias line's gain, model and transistors) and model_noise_out.csv (the
output noise spectra of both ranges, model and transistors). It exits non-zero when a run
fails or a figure cannot be made.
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
import errors                    # noqa: E402
import oprun                     # noqa: E402

FREQ = np.logspace(0, 9, 9 * 40 + 1)          # as the benches: 40 a decade, 1 Hz to 1 GHz
LOOPS = {  # name: (range, load, model function, transistor bench)
    "outer_heavy": ("heavy", 100e-12, mdl.outer_loop, "loop_heavy"),
    "outer_light": ("light", 20e-12, mdl.outer_loop, "loop_light"),
    "outer_bare": ("bare", 5e-12, mdl.outer_loop, "loop_bare"),
    "inner_heavy": ("heavy", 100e-12, mdl.inner_loop, "inner_heavy"),
    "inner_light": ("light", 20e-12, mdl.inner_loop, "inner_light"),
    "inner_bare": ("bare", 5e-12, mdl.inner_loop, "inner_bare"),
}
# The bare range's least loads (the model alone): name: (CL, RL, cases);
# with no resistor the cases are the op run's open_* (no load current).
LEAST = {"2p": (2e-12, mdl.RL, oprun.CASES), "2p_open": (2e-12, None, oprun.OPEN_CASES)}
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


def least_margins(op, pas, wires):
    """{loop: {least: {case: margins}}} of the bare range's least loads."""
    out = {}
    for loop in ("outer_bare", "inner_bare"):
        fn = LOOPS[loop][2]
        out[loop] = {}
        for least, (cl, rl, cases) in LEAST.items():
            out[loop][least] = {}
            for ret, vin in cases:
                case = oprun.case_name(ret, vin)
                T = fn(op["bare"][case], pas, wires, cl, FREQ, rl=rl)
                out[loop][least][case] = em.loop_margins(FREQ, T)
    return out


def check_decks():
    """Every transistor loop bench is there, before anything runs."""
    missing = [f"benches/{b}.sp" for _, _, _, b in LOOPS.values()
               if not os.path.isfile(os.path.join(ROOT, "benches", b + ".sp"))]
    if missing:
        raise oprun.OpError(f"{', '.join(missing)} missing: the transistors' loops cannot run")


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
RANGES = {"heavy": 100e-12, "light": 20e-12, "bare": 5e-12}
# The settling record: 0.8 to 1.2 V (the settle bench's step and edge),
# about the final operating point (inp = 1.2 V), both returns; fine over the
# loop's own time constants, then long enough for the doublets' tails.
STEP_T = np.concatenate([np.linspace(0, 5e-6, 5001)[:-1], np.linspace(5e-6, 60e-6, 5501)])
STEP_CASES = [oprun.case_name(r, 1.2) for r in oprun.RETURNS]


def settling(op, pas, wires, work):
    """Each range's step record to 2 mV and 0.1 mV, worst of both returns,
    with the compensation's doublet (its zero against RL' CL: of the slow
    pole-zero pairs, the one whose zero sits nearest the ledger's
    1/(2 pi Rc CSMC)) and the stage-2 shunt's. Writes model_step.csv (the
    worst case of each range) and returns the figures."""
    figures, records = {}, {}
    for rng, cl in RANGES.items():
        worst, t2_max = None, 0.0
        for case in STEP_CASES:
            o = op[rng][case]
            modes = mdl.closed_loop_modes(o, pas, wires, cl)
            err = mdl.step_error(modes, STEP_T)
            t2 = mdl.settle_time(STEP_T, err, 2e-3)
            t01 = mdl.settle_time(STEP_T, err, 1e-4)
            f_comp = 1 / (2 * math.pi * mdl.ledger_forms(o, pas, wires, cl, rng == "heavy")["tau_us"] * 1e-6)
            pairs = mdl.doublets(modes)
            comp = min(pairs, key=lambda d: abs(math.log(d["f_zero_hz"] / f_comp)))
            t2_max = max(t2_max, t2)
            if worst is None or t01 > worst[0]:
                worst = (t01, comp, case, err)
        t01, comp, case, err = worst
        figures[f"model_{rng}_settle_2mv_us"] = t2_max * 1e6
        figures[f"model_{rng}_settle_01mv_us"] = t01 * 1e6
        figures[f"model_{rng}_doublet_khz"] = comp["f_pole_hz"] / 1e3
        figures[f"model_{rng}_doublet_zero_khz"] = comp["f_zero_hz"] / 1e3
        figures[f"model_{rng}_doublet_mv"] = comp["amp"] * 0.4 * 1e3
        records[rng] = (case, err)
    with open(os.path.join(work, "model_step.csv"), "w") as f:
        f.write("# model_step: written by model/bench.py; out - final (mV) after the 0.8 to "
                "1.2 V step (20 ns edge), small signal about inp = 1.2 V; "
                + ", ".join(f"{r}: {records[r][0]}" for r in RANGES) + "\n")
        f.write("t_us," + ",".join(f"{r}_mv" for r in RANGES) + "\n")
        for k, t in enumerate(STEP_T):
            f.write(f"{t * 1e6:.4f}," + ",".join(f"{records[r][1][k] * 1e3:.5g}" for r in RANGES) + "\n")
    return figures


def write_loop(op, pas, wires, tr_raw, work):
    """model_loop.csv: the outer loop gain of each range at inp = 1.0 V,
    0.9 V return, model and transistors (the loop benches' raw files run
    here), for the datasheet's plot."""
    case = oprun.case_name("v09", 1.0)
    cols = {}
    for rng, cl in RANGES.items():
        cols[f"model_{rng}"] = mdl.outer_loop(op[rng][case], pas, wires, cl, FREQ)
        plot = em.read_raw(tr_raw[rng])
        if len(plot["frequency"]) != len(FREQ) or not np.allclose(plot["frequency"].real, FREQ, rtol=1e-6):
            raise em.MeasError(f"{tr_raw[rng]}: its frequencies are not the model's")
        cols[f"tr_{rng}"] = plot["t"]
    with open(os.path.join(work, "model_loop.csv"), "w") as f:
        f.write(f"# model_loop: written by model/bench.py; outer loop gain T, {case}\n")
        f.write("freq_hz," + ",".join(f"{k}_db,{k}_deg" for k in cols) + "\n")
        for i, fr in enumerate(FREQ):
            vals = []
            for v in cols.values():
                vals += [f"{20 * math.log10(abs(v[i])):.4f}", f"{math.degrees(np.angle(v[i])):.3f}"]
            f.write(f"{fr:.6g}," + ",".join(vals) + "\n")


def core_kind(netlist):
    """'schematic core' where the netlist's ensmill_core places the blocks
    by name, else 'extracted core' (flat)."""
    with open(netlist) as f:
        subs = oprun._subckts(f.read())
    insts = subs.get("ensmill_core", ([], []))[1]
    return "schematic core" if any(i[-1].lower() == "ensmill_input" for i in insts) else "extracted core"


def write_loads(op, pas, wires, work, netlist):
    """model_loads.csv: the outer loop's PM and UGF against CL (20 kOhm in
    parallel), each range, worst of the six cases: the least loads and the
    changeover load of the datasheet."""
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    with open(os.path.join(work, "model_loads.csv"), "w") as f:
        f.write(f"# model_loads: written by model/bench.py (signoff sim ... model) at {corner}, "
                f"{core_kind(netlist)}; 20 kOhm // CL, worst of inp 0.8, 1.0, 1.2 V and both "
                "returns\n")
        f.write("range,cl_pf,pm_deg,ugf_mhz\n")
        for rng in ("light", "heavy", "bare"):
            for cl in LOADS_PF:
                ms = [em.loop_margins(FREQ, mdl.outer_loop(op[rng][oprun.case_name(ret, vin)], pas,
                                                           wires, cl * 1e-12, FREQ))
                      for ret, vin in oprun.CASES]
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
        check_decks()
        op, pas, wires, nodes = oprun.run(header, netlist, work)
        mod = model_margins(op, pas, wires)
        least = least_margins(op, pas, wires)
        tr = transistor_margins(header, netlist, work)
        write_poles(op, pas, wires, work)
        write_loads(op, pas, wires, work, netlist)
        write_loop(op, pas, wires, {r: os.path.join(work, f"tr_loop_{r}", "v09_1v0.raw")
                                    for r in RANGES}, work)
        poles = [mdl.closed_loop_poles(op[r][oprun.case_name(*c)], pas, wires, cl)
                 for r, cl in RANGES.items() for c in oprun.CASES]
        poles += [mdl.closed_loop_poles(op["bare"][oprun.case_name(*c)], pas, wires, cl, rl=rl)
                  for cl, rl, cases in LEAST.values() for c in cases]
        bare_on = mdl.bare_forms(op["bare"]["v09_1v0"], pas, wires)
        bare_off = mdl.bare_forms(op["light"]["v09_1v0"], pas, wires)
        if not bare_on["on"] or bare_off["on"]:
            raise ArithmeticError("the bare load's switch is not on in the bare range and off "
                                  f"in the light range (g_sw {bare_on['g_sw']:.3g} S and "
                                  f"{bare_off['g_sw']:.3g} S)")
        settle = settling(op, pas, wires, work)
        err = errors.offset(header, netlist, work, op, nodes)
        err.update(errors.noise(header, netlist, work, op, nodes, pas, wires))
        err.update(errors.output_noise(header, netlist, work, op, nodes, pas, wires))
    except (oprun.OpError, em.MeasError, em.RawError, ArithmeticError,
            np.linalg.LinAlgError) as e:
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
    for name, loop in (("ugf_err_pct", "outer_heavy"), ("ugf_err_bare_pct", "outer_bare")):
        errs = [abs(mod[loop][c]["ugf_hz"] - tr[loop][c]["ugf_hz"]) / tr[loop][c]["ugf_hz"] * 100
                for c in tr[loop]]
        figures[name] = max(errs)
    for loop, by_load in least.items():
        for name, ms in by_load.items():
            figures[f"model_{loop}_{name}_pm_deg"] = min(m["pm_deg"] for m in ms.values())
            if loop.startswith("outer"):
                figures[f"model_{loop}_{name}_ugf_mhz"] = min(m["ugf_hz"] for m in ms.values()) / 1e6
    figures["model_bare_rb_ohm"] = bare_on["rb"]
    figures["model_bare_ron_ohm"] = 1 / bare_on["g_sw"]
    figures["model_bare_cb_pf"] = bare_on["cb"] * 1e12
    figures["model_bare_cnb_ff"] = bare_on["cnb"] * 1e15
    figures["model_bare_off_c_ff"] = bare_off["c_series"] * 1e15
    figures["closed_loop_max_re_mhz"] = max(float(np.max(p.real)) for p in poles) / 1e6
    figures.update(settle)
    figures.update(err)
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    for loop in LOOPS:
        for case in tr[loop]:
            print(f"case {loop} {case}: model {mod[loop][case]['pm_deg']:.2f} deg "
                  f"{mod[loop][case]['ugf_hz'] / 1e6:.3f} MHz, transistors "
                  f"{tr[loop][case]['pm_deg']:.2f} deg {tr[loop][case]['ugf_hz'] / 1e6:.3f} MHz")
    for loop, by_load in least.items():
        for name, ms in by_load.items():
            for case, m in ms.items():
                print(f"case {loop} {name} {case}: model {m['pm_deg']:.2f} deg "
                      f"{m['ugf_hz'] / 1e6:.3f} MHz")


if __name__ == "__main__":
    main()
