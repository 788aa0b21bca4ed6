#!/usr/bin/env python3
"""ledger: the core's operating point and the ledger's gm, R, C and poles.

A command bench (signoff runs it once a corner with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST). Two parts:
- the block runs of the loop model (model/oprun.py): the core's blocks from
  their schematics, wired as the core, with the bias and range logic of the
  netlist, heavy range, the load 20 kOhm returned to 0.9 V or to ground;
  every passive at the corner and the netlist's wiring on the core's nets.
  From them, at inp = 1.0 V (0.9 V return): for each core device D,
  D_id_ua, D_gm_us, D_gds_us and D_margin_v = |Vds| - Vdsat; the node
  capacitances C1, C_vx, C2, C3 (fF); the poles 1/(2 pi R C), each with its
  node's own R (MHz); Rc of both ranges (the TG's conductance at its
  operating point), tau_h, tau_l and the load's RL' CL; at 0.8, 1.0, 1.2 V
  iq_*, ino_*, gm4_*, n3_*; at every input and return the least
  saturation margin over the devices that conduct (margin_min_*_v); the
  pair's Vds at 1.2 V in and the tail's at 0.8 V;
- the simulated core itself (schematic or extracted, as the netlist holds
  it): the whole circuit ensmill at inp = 1.2 V into 20 kOhm to ground,
  and the current of its output NMOS (every device with drain out and gate
  v3), core_ino_12_gnd_ua: the project's row gnd_nmos (second review, case 1);
- the range switches alone at the corner, each from its schematic line
  (cells/ensmill_comp.spice XTN, XTP; cells/ensmill_bare.spice XSW): the
  TG on (sel_light at vdd) and off, both ends at 1.0 V (vx's level) with
  10 mV across: tg_on_kohm, tg_off_gohm, and its off-state leakage with
  100 mV across, tg_leak_pa; the bare load's switch off with 1.2 V across
  (nb pushed to the top of the signal range by a step on out):
  sw_leak_pa. The switch on (gate at vdd, 1 mV across) and the series
  resistor XRB come from the block runs (oprun's ron and rb): sw_on_ohm,
  rb_ohm, and the load's whole series resistance bare_rs_ohm.
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import oprun  # noqa: E402


def fail(msg):
    sys.exit("ledger: " + msg)


def pole_mhz(g, c):
    return g / (2 * math.pi * c) / 1e6


def core_gnd_nmos(header, netlist, work):
    """Output NMOS current (A) of the simulated core at 1.2 V into ground."""
    devices = oprun.core_devices(netlist, "out", "v3")
    lines = ["ledger: output NMOS of the simulated core", f".include {header}",
             f".include {netlist}", f".include {ROOT}/cells/ensmill_amp.spice",
             f".include {ROOT}/cells/ensmill.spice",
             "vdd vdd 0 {vdd}", "vin inp 0 1.2", "xdut vdd 0 inp out vdd 0 ensmill",
             "rl out 0 20k", ".control", "set num_threads=1", "op"]
    for k, (path, model) in enumerate(devices):
        lines += [f"let q = @m.xdut.xamp.xcore.{path}.m{model}[id]", f'echo "N {k} $&q"']
    lines += ["let q = v(out)", 'echo "V $&q"', ".endc", ".end"]
    stdout = oprun.ngspice("\n".join(lines) + "\n", work, "ledger_core")
    ids = [float(l.split()[2]) for l in stdout.splitlines() if l.startswith("N ")]
    vout = [float(l.split()[1]) for l in stdout.splitlines() if l.startswith("V ")]
    if len(ids) != len(devices) or len(vout) != 1 or abs(vout[0] - 1.2) > 0.05:
        fail(f"output NMOS currents {ids}, out {vout}: see ledger_core.log")
    return sum(abs(i) for i in ids)


def device_line(block, name):
    """The schematic's line of device NAME in cells/BLOCK.spice."""
    path = os.path.join(ROOT, "cells", block + ".spice")
    with open(path) as f:
        for line in f:
            if line.split()[:1] == [name]:
                return line.split()
    fail(f"no device {name} in {path}")


def switches(header, work):
    """The range switches alone: the TG on and off, the load switch off."""
    tn, tp = device_line("ensmill_comp", "XTN"), device_line("ensmill_comp", "XTP")
    # nets: TG on (a: 1.0 V, b: 1.01 V), TG off (c, d at 1.0 / 1.01 V and
    # e, f at 1.0 / 1.1 V), the load switch off (h at 1.2 V)
    def mos(inst, d, g, s, b, line):
        return " ".join([inst, d, g, s, b] + line[5:])
    lines = ["ledger: range switches", f".include {header}", "vdd vdd 0 {vdd}",
             "va a 0 1.0", "vb b 0 1.01", "vc c 0 1.0", "vd d 0 1.01", "ve e 0 1.0", "vf f 0 1.1",
             "vh h 0 1.2",
             mos("xtn1", "a", "vdd", "b", "0", tn), mos("xtp1", "a", "0", "b", "vdd", tp),
             mos("xtn2", "c", "0", "d", "0", tn), mos("xtp2", "c", "vdd", "d", "vdd", tp),
             mos("xtn3", "e", "0", "f", "0", tn), mos("xtp3", "e", "vdd", "f", "vdd", tp),
             oprun.switch_line("h", "0"),
             ".control", "set num_threads=1", "op",
             "let q = 0.01 / abs(i(vb))", 'echo "S tg_on_kohm $&q"',
             "let q = 0.01 / abs(i(vd))", 'echo "S tg_off_gohm $&q"',
             "let q = abs(i(vf))", 'echo "S tg_leak_pa $&q"',
             "let q = abs(i(vh))", 'echo "S sw_leak_pa $&q"',
             ".endc", ".end"]
    stdout = oprun.ngspice("\n".join(lines) + "\n", work, "ledger_switches")
    got = {l.split()[1]: float(l.split()[2]) for l in stdout.splitlines() if l.startswith("S ")}
    scale = {"tg_on_kohm": 1e-3, "tg_off_gohm": 1e-9, "tg_leak_pa": 1e12, "sw_leak_pa": 1e12}
    if set(got) != set(scale):
        fail(f"switch figures {sorted(got)}: see ledger_switches.log")
    return {k: got[k] * scale[k] for k in scale}


def main():
    header, netlist, work = oprun.signoff_env("ledger")
    try:
        ops, pas, wires, nodes = oprun.run(header, netlist, work)
        ino_core = core_gnd_nmos(header, netlist, work)
        sw = switches(header, work)
    except oprun.OpError as e:
        fail(str(e))
    heavy, light = ops["heavy"], ops["light"]
    op, v = heavy["v09_1v0"], nodes["heavy"]["v09_1v0"]

    def wire(node):
        """The netlist's capacitance from node to AC ground: capacitors to a
        rail, a bias line or an unlabelled piece; those between two signal
        nets (a MIM's own fringe in parallel with it, a coupling) are not a
        load to ground and are left out."""
        total = 0.0
        for a, b, c in wires:
            if node in (a, b):
                other = b if a == node else a
                if oprun.model_node(other, "vxc", "inn") == "vss":
                    total += c
        return total

    def gate(d):
        return op[d]["cgs"] + op[d]["cgd"] + op[d]["cgb"]

    def drain(d):
        return op[d]["cgd"] + op[d]["cdb"]

    out = {}
    for d, p in op.items():
        out[f"{d}_id_ua"] = p["id"] * 1e6
        out[f"{d}_gm_us"] = p["gm"] * 1e6
        out[f"{d}_gds_us"] = p["gds"] * 1e6
        out[f"{d}_margin_v"] = p["vds"] - p["vdsat"]
    c1 = pas["c1"] + wire("v1") + gate("p2") + gate("po") + drain("m1") + drain("m3")
    cvx = wire("vx") + gate("m3") + gate("m4") + drain("m4") + drain("m2")
    c2 = wire("v2") + gate("n3") + drain("p2") + drain("n2l")
    c3 = wire("v3") + gate("no") + gate("nd") + drain("nd") + drain("n3") + drain("p3")
    gm1, gmm = op["m1"]["gm"], op["m4"]["gm"]
    z_m = 1 / gmm + pas["rs4"]                 # the mirror's face at vx
    r1 = 1 / (op["m1"]["gds"] + op["m3"]["gds"])
    short = 4 * pas["rseg"]
    rstring = short + pas["rkept"]
    r_tg = 1 / (light["v09_1v0"]["tn"]["gds"] + light["v09_1v0"]["tp"]["gds"])
    rlight = 1 / (1 / short + 1 / r_tg) + pas["rkept"]
    rc_h, rc_l = rstring + z_m, rlight + z_m
    gd = op["nd"]["gm"] + op["nd"]["gds"] + op["n3"]["gds"] + op["p3"]["gds"]
    a3 = op["n3"]["gm"] / gd
    g2 = (1 + a3) / pas["rz"] + op["p2"]["gds"] + op["n2l"]["gds"]   # the shunt to v3
    a2 = op["p2"]["gm"] / g2
    csmc = pas["csmc1"] + pas["csmc2"]
    rout = 1 / (op["po"]["gds"] + op["no"]["gds"])
    rl = 1 / (1 / 20e3 + 1 / rout)
    out.update({
        "gm1_us": gm1 * 1e6, "gm_m_us": gmm * 1e6, "r1_mohm": r1 / 1e6,
        "a1": gm1 * r1, "a2_hf": a2, "a3": a3,
        "c1_ff": c1 * 1e15, "cvx_ff": cvx * 1e15, "c2_ff": c2 * 1e15, "c3_ff": c3 * 1e15,
        "rseg_kohm": pas["rseg"] / 1e3, "rkept_kohm": pas["rkept"] / 1e3,
        "r_tg_kohm": r_tg / 1e3, "rz_kohm": pas["rz"] / 1e3, "rs_mirror_kohm": pas["rs4"] / 1e3,
        "z_mirror_kohm": z_m / 1e3, "csmc_pf": csmc * 1e12, "cz_pf": pas["cz"] * 1e12,
        "rc_heavy_kohm": rc_h / 1e3, "rc_light_kohm": rc_l / 1e3,
        "tau_h_us": csmc * rc_h * 1e6, "tau_l_us": csmc * rc_l * 1e6,
        "tau_load_us": rl * 100e-12 * 1e6, "rout_kohm": rout / 1e3,
        "p_vx_heavy_mhz": pole_mhz(1 / z_m + 1 / rstring, cvx),
        "p_vx_light_mhz": pole_mhz(1 / z_m + 1 / rlight, cvx),
        "p_v2_mhz": pole_mhz(g2, c2),
        "p_v3_mhz": pole_mhz(gd, c3),
        "wc_heavy_mhz": pole_mhz(a2 * a3 / rc_h, c1),
        "wc_light_mhz": pole_mhz(a2 * a3 / rc_l, c1),
        "ugf_est_mhz": pole_mhz(gm1 * (op["no"]["gm"] + op["po"]["gm"] / (a2 * a3)) * rc_h, 100e-12),
        "rho": 1 / (z_m * gm1),
        "vsg_m_v": op["m4"]["vds"] + op["m4"]["id"] * pas["rs4"],
        "v1_minus_vx_mv": (v["v1"] - v["vx"]) * 1e3,
    })
    for ret, vin in oprun.CASES:
        case = oprun.case_name(ret, vin)
        tag = f"{int(round(vin * 10)):02d}" + ("" if ret == "v09" else "_gnd")
        p = heavy[case]
        out[f"iq_{tag}_ua"] = p["po"]["id"] * 1e6
        out[f"ino_{tag}_ua"] = p["no"]["id"] * 1e6
        out[f"gm4_{tag}_us"] = p["no"]["gm"] * 1e6
        out[f"n3_{tag}_ua"] = p["n3"]["id"] * 1e6
        # headroom: the least saturation margin of the devices that carry
        # current (the TG and the bare load's switch are off in the heavy
        # range, and switches work in triode; the clamp's follower is off
        # by design), and which device it is
        margins = {d: q["vds"] - q["vdsat"] for d, q in p.items() if d not in ("tn", "tp", "sw", "mcl")}
        least = min(margins, key=margins.get)
        out[f"margin_min_{tag}_v"] = margins[least]
        print(f"least margin at {case}: {least}")
    out["pair_vds_12_v"] = min(heavy["v09_1v2"]["m1"]["vds"], heavy["v09_1v2"]["m2"]["vds"])
    out["tail_vds_08_v"] = nodes["heavy"]["v09_0v8"]["tail"]
    out["core_ino_12_gnd_ua"] = ino_core * 1e6
    out.update(sw)
    out["sw_on_ohm"], out["rb_ohm"] = pas["ron"], pas["rb"]
    out["bare_rs_ohm"] = pas["rb"] + pas["ron"]
    for name, value in out.items():
        if not math.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
