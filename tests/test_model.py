"""Tests of the loop model's equations (model/ensmill_model.py) on small
circuits whose answers are known in closed form; no simulator is run."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import ensmill_model as mdl  # noqa: E402
import errors  # noqa: E402
import oprun  # noqa: E402

F = np.logspace(3, 9, 121)


def test_rc_pole_and_response():
    # 1 V through R into C: v(out) = 1/(1 + s R C), one pole at -1/(2 pi R C)
    r, c = 10e3, 1e-12
    net = mdl.Nodal()
    net.vsource("v1", "in", "0")
    net.conductance("in", "out", 1 / r)
    net.capacitance("out", "vss", c)
    G, C = net.matrices()
    b = np.zeros(G.shape[0])
    b[net.source_index("v1")] = 1.0
    x = mdl._solve(G, C, b, F)[net.index("out")]
    np.testing.assert_allclose(x, 1 / (1 + 2j * np.pi * F * r * c), rtol=1e-9)
    poles = mdl._finite_eig(G, C)
    assert len(poles) == 1
    assert poles[0].real == pytest.approx(-1 / (2 * np.pi * r * c), rel=1e-9)


def test_mos_common_source_gain():
    # a MOS stamp with gm, gds into a load conductance: gain -gm / (gds + gl)
    p = {"gm": 1e-4, "gds": 1e-6, "gmbs": 0.0, "cgs": 0.0, "cgd": 0.0, "cgb": 0.0,
         "cdb": 1e-13, "csb": 0.0}
    net = mdl.Nodal()
    net.vsource("vg", "g", "0")
    net.mos("d", "g", "vss", "vss", p)
    net.conductance("d", "vdd", 1e-5)
    G, C = net.matrices()
    b = np.zeros(G.shape[0])
    b[net.source_index("vg")] = 1.0
    x = mdl._solve(G, C, b, np.array([1.0]))[net.index("d"), 0]
    assert x.real == pytest.approx(-1e-4 / (1e-6 + 1e-5), rel=1e-6)


def loop_of_two_stages(gm_a, gm_b, r, c):
    """A ring of two transconductors, each into r // c, broken between node
    b2 (the ring's end) and node a (the first stage's input, loaded by r)
    by a voltage source."""
    net = mdl.Nodal()
    net.vccs("n1", "vss", "a", "vss", gm_a)
    net.conductance("n1", "vss", 1 / r)
    net.capacitance("n1", "vss", c)
    net.vccs("b2", "vss", "n1", "vss", -gm_b)
    net.conductance("b2", "vss", 1 / r)
    net.capacitance("b2", "vss", c)
    net.conductance("a", "vss", 1 / r)
    net.vsource("vs", "b2", "a")
    return net


def test_double_injection_gives_the_loop_gain():
    gm_a, gm_b, r, c = 1e-3, 2e-3, 10e3, 1e-12
    net = loop_of_two_stages(gm_a, gm_b, r, c)
    T = mdl.double_injection(net, "vs", "b2", "a", F)
    s = 2j * np.pi * F
    z = r / (1 + s * r * c)
    # around the ring: v(n1) = -gm_a z v(a), v(b2) = gm_b zb v(n1), where b2
    # also carries a's load r (zb = z // r): the gain around is
    # -gm_a gm_b z zb, one inversion, so T = gm_a gm_b z zb (negative feedback)
    zb = 1 / (1 / z + 1 / r)
    want = gm_a * gm_b * z * zb
    np.testing.assert_allclose(T, want, rtol=1e-6)


def test_pole_zero_form_matches_a_one_pole_loop():
    # the zpk check in pole_zero is exercised on the real model; here the
    # response of zeros, poles and gain alone
    z, p = np.array([]), np.array([-1e6 + 0j])
    h = mdl._zpk_response(z, p, 1.0, F)
    np.testing.assert_allclose(h, 1 / (2j * np.pi * F / (2 * np.pi) + 1e6), rtol=1e-12)


def one_pole_buffer(gm, r, c):
    """A unity-gain buffer of one transconductor into r // c: out follows
    vin with H(s) = A / (1 + A + s r c), A = gm r."""
    net = mdl.Nodal()
    net.vsource("vi", "vin", "0")
    net.vccs("out", "vss", "out", "vin", gm)    # current gm (v(vin) - v(out)) into out
    net.conductance("out", "vss", 1 / r)
    net.capacitance("out", "vss", c)
    return net


def test_closed_loop_step_of_a_one_pole_buffer(monkeypatch):
    gm, r, c = 1e-3, 1e5, 1e-12
    a = gm * r
    monkeypatch.setattr(mdl, "closed_net", lambda *args: one_pole_buffer(gm, r, c))
    modes = mdl.closed_loop_modes(None, None, None, None)
    h0 = a / (1 + a)
    tau = r * c / (1 + a)
    assert modes["h0"] == pytest.approx(h0, rel=1e-9)
    assert len(modes["p"]) == 1
    assert modes["p"][0].real == pytest.approx(-1 / tau, rel=1e-9)
    t = np.linspace(0, 20 * tau, 2001)
    rise = tau / 10
    err = mdl.step_error(modes, t, step=0.4, rise=rise)
    # a ramp of `rise` into one pole: after the edge, out - final is
    # -0.4 h0 tau (e^{rise/tau} - 1)/rise e^{-t/tau}
    after = t >= rise
    want = -0.4 * h0 * tau * np.expm1(rise / tau) / rise * np.exp(-t[after] / tau)
    np.testing.assert_allclose(err[after], want, rtol=1e-7, atol=1e-12)
    assert err[0] == pytest.approx(-0.4 * h0, rel=1e-9)
    # to 2 mV: 0.4 h0 (e^{x} - 1)/x e^{-t/tau} = 2e-3, x = rise / tau
    x = rise / tau
    t2 = tau * math.log(0.4 * h0 * math.expm1(x) / x / 2e-3)
    assert mdl.settle_time(t, err, 2e-3) == pytest.approx(t2, abs=t[1] - t[0])


def test_settle_time_refuses_a_short_record():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ArithmeticError):
        mdl.settle_time(t, np.exp(-t), 1e-3)
    assert mdl.settle_time(t, np.zeros(11), 1e-3) == 0.0


def test_doublet_tail_of_a_pole_beside_a_zero():
    # H(s) = (1 + s/wz) / ((1 + s/wp)(1 + s/w2)), w2 far above: the tail is
    # the slow pole's residue, amplitude (wp/wz - 1) w2/(w2 - wp) of the step
    wz, wp, w2 = 2 * math.pi * 110e3, 2 * math.pi * 100e3, 2 * math.pi * 10e6
    p = np.array([-wp, -w2], dtype=complex)
    # residues of H at its poles
    r = np.array([wp * w2 * (1 - wp / wz) / (w2 - wp), wp * w2 * (1 - w2 / wz) / (wp - w2)],
                 dtype=complex)
    modes = {"p": p, "r": r, "h0": 1.0, "d": 0.0, "z": np.array([-wz], dtype=complex)}
    (d,) = mdl.doublets(modes, fmax=2e6)
    assert d["f_pole_hz"] == pytest.approx(100e3)
    assert d["f_zero_hz"] == pytest.approx(110e3)
    assert d["tau_s"] == pytest.approx(1 / wp)
    assert d["amp"] == pytest.approx(-(1 - wp / wz) * w2 / (w2 - wp), rel=1e-9)


def test_doublet_of_a_nearly_real_pair():
    # two slow poles met: sigma +- j omega, omega = 0.05 |sigma|, one tail of
    # 2 Re(r/p) / h0; a pair that rings (omega = |sigma|) is no doublet
    s, w2 = -2 * math.pi * 430e3, 2 * math.pi * 10e6
    p = np.array([s + 0.05j * s, s - 0.05j * s, -w2], dtype=complex)
    r = np.array([0.02 * s + 0.01j * s, 0.02 * s - 0.01j * s, 1.0], dtype=complex)
    modes = {"p": p, "r": r, "h0": 2.0, "d": 0.0, "z": np.array([-2 * math.pi * 400e3], dtype=complex)}
    (d,) = mdl.doublets(modes, fmax=2e6)
    assert d["tau_s"] == pytest.approx(-1 / s)
    assert d["amp"] == pytest.approx(2 * (r[0] / p[0]).real / 2.0, rel=1e-12)
    assert d["f_pole_hz"] == pytest.approx(abs(p[0]) / (2 * math.pi))
    ring = dict(modes, p=np.array([s + 1j * s, s - 1j * s, -w2], dtype=complex))
    with pytest.raises(ArithmeticError):
        mdl.doublets(ring, fmax=2e6)


def test_spice_numbers():
    assert oprun.spice_number("0.14p") == pytest.approx(0.14e-12)
    assert oprun.spice_number("10f") == pytest.approx(1e-14)
    assert oprun.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert oprun.spice_number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(oprun.OpError):
        oprun.spice_number("abc")


def test_core_devices_by_their_nets(tmp_path):
    # a hierarchical netlist and a flat one (as an extraction writes it)
    hier = tmp_path / "hier.spice"
    hier.write_text(
        ".subckt ensmill_output vdd vss v1 v3 out\n"
        "XPO out v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=10\n"
        "XNO out v3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4\n"
        ".ends\n"
        ".subckt ensmill_core vdd vss inp inn out v1 v3\n"
        "XOUT vdd vss v1 v3 out ensmill_output\n"
        "Cw_out out vss 50f\n"
        ".ends\n")
    assert oprun.core_devices(str(hier), "out", "v3") == [("xout.xno", "sky130_fd_pr__nfet_01v8")]
    assert oprun.wires(str(hier)) == [("out", "vss", pytest.approx(50e-15))]
    flat = tmp_path / "flat.spice"
    flat.write_text(
        ".subckt ensmill_core vdd vss inp inn out v1 v3\n"
        "X0 out v3 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 w=1 l=1\n"
        "X1 out v3 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 w=1 l=1\n"
        "+ pd=2.58\n"
        "X2 out v1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1\n"
        "C0 v3 out 1.5f\n"
        ".ends\n")
    assert oprun.core_devices(str(flat), "out", "v3") == [
        ("x0", "sky130_fd_pr__nfet_01v8"), ("x1", "sky130_fd_pr__nfet_01v8")]
    assert oprun.wires(str(flat)) == [("v3", "out", pytest.approx(1.5e-15))]
    with pytest.raises(oprun.OpError, match="no MOS"):
        oprun.core_devices(str(flat), "v1", "v3")


# ---------------------------------------------------------------------------
# The bare range's load (ensmill_bare): R_b, C_b, the switch on nb

RB, CB, RON = 200.0, 13.5e-12, 75.0


def switch(gds, cnb):
    """A switch's operating point in the two-terminal form: vds = 0, so no
    gm; its channel gds and its drain's capacitance cnb (junction and
    overlap as cdb and cgd, gate, source and bulk all AC grounds)."""
    return {"gm": 0.0, "gds": gds, "gmbs": 0.0, "cgs": 1e-15, "cgd": 0.4 * cnb, "cgb": 0.0,
            "cdb": 0.6 * cnb, "csb": 1e-15}


def bare_pas():
    return {"rb": RB, "cb1": CB / 2, "cb2": CB / 2, "ron": RON}


def impedance_at_out(op, pas):
    """v/i at out of the bare load alone, out driven by a 1 V source."""
    net = mdl.Nodal()
    net.vsource("vo", "out", "0")
    mdl.bare_load(net, op, pas)
    G, C = net.matrices()
    b = np.zeros(G.shape[0])
    b[net.source_index("vo")] = 1.0
    i = mdl._solve(G, C, b, F)[net.source_index("vo")]
    return -1 / i            # the source's current flows from out through it to ground


def test_bare_load_on_is_r_c_and_the_switch():
    # on: Z = R_b + 1/(s C_b) + R_on // C_nb; below 1/(2 pi R_on C_nb) out sees
    # R_b + R_on in series with C_b. R_on is the switch measured alone
    # (pas), not its op's gds (the channel without the drain and source
    # resistances: 1/60 S here against 75 Ohm)
    ron, cnb = RON, 20e-15
    op = {"sw": switch(1 / 60.0, cnb)}
    forms = mdl.bare_forms(op, bare_pas(), [])
    assert forms["on"]
    assert forms["cnb"] == pytest.approx(cnb)
    assert forms["r_series"] == pytest.approx(RB + ron)
    assert forms["c_series"] == pytest.approx(CB)
    s = 2j * np.pi * F
    want = RB + 1 / (s * CB) + ron / (1 + s * ron * cnb)
    np.testing.assert_allclose(mdl.bare_impedance(forms, F), want, rtol=1e-12)
    np.testing.assert_allclose(impedance_at_out(op, bare_pas()), want, rtol=1e-9)
    # its own corner, 1/(2 pi (R_b + R_on) C_b): 45 deg of the load's phase
    fc = 1 / (2 * np.pi * (RB + ron) * CB)
    z = mdl.bare_impedance(forms, [fc])[0]
    assert np.degrees(np.angle(z)) == pytest.approx(-45, abs=0.1)


def test_bare_load_off_is_the_series_capacitance():
    # off: the leak left out, nb eliminated: out sees R_b and C_b C_nb / (C_b + C_nb)
    cnb = 60e-15
    op = {"sw": switch(2e-11, cnb)}
    forms = mdl.bare_forms(op, bare_pas(), [("xbare_nb", "vss", 40e-15)])
    assert not forms["on"]
    assert forms["cnb"] == pytest.approx(cnb + 40e-15)     # the wiring to a rail adds
    forms = mdl.bare_forms(op, bare_pas(), [])
    cs = CB * cnb / (CB + cnb)
    assert forms["c_series"] == pytest.approx(cs)
    assert forms["c_series"] == pytest.approx(59.7e-15, rel=1e-3)
    s = 2j * np.pi * F
    np.testing.assert_allclose(impedance_at_out(op, bare_pas()), RB + 1 / (s * cs), rtol=1e-8)
    # the closed form keeps the leak (20 pS against 2 pi f C_nb: 0.4 nS at
    # 1 kHz): the same within 1e-4 from 1 MHz, where the loops cross
    hi = F >= 1e6
    np.testing.assert_allclose(mdl.bare_impedance(forms, F[hi]), RB + 1 / (s[hi] * cs), rtol=1e-4)


def test_switch_state_from_its_channel():
    pas = bare_pas()
    assert mdl.switch_on({"gds": 1 / 60.0}, pas)
    assert not mdl.switch_on({"gds": 1e-9}, pas)      # 1 GOhm, a hot leak


def test_kron_elimination_is_the_capacitive_divider():
    # 1 V at in, C1 from in to m, C2 from m to ground, m eliminated: the
    # source sees C1 C2 / (C1 + C2); a node with a conductance refuses
    c1, c2 = 3e-12, 1e-12
    net = mdl.Nodal()
    net.vsource("vi", "in", "0")
    net.conductance("in", "vss", 1e-3)
    net.capacitance("in", "m", c1)
    net.capacitance("m", "vss", c2)
    net.eliminate("m")
    G, C = net.matrices()
    assert G.shape == (2, 2)
    k = net.index("in")
    assert C[k, k] == pytest.approx(c1 * c2 / (c1 + c2))
    assert net.source_index("vi") == 1
    with pytest.raises(KeyError):
        net.index("m")
    net.conductance("m", "vss", 1e-9)
    with pytest.raises(ArithmeticError, match="capacitors alone"):
        net.matrices()


def test_bare_load_slows_a_one_stage_loop_by_its_capacitance():
    # a known case: one transconductor gm into RL // CL with the bare load on
    # out, its loop T = gm Z_out: below the load's own corner (about 50 MHz)
    # its UGF is gm / (2 pi (CL + C_b)), 11.1 MHz here, with or without RL
    # (the least loads); with RL, T = gm RL at 1 kHz
    gm, cl = 1e-3, 2e-12
    op = {"sw": switch(1 / 50.0, 20e-15)}
    for rl in (20e3, None):
        net = mdl.Nodal()
        net.vsource("vt", "inn", "0")
        net.vccs("out", "vss", "inn", "vss", gm)    # current gm v(inn) out of out: T = -v(out)/v(inn)
        mdl.load(net, cl, rl)
        mdl.bare_load(net, op, bare_pas())
        G, C = net.matrices()
        b = np.zeros(G.shape[0])
        b[net.source_index("vt")] = 1.0
        f = np.logspace(3, 9, 601)
        T = -mdl._solve(G, C, b, f)[net.index("out")]
        ugf = f[np.argmin(np.abs(np.abs(T) - 1))]
        assert ugf == pytest.approx(gm / (2 * np.pi * (cl + CB)), rel=0.03)
        if rl is not None:
            assert abs(T[0]) == pytest.approx(gm * rl, rel=1e-3)


def test_block_instances_follow_the_cells_ports(tmp_path):
    # every block the op run places has as many nets as its subckt's ports,
    # the range logic as many as ensmill_amp gives it, and the whole buffer
    # of the offset deck as many as ensmill has
    def ports(path, name):
        for line in path.read_text().splitlines():
            f = line.split()
            if f[:2] == [".subckt", name]:
                return len(f) - 2
        raise AssertionError(f"no subckt {name} in {path}")

    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no blocks here\n")
    lines = oprun.buffer_from_blocks(str(netlist))
    inst = {ln.split()[0]: ln.split() for ln in lines if not ln.startswith(".include")}
    for name, block in (("xin", "ensmill_input"), ("xg", "ensmill_gain"), ("xout", "ensmill_output"),
                        ("xcmp", "ensmill_comp"), ("xbare", "ensmill_bare")):
        assert inst[name][-1] == block
        assert len(inst[name]) - 2 == ports(ROOT / "cells" / f"{block}.spice", block), name
    amp = (ROOT / "cells" / "ensmill_amp.spice").read_text().split()
    xrng = amp[amp.index("XRNG"):amp.index("ensmill_range") + 1]
    assert len(inst["xr"]) == len(xrng)
    assert inst["xr"][1:-1] == ["vdd", "0", "heavy", "bare", "sl", "slb", "sb"]
    assert inst["xbare"][1:] == ["0", "out", "sb", "ensmill_bare"]
    whole = errors.whole_deck("h.spice", str(netlist), 1)
    xdut = next(ln.split() for ln in whole.splitlines() if ln.startswith("xdut_0 "))
    assert len(xdut) - 2 == ports(ROOT / "cells" / "ensmill.spice", "ensmill")
    assert xdut[-3:] == ["vdd", "0", "ensmill"]                 # heavy at vdd, bare at 0
    assert "vbare bare 0 0" in errors.buffer_sources("{vdd}", "light")


def test_op_deck_runs_the_three_ranges_and_the_open_cases(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no blocks here\n")
    text = oprun.deck("h.spice", str(netlist))
    ctl = text[text.index(".control"):].splitlines()
    pins = [ln for ln in ctl if ln.startswith(("alter vh", "alter vbare", "alter rl"))]
    assert pins == ["alter vh dc = $vsup", "alter vbare dc = 0",     # heavy
                    "alter vh dc = 0", "alter vbare dc = 0",         # light
                    "alter vh dc = 0", "alter vbare dc = $vsup",     # bare
                    "alter rl = 1e12"]                               # bare, no resistor
    tags = [ln.split()[2:4] for ln in ctl if ln.startswith('echo "O ') and " m1 id " in ln]
    assert tags == [[r, oprun.case_name(c, v)] for r in oprun.RANGES for c, v in oprun.CASES] + \
        [["bare", f"open_{v}"] for v in ("0v8", "1v0", "1v2")]
    # the bare load's resistor and MIM measured alone, at the cell's own sizes
    sizes = oprun.block_sizes()
    for name, kind in (("rb", "res"), ("cb1", "cap")):
        model, w, l, m = sizes[name]
        grounds = "0 0" if kind == "res" else "0"
        assert f"x{name} t{name} {grounds} {model} w={w} l={l} m={m:g}" in text
    assert sizes["rb"][0] == "sky130_fd_pr__res_high_po"
    assert sizes["cb1"][0] == "sky130_fd_pr__cap_mim_m3_1"
    # the switch alone, as drawn, gate at vdd, 1 mV across: R_on
    assert ("xxsw tron vdd 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 ad=1.45 as=1.45 "
            "pd=10.58 ps=10.58") in text
    assert "vron tron 0 1m" in text
    assert 'let q = 1m / abs(i(vron))' in ctl


def test_records_name_the_core_they_ran_on(tmp_path):
    import bench
    hier = tmp_path / "hier.spice"
    hier.write_text(".subckt ensmill_core vdd vss inp inn out\n"
                    "XIN vdd vss inp inn v1 vx nbias ensmill_input\n.ends\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt ensmill_core vdd vss inp inn out\n"
                    "X0 out v3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    assert bench.core_kind(str(hier)) == "schematic core"
    assert bench.core_kind(str(flat)) == "extracted core"
