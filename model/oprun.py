"""oprun: the block runs that give the loop model its values, at one corner.

One ngspice deck through $SIGNOFF_HEADER (models, corner, temperature) and
$SIGNOFF_NETLIST (the bias and range logic, and the core as simulated:
schematic or extracted):
- the blocks of the core from their schematics (cells/ensmill_input,
  ensmill_gain, ensmill_output, ensmill_comp, ensmill_bare), wired as
  ensmill_core with the outer loop closed, the bias and range logic from
  the netlist, the load 20 kOhm to the return; solved at inp = 0.8, 1.0,
  1.2 V, returns 0.9 V and ground, in the three ranges (pins heavy bare:
  10 heavy, 00 light, 01 bare), and in the bare range at the same inputs
  with no load resistor (cases open_*, for 2 pF alone); every device's gm,
  gds, gmbs and capacitances, the bare load's switch among them (on, its
  gate at vdd, in the bare range; off in the others);
- one lone instance of each resistor and MIM size at the corner: a segment,
  Rz, CSMC, Cz, the C1 trim, the bare load's resistor and MIMs (R from
  0.1 V, C from 1 MHz); and the bare load's switch alone, its gate at vdd
  and 1 mV across it: R_on, the channel with the model's own drain and
  source resistances (nrd, nrs), which the op's gds leaves out;
- the wiring: the capacitors that the simulated netlist puts on the core's
  nets (the schematic's Cw_* estimates, or the extraction's).
"""

import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["ensmill_input", "ensmill_gain", "ensmill_output", "ensmill_comp", "ensmill_bare"]
N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
DEVICES = {            # model name: (instance path in the wired blocks, model)
    "mt": ("xin.xmt", N), "m1": ("xin.xm1", N + "_lvt"), "m2": ("xin.xm2", N + "_lvt"),
    "m3": ("xin.xm3", P + "_lvt"), "m4": ("xin.xm4", P + "_lvt"),
    "p2": ("xg.xp2", P + "_lvt"), "n2l": ("xg.xn2l", N), "p3": ("xg.xp3", P),
    "n3": ("xg.xn3", N), "nd": ("xg.xnd", N), "po": ("xout.xpo", P + "_lvt"),
    "no": ("xout.xno", N), "tn": ("xcmp.xtn", N), "tp": ("xcmp.xtp", P + "_lvt"),
    "pcl": ("xg.xpcl", P), "ncl": ("xg.xncl", N + "_lvt"), "ndr": ("xg.xndr", N),
    "mcl": ("xg.xmcl", N + "_lvt"), "sw": ("xbare.xsw", N),
}
TERMINALS = "gdsb"
# BSIM4's intrinsic capacitance matrix, C_ij = dQ_i/dV_j (c + terminals)
CMAT = tuple("c" + i + j for i in TERMINALS for j in TERMINALS)
RAW = ("id", "gm", "gds", "gmbs", "vds", "vdsat", "cgso", "cgdo", "cgbo",
       "capbd", "capbs") + CMAT
VIN = (0.8, 1.0, 1.2)
RETURNS = {"v09": 0.9, "gnd": 0.0}
CASES = [(ret, vin) for ret in RETURNS for vin in VIN]     # as the loop benches
# the range pins (heavy, bare) of each range: ensmill.spice's code table
RANGES = {"heavy": (1, 0), "light": (0, 0), "bare": (0, 1)}
# the bare range's least load with no resistor: the same inputs, RL out of
# the op run (1 TOhm), read as op["bare"]["open_*"]
OPEN = "open"
OPEN_CASES = [(OPEN, vin) for vin in VIN]
# nbias and pbias: the bias lines, for fixtures that hold the core's gates
# at their operating point (model/errors.py)
NODES = ("v1", "v2", "v3", "vx", "out", "tail", "nbias", "pbias")
# the passives measured alone: name -> (block, instance, kind)
PASSIVES = {"rseg": ("ensmill_comp", "XR1", "res"), "rkept": ("ensmill_comp", "XR5", "res"),
            "rz": ("ensmill_gain", "XRZ", "res"),
            "rs4": ("ensmill_input", "XR4", "res"), "rs3": ("ensmill_input", "XR3", "res"),
            "csmc1": ("ensmill_comp", "XC", "cap"), "csmc2": ("ensmill_comp", "XC2", "cap"),
            "cz": ("ensmill_gain", "XCZ", "cap"), "c1": ("ensmill_gain", "XC1", "cap"),
            "rb": ("ensmill_bare", "XRB", "res"),
            "cb1": ("ensmill_bare", "XCB", "cap"), "cb2": ("ensmill_bare", "XCB2", "cap")}
# the bare load's switch, measured alone for its on-resistance: (block, instance)
SWITCH = ("ensmill_bare", "XSW")


# The netlist's nets that are the model's nodes: the core's own nets, and
# the blocks' inner nets, which an extraction names block_net (x1/n becomes
# x1_n: xin_tail, xcmp_vc). Any other net (a rail, an unlabelled piece of a
# device) is taken as AC ground.
CORE_NODES = {"v1", "v2", "v3", "vx", "out", "inn"}
INNER_NODES = {"xin": {"tail", "s3", "s4"}, "xg": {"z2", "vb", "vm"},
               "xcmp": {"vc", "r1", "r2", "r3", "r4"}, "xbare": {"a", "nb"}}


def model_node(name, end, inn):
    """The loop model's node for a net of the simulated netlist: a core net,
    a block's inner net, the string's end (end) or the pair's other gate
    (inn); any other net is AC ground, "vss"."""
    if name in CORE_NODES:
        return inn if name == "inn" else name
    if name == "vxc":
        return end
    block, _, inner = name.partition("_")
    if inner in INNER_NODES.get(block, ()):
        return inner
    return "vss"



class OpError(Exception):
    """A block run that failed or printed what it should not."""


def signoff_env(bench):
    """$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR of a command bench;
    a bench run outside signoff exits with a clear error."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit(f"{bench}: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set "
                         "(run it through signoff)")
    return header, netlist, os.environ.get("SIGNOFF_DIR", ".")


def ngspice(text, work, name):
    """Run the deck `text` as WORK/NAME.sp with ngspice in WORK; its output
    goes to NAME.log there. Returns stdout; a non-zero exit raises OpError."""
    path = os.path.join(work, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    res = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=work)
    with open(os.path.join(work, name + ".log"), "w") as f:
        f.write(res.stdout + res.stderr)
    if res.returncode != 0:
        raise OpError(f"ngspice exited with {res.returncode}; see {work}/{name}.log")
    return res.stdout


def case_name(ret, vin):
    return f"{ret}_{int(round(vin * 10)) // 10}v{int(round(vin * 10)) % 10}"


def block_sizes():
    """{passive: (model, w, l, m)} read from the block schematics."""
    out = {}
    for name, (block, inst, _) in PASSIVES.items():
        path = os.path.join(ROOT, "cells", block + ".spice")
        with open(path) as f:
            for line in f:
                fields = line.split()
                if fields and fields[0] == inst:
                    kv = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
                    model = next(x for x in fields if x.startswith("sky130_fd_pr__"))
                    out[name] = (model, float(kv["w"]), float(kv["l"]), float(kv.get("m", 1)))
                    break
        if name not in out:
            raise OpError(f"{inst} not found in {path}")
    return out


def buffer_from_blocks(netlist):
    """Deck lines of the whole buffer (inn tied to out) with the core's
    blocks from their schematics and the bias and range logic of the
    netlist: nets vdd, 0, inp, out, heavy, bare; inner nets v1 v2 v3 vx
    nbias pbias sl slb sb; blocks xin, xg, xout, xcmp, xbare. The block
    files are included where the netlist does not hold them (an extracted
    core is flat)."""
    with open(netlist) as f:
        text = f.read()
    lines = []
    for block in BLOCKS:
        if not re.search(rf"^\.subckt\s+{block}\s", text, re.M | re.I):
            lines.append(f".include {ROOT}/cells/{block}.spice")
    return lines + [
        "xb vdd 0 nbias pbias ensmill_bias",
        "xr vdd 0 heavy bare sl slb sb ensmill_range",
        "xin vdd 0 inp out v1 vx nbias ensmill_input",
        "xg vdd 0 v1 v2 v3 nbias pbias ensmill_gain",
        "xout vdd 0 v1 v3 out ensmill_output",
        "xcmp vdd 0 v3 vx sl slb ensmill_comp",
        "xbare 0 out sb ensmill_bare",
    ]


def switch_line(d, g):
    """The bare load's switch as drawn in its block (model and every
    parameter), placed alone: drain d, gate g, source and bulk at 0."""
    block, inst = SWITCH
    path = os.path.join(ROOT, "cells", block + ".spice")
    with open(path) as f:
        for line in f:
            fields = line.split()
            if fields and fields[0] == inst:
                return " ".join([f"x{inst.lower()}", d, g, "0", "0"] + fields[5:])
    raise OpError(f"{inst} not found in {path}")


def deck(header, netlist):
    lines = ["model block operating points", f".include {header}", f".include {netlist}"]
    lines += buffer_from_blocks(netlist)
    lines += ["vdd vdd 0 {vdd}", "vin inp 0 1.0", "vh heavy 0 0", "vbare bare 0 0",
              "vret ret 0 0.9", "rl out ret 20k"]
    for name, (model, w, l, m) in block_sizes().items():
        if PASSIVES[name][2] == "res":
            lines += [f"x{name} t{name} 0 0 {model} w={w} l={l} m={m:g}", f"v{name} t{name} 0 0.1"]
        else:
            lines += [f"x{name} t{name} 0 {model} w={w} l={l} m={m:g}", f"v{name} t{name} 0 dc 0 ac 1"]
    lines += [switch_line("tron", "vdd"), "vron tron 0 1m"]
    # vsup: the supply's value, for the range pins at vdd (.param vdd is
    # not seen by the control block); from a first op
    lines += [".control", "set num_threads=1", "op", "let q = v(vdd)", "set vsup = $&q"]

    def solve(rng, ret, vin):
        out = [f"alter vin dc = {vin}"]
        if ret != OPEN:
            out.append(f"alter vret dc = {RETURNS[ret]}")
        out.append("op")
        tag = f"{rng} {case_name(ret, vin)}"
        for name, (path, model) in DEVICES.items():
            for par in RAW:
                out += [f"let q = @m.{path}.m{model}[{par}]", f'echo "O {tag} {name} {par} $&q"']
        for node in NODES:
            net = "xin.tail" if node == "tail" else node
            out += [f"let q = v({net})", f'echo "O {tag} node {node} $&q"']
        return out

    for rng, (heavy, bare) in RANGES.items():     # the pins at vdd (1) or 0 V (0)
        lines += [f"alter vh dc = {'$vsup' if heavy else 0}",
                  f"alter vbare dc = {'$vsup' if bare else 0}"]
        for ret, vin in CASES:
            lines += solve(rng, ret, vin)
        if rng == "heavy":
            for name, (_, _, kind) in PASSIVES.items():
                if kind == "res":
                    lines += [f"let q = 0.1 / abs(i(v{name}))", f'echo "P {name} $&q"']
            lines += ["let q = 1m / abs(i(vron))", 'echo "P ron $&q"']
    lines.append("alter rl = 1e12")                 # the bare range with no load resistor
    for ret, vin in OPEN_CASES:
        lines += solve("bare", ret, vin)
    lines += ["ac lin 1 1meg 1meg"]
    for name, (_, _, kind) in PASSIVES.items():
        if kind == "cap":
            lines += [f"let q = abs(imag(i(v{name}))) / (2 * pi * 1e6)", f'echo "P {name} $&q"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def wires(netlist):
    """[(net_a, net_b, farads)] of the capacitors in ensmill_core's subckt
    whose both ends are core nets the model knows or a rail."""
    out = []
    inside = False
    with open(netlist) as f:
        for line in f:
            low = line.strip().lower()
            if low.startswith(".subckt ensmill_core "):
                inside = True
                continue
            if inside and low.startswith(".ends"):
                break
            if inside and low[:1] == "c":
                fields = low.split()
                if len(fields) < 4:
                    raise OpError(f"unparsed capacitor line: {line.strip()!r}")
                a, b = fields[1], fields[2]
                value = spice_number(fields[3])
                out.append((a, b, value))
    return out


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(token):
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", token.lower())
    if not m:
        raise OpError(f"unparsed number {token!r}")
    return float(m.group(1)) * UNITS.get(m.group(2), 1.0)


def small_signal(raw):
    """The model's MOS parameters from the raw op values: gm, gds, gmbs; the
    intrinsic capacitance matrix cmat[(i, j)] = dQ_i/dV_j (i, j in g d s b,
    not reciprocal in saturation); the overlaps and junctions as two-terminal
    capacitors. cgs, cgd, cgb, cdb, csb sum each pair into one two-terminal
    value, for the ledger's node sums."""
    cmat = {(i, j): raw["c" + i + j] for i in TERMINALS for j in TERMINALS}
    return {
        "id": abs(raw["id"]), "gm": raw["gm"], "gds": raw["gds"], "gmbs": raw["gmbs"],
        "vds": abs(raw["vds"]), "vdsat": abs(raw["vdsat"]), "cmat": cmat,
        "cgso": raw["cgso"], "cgdo": raw["cgdo"], "cgbo": raw["cgbo"],
        "capbd": raw["capbd"], "capbs": raw["capbs"],
        "cgs": -raw["cgs"] + raw["cgso"], "cgd": -raw["cgd"] + raw["cgdo"],
        "cgb": -raw["cgb"] + raw["cgbo"], "cdb": raw["capbd"], "csb": raw["capbs"],
    }


def run(header, netlist, work):
    """Solve the block runs; return (op, pas, wires, nodes):
    op[range][case][device] -> parameters, pas[name] -> ohms or farads
    (the passives, and ron, the bare load's switch on),
    nodes[range][case][node] -> volts."""
    stdout = ngspice(deck(header, netlist), work, "model_op")
    raw, pas, nodes = {}, {}, {}
    for line in stdout.splitlines():
        if line.startswith("O "):
            f = line.split()
            if len(f) != 6:
                raise OpError(f"unparsed line: {line!r}")
            _, rng, case, dev, par, val = f
            if dev == "node":
                nodes.setdefault(rng, {}).setdefault(case, {})[par] = float(val)
            else:
                raw.setdefault(rng, {}).setdefault(case, {}).setdefault(dev, {})[par] = float(val)
        elif line.startswith("P "):
            f = line.split()
            if len(f) != 3:
                raise OpError(f"unparsed line: {line!r}")
            pas[f[1]] = float(f[2])
    want = len(RANGES) * len(CASES) + len(OPEN_CASES)
    got = sum(len(v) for v in raw.values())
    if got != want or any(len(d) != len(DEVICES) or any(len(p) != len(RAW) for p in d.values())
                          for r in raw.values() for d in r.values()):
        raise OpError(f"{got} of {want} operating points read whole; see {work}/model_op.log")
    if set(pas) != set(PASSIVES) | {"ron"} or not all(math.isfinite(v) and v > 0 for v in pas.values()):
        raise OpError(f"passives read: {pas}; see {work}/model_op.log")
    op = {r: {c: {d: small_signal(p) for d, p in devs.items()} for c, devs in cases.items()}
          for r, cases in raw.items()}
    return op, pas, wires(netlist), nodes


# ---------------------------------------------------------------------------
# The simulated core's own devices, found by their nets (schematic or
# extracted: the extraction renames devices but keeps the labelled nets)

def _subckts(text):
    """{name: (ports, [instance lines])} of a netlist, continuation lines joined."""
    lines, out, cur = [], {}, None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        key = f[0].lower()
        if key == ".subckt":
            cur = f[1].lower()
            out[cur] = ([p.lower() for p in f[2:] if "=" not in p], [])
        elif key == ".ends":
            cur = None
        elif cur is not None and key.startswith("x"):
            out[cur][1].append(f)
    return out


def core_devices(netlist, drain, gate):
    """[(path, model)] of the MOS in ensmill_core (flattened) whose gate is
    the core's net `gate` and whose drain or source is `drain` (an extraction
    names a symmetric device's ends either way); path is the instance path
    below the core (x1.x2), model the kit's device name."""
    with open(netlist) as f:
        subs = _subckts(f.read())
    if "ensmill_core" not in subs:
        raise OpError(f"no subckt ensmill_core in {netlist}")
    found = []

    def walk(name, nets, prefix):
        ports, insts = subs[name]
        local = dict(zip(ports, nets))
        for f in insts:
            pins = [p for p in f[1:] if "=" not in p]
            kind = pins[-1].lower()
            conn = [local.get(p.lower(), prefix + p.lower()) for p in pins[:-1]]
            path = prefix + f[0].lower()
            if kind in subs:
                walk(kind, conn, path + ".")
            elif kind.startswith("sky130_fd_pr__") and "fet" in kind:
                if conn[1] == gate and drain in (conn[0], conn[2]):
                    found.append((path, kind))

    ports = subs["ensmill_core"][0]
    walk("ensmill_core", ports, "")
    if not found:
        raise OpError(f"no MOS in ensmill_core of {netlist} with drain {drain} and gate {gate}")
    return found
