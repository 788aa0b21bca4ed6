#!/usr/bin/env python3
"""ledger: the core's operating point and the ledger's gm, R, C and poles.

A command bench (signoff runs it once a corner; it includes $SIGNOFF_HEADER
and $SIGNOFF_NETLIST). The whole circuit, ensmill, heavy range on
20 kOhm // 100 pF returned to 0.9 V, is solved at inp = 0.8, 1.0 and 1.2 V.
It prints, as `name = number`:
  at 1.0 V, for each core device D: D_id_ua, D_gm_us, D_gds_us and
  D_margin_v = |Vds| - Vdsat (saturation margin);
  the ledger's node quantities at 1.0 V: C1 (gates and drains on v1, the
  trim MIM and the wire estimate), C_vx, C2, C3 in fF; the poles
  1/(2 pi R C) with each node's own R, in MHz; Rc in both ranges, tau_h,
  tau_l and the load's RL' CL;
  at 0.8, 1.0 and 1.2 V: iq_*_ua (output PMOS), ino_*_ua and gm4_*_us (output
  NMOS), and the pair's Vds at 1.2 V in (F3); iq_12_gnd_ua, ino_12_gnd_ua
  and gm4_12_gnd_us at 1.2 V with the load returned to ground instead.
Node capacitances are the devices' own op capacitances (BSIM4 cgg, cdd) plus
the schematic's capacitors; they leave out wiring not in the schematic.
Rc, Rz and the MIM capacitances are computed from the drawn sizes with the
tt sheet figures (1070 Ohm/um at w = 0.35, 2 fF/um2) at every corner, so
at the other corners tau_h, tau_l, Rc and w_c carry only the devices' spread.
"""
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
CORE = "m.xdut.xamp.xcore"
DEVICES = {            # ledger name: (instance path in the core, model)
    "mt": ("xin.xmt", N), "m1": ("xin.xm1", N + "_lvt"),
    "m2": ("xin.xm2", N + "_lvt"), "m3": ("xin.xm3", P + "_lvt"),
    "m4": ("xin.xm4", P + "_lvt"), "p2": ("xg.xp2", P + "_lvt"),
    "n2l": ("xg.xn2l", N), "p3": ("xg.xp3", P), "n3": ("xg.xn3", N),
    "nd": ("xg.xnd", N), "po": ("xout.xpo", P + "_lvt"),
    "no": ("xout.xno", N),
}
PARAMS = ("id", "gm", "gds", "vds", "vdsat", "cgg", "cdd")
VIN = (0.8, 1.0, 1.2)
# Operating points solved: (inp, load return); the last is the user's
# 20 kOhm to ground at 1.2 V out (second review, case 1).
POINTS = [(v, 0.9) for v in VIN] + [(1.2, 0.0)]


def fail(msg):
    sys.exit("ledger: " + msg)


def deck(header, netlist):
    lines = ["ledger operating points",
             f".include {header}", f".include {netlist}",
             f".include {ROOT}/cells/ensmill_amp.spice",
             f".include {ROOT}/cells/ensmill.spice",
             "vdd vdd 0 {vdd}", "vin inp 0 1.0",
             "xdut vdd 0 inp out vdd ensmill",
             "rl out ret 20k", "cl out 0 100p", "vret ret 0 0.9",
             ".control", "set num_threads=1"]
    for k, (vin, ret) in enumerate(POINTS):
        lines += [f"alter vin dc = {vin}", f"alter vret dc = {ret}", "op"]
        for name, (path, model) in DEVICES.items():
            for par in PARAMS:
                lines.append(f"let q = @{CORE}.{path}.m{model}[{par}]")
                lines.append(f'echo "L {k} {name} {par} $&q"')
        for node in ("v1", "v2", "v3", "vx", "tail"):
            net = {"vx": "xdut.xamp.vx", "tail": "xdut.xamp.xcore.xin.tail"}.get(
                node, f"xdut.xamp.xcore.{node}")
            lines.append(f"let q = v({net})")
            lines.append(f'echo "L {k} node {node} $&q"')
        lines += ["let q = v(out)", f'echo "L {k} node out $&q"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(header, netlist, work):
    path = os.path.join(work, "ledger.sp")
    with open(path, "w") as f:
        f.write(deck(header, netlist))
    res = subprocess.run(["ngspice", "-b", path], capture_output=True,
                         text=True, cwd=work)
    with open(os.path.join(work, "ledger.log"), "w") as f:
        f.write(res.stdout + res.stderr)
    if res.returncode != 0:
        fail(f"ngspice exited with {res.returncode}; see ledger.log")
    op = {}
    for line in res.stdout.splitlines():
        if line.startswith("L "):
            parts = line.split()
            if len(parts) != 5:
                fail(f"unparsed line: {line!r}")
            op[(int(parts[1]), parts[2], parts[3])] = float(parts[4])
    want = len(POINTS) * (len(DEVICES) * len(PARAMS) + 6)
    if len(op) != want:
        fail(f"{len(op)} of {want} values read; see ledger.log")
    return op


OHM_PER_UM = 1070.0      # res_high_po w = 0.35 at tt (measured on the kit)
MIM_F_PER_UM2 = 2e-15    # cap_mim_m3_1


def sizes(netlist):
    """{instance: (w, l, m)} of the resistors and MIMs in the netlist."""
    out = {}
    with open(netlist) as f:
        for line in f:
            m = re.match(r"\s*(X(?:R[1-5Z]|C1?))\s.*(res_high_po|cap_mim_m3_1)\s+(.*)", line)
            if m:
                kv = dict(re.findall(r"(\w+)=([\d.eE+-]+)", m.group(3)))
                out[m.group(1)] = (float(kv["w"]), float(kv["l"]), float(kv.get("m", 1)))
    need = ["XR1", "XR2", "XR3", "XR4", "XR5", "XRZ", "XC", "XC1"]
    missing = [k for k in need if k not in out]
    if missing:
        fail("not in the netlist: " + ", ".join(missing))
    return out


def wire(netlist, name):
    """Value in farads of an estimated wire load Cw_* of the core."""
    with open(netlist) as f:
        for line in f:
            m = re.match(r"\s*%s\s+\S+\s+\S+\s+([\d.]+)([fp])\s*$" % name, line)
            if m:
                return float(m.group(1)) * {"f": 1e-15, "p": 1e-12}[m.group(2)]
    fail(f"no wire load {name} in the netlist")


def pole_mhz(g, c):
    return g / (2 * math.pi * c) / 1e6


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    work = os.environ.get("SIGNOFF_DIR", ".")
    if not header or not netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it through signoff)")
    op = run(header, netlist, work)
    g = lambda d, p, k=1: abs(op[(k, d, p)])     # 1.0 V point unless told

    out = {}
    for d in DEVICES:
        out[f"{d}_id_ua"] = g(d, "id") * 1e6
        out[f"{d}_gm_us"] = g(d, "gm") * 1e6
        out[f"{d}_gds_us"] = g(d, "gds") * 1e6
        out[f"{d}_margin_v"] = g(d, "vds") - g(d, "vdsat")
    # Sizes read from the netlist simulated: segments, Rz, the MIMs.
    size = sizes(netlist)
    rseg = size["XR5"][1] * OHM_PER_UM            # the segment left in light
    rstring = sum(size[f"XR{i}"][1] for i in range(1, 6)) * OHM_PER_UM
    rz = size["XRZ"][1] * OHM_PER_UM
    csmc = MIM_F_PER_UM2 * size["XC"][0] * size["XC"][1] * size["XC"][2]
    c1_trim = MIM_F_PER_UM2 * size["XC1"][0] * size["XC1"][1] * size["XC1"][2]
    cw_v1, cw_v2, cw_v3, cw_vx = (wire(netlist, n) for n in ("Cw_v1", "Cw_v2", "Cw_v3", "Cw_vx"))
    c1 = g("p2", "cgg") + g("po", "cgg") + g("m1", "cdd") + g("m3", "cdd") \
        + c1_trim + cw_v1
    cvx = g("m3", "cgg") + g("m4", "cgg") + g("m4", "cdd") + g("m2", "cdd") + cw_vx
    c2 = g("n3", "cgg") + g("p2", "cdd") + g("n2l", "cdd") + cw_v2
    c3 = g("no", "cgg") + g("nd", "cgg") + g("nd", "cdd") + g("n3", "cdd") \
        + g("p3", "cdd") + cw_v3
    gm1, gmm = g("m1", "gm"), g("m4", "gm")
    r1 = 1 / (g("m1", "gds") + g("m3", "gds"))
    rc_h = rstring + 1 / gmm
    rc_l = rseg + 1 / gmm                  # the TG's own resistance left out
    a2 = g("p2", "gm") * (1 / (1 / rz + g("p2", "gds") + g("n2l", "gds")))
    a3 = g("n3", "gm") / (g("nd", "gm") + g("nd", "gds") + g("n3", "gds") + g("p3", "gds"))
    rout = 1 / (g("po", "gds") + g("no", "gds"))
    rl = 1 / (1 / 20e3 + 1 / rout)
    out.update({
        "gm1_us": gm1 * 1e6, "gm_m_us": gmm * 1e6, "r1_mohm": r1 / 1e6,
        "a1": gm1 * r1, "a2_hf": a2, "a3": a3,
        "c1_ff": c1 * 1e15, "cvx_ff": cvx * 1e15, "c2_ff": c2 * 1e15,
        "c3_ff": c3 * 1e15,
        "rc_heavy_kohm": rc_h / 1e3, "rc_light_kohm": rc_l / 1e3,
        "tau_h_us": csmc * rc_h * 1e6, "tau_l_us": csmc * rc_l * 1e6,
        "tau_load_us": rl * 100e-12 * 1e6, "rout_kohm": rout / 1e3,
        "p_vx_heavy_mhz": pole_mhz(gmm + 1 / rstring, cvx),
        "p_vx_light_mhz": pole_mhz(gmm + 1 / rseg, cvx),
        "p_v2_mhz": pole_mhz(1 / rz + g("p2", "gds") + g("n2l", "gds"), c2),
        "p_v3_mhz": pole_mhz(g("nd", "gm"), c3),
        "wc_heavy_mhz": pole_mhz(a2 * a3 / rc_h, c1),
        "wc_light_mhz": pole_mhz(a2 * a3 / rc_l, c1),
        "ugf_est_mhz": pole_mhz(gm1 * (g("no", "gm") + g("po", "gm") / (a2 * a3)) * rc_h, 100e-12),
        "gm_m_over_gm1": gmm / gm1,
        "vsg_m_v": g("m4", "vds"),
        "v1_minus_vx_mv": (op[(1, "node", "v1")] - op[(1, "node", "vx")]) * 1e3,
    })
    for k, vin in enumerate(VIN):
        tag = f"{int(round(vin * 10)):02d}"
        out[f"iq_{tag}_ua"] = g("po", "id", k) * 1e6
        out[f"ino_{tag}_ua"] = g("no", "id", k) * 1e6
        out[f"gm4_{tag}_us"] = g("no", "gm", k) * 1e6
    gnd = len(VIN)                          # 1.2 V out, load to ground
    out["iq_12_gnd_ua"] = g("po", "id", gnd) * 1e6
    out["ino_12_gnd_ua"] = g("no", "id", gnd) * 1e6
    out["gm4_12_gnd_us"] = g("no", "gm", gnd) * 1e6
    out["pair_vds_12_v"] = g("m1", "vds", 2)
    out["tail_vds_08_v"] = op[(0, "node", "tail")]
    for name, value in out.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
