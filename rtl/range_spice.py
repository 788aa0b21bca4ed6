#!/usr/bin/env python3
"""Write the self-contained SPICE netlist of ensmill_range.

Input:  the Yosys JSON netlist (rtl/ensmill_range.ys) and the sky130_fd_sc_hd
        SPICE library.
Output: one file holding .subckt ensmill_range with its kit cells' subckts
        copied in, power pins added to every cell, and a weak pull-down
        on each range pin, heavy and bare (tri0 in the RTL). The kit's cell
        netlists carry no junction areas; each copied MOS gets ad = as =
        W x 0.29 um and pd = ps = 2 (W + 0.29 um), the same estimate as the
        hand-written cells.

Python standard library only.
"""

import argparse
import json
import re
import sys

TOP = "ensmill_range"
PORTS = ["vdd", "vss", "heavy", "bare", "sel_light", "sel_light_b",
         "sel_bare"]  # fixed order
PULLED = ["heavy", "bare"]  # the range pins, each with its weak pull-down
SELECTS = ["sel_light", "sel_light_b", "sel_bare"]
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# Weak pull-down, one on each range pin: an undriven pin reads 0 (both open
# reads light). Long and narrow so a driven-high pin costs only a few uA
# (3.81 uA on each pin at tt, tests/cases/range_levels.sp). Gate on vdd
# keeps it always on. L = 15, not 20: at l = 20 the ss models give this device no
# operating point at zero bias, and a power-up from 0 V fails at ss
# (notes/range-pulldown-ss.md).
# Units follow the kit (.option scale=1u): w, l in um; ad/as in um^2.
PD_W = 0.42
PD_L = 15.0
PD_DIFF = 0.29  # drawn source/drain extension, as in the kit cells


def die(msg):
    sys.exit("range_spice.py: " + msg)


SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "k": 1e3}


def spice_number(text):
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not m or m.group(2).lower() not in SUFFIX:
        die("cannot read the number %r" % text)
    return float(m.group(1)) * SUFFIX[m.group(2).lower()]


def add_junctions(text):
    """Append ad/as/pd/ps to every MOS line of a kit cell that has none.
    w in the kit's netlist is in units of .option scale (1 um): 650000u is
    0.65; areas come out in um2 and perimeters in um, as the kit expects."""
    out = []
    for line in text.splitlines(keepends=True):
        if re.match(r"\s*X\S+\s.*sky130_fd_pr__[np]fet", line, re.I) \
                and not re.search(r"\bad=", line, re.I):
            m = re.search(r"\bw=(\S+)", line, re.I)
            if not m:
                die("MOS line without w: %r" % line)
            w = spice_number(m.group(1))
            a, per = w * PD_DIFF, 2 * (w + PD_DIFF)
            line = line.rstrip("\n") + " ad=%.4g as=%.4g pd=%.4g ps=%.4g\n" % (
                a, a, per, per)
        out.append(line)
    return "".join(out)


def read_cell_subckts(path):
    """Return {name: (pins, text)} for every .subckt in the kit library."""
    cells = {}
    name, pins, lines = None, None, []
    with open(path) as f:
        for line in f:
            if name is None:
                m = re.match(r"\s*\.subckt\s+(\S+)\s*(.*)", line, re.I)
                if m:
                    name, pins, lines = m.group(1), m.group(2).split(), [line]
                continue
            lines.append(line)
            if re.match(r"\s*\.ends\b", line, re.I):
                cells[name] = (pins, "".join(lines))
                name = None
    return cells


def net_names(module):
    """Map Yosys bit ids to net names, preferring ports and public names."""
    names = {}
    for port in PORTS:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            die("port %s is not one bit wide" % port)
        names[bits[0]] = port
    for name, net in sorted(module["netnames"].items(),
                            key=lambda kv: kv[1].get("hide_name", 0)):
        for i, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                clean = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
                names[bit] = clean if len(net["bits"]) == 1 \
                    else "%s_%d" % (clean, i)
    return names


def net_of(bits, names):
    if len(bits) != 1:
        die("multi-bit cell pin")
    bit = bits[0]
    if bit == "0":
        return "vss"
    if bit == "1":
        return "vdd"
    if not isinstance(bit, int):
        die("undriven (x/z) bit on a cell pin")
    return names[bit]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--json", required=True, help="Yosys write_json output")
    ap.add_argument("--lib", required=True, help="sky130_fd_sc_hd.spice")
    ap.add_argument("-o", "--out", required=True)
    args = ap.parse_args()

    with open(args.json) as f:
        module = json.load(f)["modules"][TOP]
    if list(module["ports"]) != PORTS:
        die("port order %s, expected %s" % (list(module["ports"]), PORTS))
    names = net_names(module)
    kit = read_cell_subckts(args.lib)

    insts, used = [], []
    driven = set()
    for iname, cell in sorted(module["cells"].items()):
        ctype = cell["type"]
        if ctype not in kit:
            die("cell %s (%s) is not a sky130_fd_sc_hd cell" % (iname, ctype))
        if ctype not in used:
            used.append(ctype)
        pins, _ = kit[ctype]
        conns = []
        for pin in pins:
            if pin in SUPPLY:
                conns.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                net = net_of(cell["connections"][pin], names)
                conns.append(net)
                if cell["port_directions"][pin] == "output":
                    driven.add(net)
            else:
                die("%s pin %s unconnected" % (ctype, pin))
        insts.append("X%d %s %s" % (len(insts), " ".join(conns), ctype))

    # Each select must come out of a kit cell, never straight from a pin.
    for port in SELECTS:
        if port not in driven:
            die("%s is not driven by a kit cell" % port)

    pd_a = PD_W * PD_DIFF
    pd_p = 2 * (PD_W + PD_DIFF)
    out = [
        "* Generated by rtl/range_spice.py from %s and %s; do not edit."
        % (args.json, args.lib),
        "* ensmill_range: range select logic with a weak pull-down on %s."
        % " and ".join(PULLED),
        "* Cells used: %s" % " ".join(used),
        "",
        ".subckt %s %s" % (TOP, " ".join(PORTS)),
        "* Weak pull-downs: an undriven range pin reads 0 (tri0 in the RTL).",
    ]
    for pin in PULLED:
        out.append("XPD_%s %s vdd vss vss sky130_fd_pr__nfet_01v8 w=%g l=%g "
                   "ad=%.4g as=%.4g pd=%.4g ps=%.4g"
                   % (pin, pin, PD_W, PD_L, pd_a, pd_a, pd_p, pd_p))
    out += insts
    out += [".ends %s" % TOP, "", "* Kit cells, copied from the library."]
    for ctype in used:
        out.append(add_junctions(kit[ctype][1]).rstrip("\n"))
        out.append("")
    with open(args.out, "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
