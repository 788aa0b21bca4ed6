#!/usr/bin/env python3
"""Bench range_rtl: the range logic's self-checking bench in Icarus.

Compiles rtl/ensmill_range_tb.sv with iverilog and runs it with vvp twice:
on the RTL (rtl/ensmill_range.sv: every code of the two range pins, heavy
and bare each driven 0, driven 1 or undriven, and every change between two
codes, 147 checks; the reset test with both pins undriven from time 0), and
on Yosys's gate-level netlist build/range/ensmill_range.v (from `make
range`) with the kit's sky130_fd_sc_hd Verilog models, both pins driven 0
and 1 only (the pull-downs are in the SPICE netlist alone), 27 checks. The
three selects, sel_light, sel_light_b and sel_bare, are checked against the
code table of rtl/ensmill_range.sv. Prints

    failures = N          failed checks of both runs
    unknown_outputs = N   unknown outputs of the RTL's reset test

Works in $SIGNOFF_DIR, else in a temporary folder of its own. A missing
tool or file, a compile error, a crash or a run whose summary line it
cannot read exits non-zero without printing a figure. Python standard
library only.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "rtl" / "ensmill_range_tb.sv"
RTL = ROOT / "rtl" / "ensmill_range.sv"
NETLIST = ROOT / "build" / "range" / "ensmill_range.v"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
# The bench's own count of checks in each run: fewer means it ended early.
CHECKS = {"rtl": 147, "gate_level": 27}
SUMMARY = re.compile(r"^range_tb (\w+) checks=(\d+) failures=(\d+) "
                     r"unknown_outputs=(\d+)$", re.M)


def die(msg):
    sys.exit("range_rtl: " + msg)


def run(cmd, cwd, what):
    res = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    out = res.stdout + res.stderr
    if res.returncode != 0:
        die("%s failed (exit %d):\n%s" % (what, res.returncode, out))
    return out


def simulate(tools, mode, sources, defines, work):
    iverilog, vvp = tools
    image = work / ("range_%s.vvp" % mode)
    cmd = [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
           "-s", "ensmill_range_tb"] + ["-D" + d for d in defines] \
        + [str(s) for s in sources]
    log = run(cmd, work, "iverilog (%s)" % mode)
    log += run([vvp, "-n", str(image)], work, "vvp (%s)" % mode)
    (work / ("range_%s.log" % mode)).write_text(log)
    print(log.rstrip(), file=sys.stderr)  # stdout holds the figures alone
    found = SUMMARY.findall(log)
    if len(found) != 1 or found[0][0] != mode:
        die("no summary line of the %s run" % mode)
    checks, failures, unknown = (int(x) for x in found[0][1:])
    if checks != CHECKS[mode]:
        die("%s run made %d checks, not %d" % (mode, checks, CHECKS[mode]))
    return failures, unknown


def main():
    tools = (shutil.which("iverilog"), shutil.which("vvp"))
    if not all(tools):
        die("iverilog or vvp is not on PATH")
    for path in (TB, RTL):
        if not path.is_file():
            die("%s is missing" % path)
    if not NETLIST.is_file():
        die("%s is missing: run `make range` first" % NETLIST)
    models = [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            die("no kit cell model %s" % path)

    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
        work.mkdir(parents=True, exist_ok=True)
    else:
        work = Path(tempfile.mkdtemp(prefix="range_rtl_"))

    fail_rtl, unknown = simulate(tools, "rtl", [TB, RTL], [], work)
    # FUNCTIONAL: the models without timing; UNIT_DELAY: 1 ns a cell.
    fail_gl, _ = simulate(tools, "gate_level", [TB, NETLIST] + models,
                          ["GATE_LEVEL", "FUNCTIONAL", "UNIT_DELAY=#1"], work)
    print("failures = %d" % (fail_rtl + fail_gl))
    print("unknown_outputs = %d" % unknown)


if __name__ == "__main__":
    main()
