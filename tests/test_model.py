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
