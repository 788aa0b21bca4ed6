"""The range logic's netlist at the rails (F7, F9): tests/cases/range_levels.sp.

Runs the deck with ngspice on build/range/ensmill_range.spice (made by
`make range`) at tt, 27 C: sel_light, sel_light_b and sel_bare within 10 mV
of the rails, as in the code table of rtl/ensmill_range.sv, for every code
of the two range pins (heavy and bare each driven high, driven low or left
open: nine codes), and each pin's weak pull-down current, heavy's and
bare's, between 1 and 5 uA with its pin driven high. A missing netlist,
ngspice or kit fails the test.
"""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "range_levels.sp"
NETLIST = ROOT / "build" / "range" / "ensmill_range.spice"


def test_range_levels(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run `make range` first"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert lib.is_file(), f"no sky130A kit library at {lib}"
    deck = DECK.read_text().replace("/opt/pdk/sky130A", f"{pdk}/sky130A")
    deck = deck.replace(".include build/range/", f".include {ROOT}/build/range/")
    path = tmp_path / "range_levels.sp"
    path.write_text(deck)
    res = subprocess.run(["ngspice", "-b", str(path)], capture_output=True,
                         text=True, cwd=tmp_path)
    out = res.stdout + res.stderr
    assert res.returncode == 0, out
    assert "FAIL" not in out, out
    assert "PASS range_levels" in out, out
