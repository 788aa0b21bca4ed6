"""ensmill_model: the small-signal model of ensmill's two loops.

The core's small-signal equations, written one function a stage, with the
ledger's names (doc/ledger.md). Each stage adds its currents to the nodal
equations (G + s C) v = b of the core: a MOS is

    i(d -> s) = gm v_gs + gds v_ds + gmbs v_bs,   Cgs, Cgd, Cgb, Cdb, Csb

with every value taken from the operating point of that device (oprun.py:
block runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner); a
resistor or a MIM is its value at the corner; the wiring is the capacitance
that the simulated netlist puts on each net (the schematic's estimates, or
the extraction). vdd, vss, nbias, pbias, inp, the load's return and the
range lines are AC grounds.

Two loops, as the benches break them:
  outer: broken at inn (inn driven, out loaded): T = -v(out) / v(inn);
  inner: outer loop closed (inn = out), broken where the compensation
         string's end vxc meets vx, by Middlebrook's double injection:
         Tv = -v(vxc)/v(vx), Ti = -i(Vs)/(i(Vs) + 1), T = (Tv Ti - 1)/(Tv + Ti + 2).

The outer loop is also a pole-zero transfer function (`pole_zero`: poles
and zeros of the nodal pencil, and a gain), whose frequency response is
checked against the nodal solve; the closed loop's poles (`closed_loop_poles`)
say whether the buffer is stable at all, apart from any margin reading.

The ledger's closed forms sit beside it (`ledger_forms`):
  UGF_h = gm1 G_out Rc_h / (2 pi CL),  G_out = gm4 + gm_PO / (A2 A3);
  w_c = A2 A3 / (Rc C1) (inner crossover); Rc = R_s + 1/gm_m.
"""

import math

import numpy as np
import scipy.linalg

import oprun

# AC grounds: every supply, bias line, driven input and range line.
GROUND = {"0", "vss", "vdd", "nbias", "pbias", "inp", "ret", "sl", "slb"}


class Nodal:
    """The nodal equations (G + s C) x = b, with voltage sources as extra rows."""

    def __init__(self):
        self.nodes = {}
        self.g, self.c = {}, {}          # (row, col) -> value
        self.sources = []                # (name, p, n)

    def node(self, name):
        if name in GROUND:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def _add(self, mat, r, k, v):
        if r is not None and k is not None:
            mat[(r, k)] = mat.get((r, k), 0.0) + v

    def admittance(self, mat, a, b, y):
        """A two-terminal admittance y between nets a and b (G or C)."""
        a, b = self.node(a), self.node(b)
        for r, k, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            self._add(mat, r, k, sign * y)

    def conductance(self, a, b, g):
        self.admittance(self.g, a, b, g)

    def capacitance(self, a, b, c):
        self.admittance(self.c, a, b, c)

    def vccs(self, out_p, out_n, ctl_p, ctl_n, gm):
        """Current gm (v(ctl_p) - v(ctl_n)) from out_p through the source to out_n."""
        op_, on = self.node(out_p), self.node(out_n)
        cp, cn = self.node(ctl_p), self.node(ctl_n)
        for r, rs in ((op_, 1), (on, -1)):
            for k, ks in ((cp, 1), (cn, -1)):
                self._add(self.g, r, k, rs * ks * gm)

    def mos(self, d, g, s, b, p):
        """One MOS from its operating point p: gm, gds, gmbs; the intrinsic
        charges as BSIM4's capacitance matrix cmat (i(i) = s sum_j C_ij v(j),
        i, j in g d s b) where p has it, else two-terminal cgs, cgd, cgb,
        cdb, csb; overlaps and junctions as two-terminal capacitors."""
        self.vccs(d, s, g, s, p["gm"])
        self.vccs(d, s, b, s, p["gmbs"])
        self.conductance(d, s, p["gds"])
        if "cmat" not in p:
            for a, k, name in ((g, s, "cgs"), (g, d, "cgd"), (g, b, "cgb"),
                               (d, b, "cdb"), (s, b, "csb")):
                self.capacitance(a, k, p[name])
            return
        term = {"g": self.node(g), "d": self.node(d), "s": self.node(s), "b": self.node(b)}
        for (i, j), c in p["cmat"].items():
            self._add(self.c, term[i], term[j], c)
        for a, k, name in ((g, s, "cgso"), (g, d, "cgdo"), (g, b, "cgbo"),
                           (d, b, "capbd"), (s, b, "capbs")):
            self.capacitance(a, k, p[name])

    def vsource(self, name, p, n):
        """A voltage source from n to p (v(p) - v(n) = its value); its current
        flows from p through the source to n."""
        self.node(p), self.node(n)
        self.sources.append((name, p, n))

    def matrices(self):
        """G, C of the whole system (nodes, then one row a voltage source)."""
        n = len(self.nodes)
        size = n + len(self.sources)
        G = np.zeros((size, size))
        C = np.zeros((size, size))
        for (r, k), v in self.g.items():
            G[r, k] += v
        for (r, k), v in self.c.items():
            C[r, k] += v
        for j, (_, p, m) in enumerate(self.sources):
            row = n + j
            for node, sign in ((self.node(p), 1), (self.node(m), -1)):
                if node is not None:
                    G[row, node] += sign        # the source's voltage
                    G[node, row] += sign        # its current leaves p, enters n
        return G, C

    def index(self, name):
        if name in GROUND:
            raise KeyError(f"{name} is an AC ground")
        return self.nodes[name]

    def source_index(self, name):
        for j, (src, _, _) in enumerate(self.sources):
            if src == name:
                return len(self.nodes) + j
        raise KeyError(name)


# ---------------------------------------------------------------------------
# The stages. op: device -> parameters; pas: passives at the corner.

def input_stage(net, op, pas, inn, inp="inp"):
    """nfet_01v8_lvt pair (gm1), NMOS tail, degenerated pfet_01v8_lvt mirror
    (each device on its own well at its source s3, s4, over Rs3, Rs4 from
    vdd), its diode at vx: current into vx is taken off v1, the inverting
    current buffer, whose face at vx is 1/gm_m + Rs. inp is an AC ground
    unless the closed loop is driven (`inp` then names a driven node)."""
    net.mos("v1", inp, "tail", "vss", op["m1"])
    net.mos("vx", inn, "tail", "vss", op["m2"])
    net.mos("tail", "nbias", "vss", "vss", op["mt"])
    net.mos("vx", "vx", "s4", "s4", op["m4"])
    net.mos("v1", "vx", "s3", "s3", op["m3"])
    net.conductance("vdd", "s4", 1 / pas["rs4"])
    net.conductance("vdd", "s3", 1 / pas["rs3"])


def stage2(net, op, pas):
    """PMOS common source (gm2, gate v1) into its NMOS load; the Rz-Cz shunt
    from v2 to v3 sets R2 = Rz / (1 + A3) above its zero; the C1 trim MIM
    on v1."""
    net.mos("v2", "v1", "vdd", "vdd", op["p2"])
    net.mos("v2", "nbias", "vss", "vss", op["n2l"])
    net.conductance("v2", "z2", 1 / pas["rz"])
    net.capacitance("z2", "v3", pas["cz"])
    net.capacitance("vdd", "v1", pas["c1"])


def stage3(net, op):
    """NMOS common source (gm3, gate v2) into the diode (gm_d) and P3's source:
    v3 = -gm3 v2 / gm_d, A3 = gm3 / gm_d. The v3 clamp (a follower from vdd,
    its gate vb from a replica of the diode's level vm) is off at every
    operating point and adds only its capacitances."""
    net.mos("v3", "pbias", "vdd", "vdd", op["p3"])
    net.mos("v3", "v2", "vss", "vss", op["n3"])
    net.mos("v3", "v3", "vss", "vss", op["nd"])
    net.mos("vb", "pbias", "vdd", "vdd", op["pcl"])
    net.mos("vb", "vb", "vm", "vss", op["ncl"])
    net.mos("vm", "vm", "vss", "vss", op["ndr"])
    net.mos("vdd", "vb", "v3", "vss", op["mcl"])


def output_stage(net, op):
    """Push-pull: PMOS gate v1 (gm_PO, the feedforward path), NMOS gate v3 (gm4)."""
    net.mos("out", "v1", "vdd", "vdd", op["po"])
    net.mos("out", "v3", "vss", "vss", op["no"])


def comp(net, op, pas, end):
    """CSMC (stacked: a cap_mim_m3_1 and a cap_mim_m3_2 in parallel) from v3
    to vc, four shorted segments vc -> r4 and the kept one r4 -> end, the TG
    across the four (on in the light range: its channel conductance is in
    its operating point)."""
    net.capacitance("vc", "v3", pas["csmc1"] + pas["csmc2"])
    chain = ["vc", "r1", "r2", "r3", "r4"]
    for a, b in zip(chain, chain[1:]):
        net.conductance(a, b, 1 / pas["rseg"])
    net.conductance("r4", end, 1 / pas["rkept"])
    net.mos("vc", "sl", "r4", "vss", op["tn"])
    net.mos("vc", "slb", "r4", "vdd", op["tp"])


def wiring(net, wires, end, inn):
    """The netlist's capacitors between the core's nets: [(a, b, farads)];
    vxc is the string's end, inn the pair's other gate."""
    for a, b, c in wires:
        net.capacitance(oprun.model_node(a, end, inn), oprun.model_node(b, end, inn), c)


def load(net, cl, rl=20e3):
    net.conductance("out", "ret", 1 / rl)
    net.capacitance("out", "vss", cl)


def core(op, pas, wires, cl, inn, end, inp="inp"):
    net = Nodal()
    input_stage(net, op, pas, inn, inp)
    stage2(net, op, pas)
    stage3(net, op)
    output_stage(net, op)
    comp(net, op, pas, end)
    wiring(net, wires, end, inn)
    load(net, cl)
    return net


# ---------------------------------------------------------------------------
# Loop gains

def _solve(G, C, b, f):
    """x(f) for (G + j 2 pi f C) x = b, one column a frequency."""
    out = np.empty((G.shape[0], len(f)), dtype=complex)
    for i, fi in enumerate(f):
        out[:, i] = np.linalg.solve(G + 2j * math.pi * fi * C, b)
    return out


def outer_net(op, pas, wires, cl):
    net = core(op, pas, wires, cl, inn="inn", end="vx")
    net.vsource("vt", "inn", "0")
    return net


def outer_loop(op, pas, wires, cl, f):
    """T = -v(out)/v(inn), inn driven by 1 V."""
    net = outer_net(op, pas, wires, cl)
    G, C, b, _ = _pencil(net, "vt", -1.0)
    return -_solve(G, C, b, f)[net.index("out")]


def inner_net(op, pas, wires, cl):
    net = core(op, pas, wires, cl, inn="out", end="vxc")
    net.vsource("vs", "vxc", "vx")
    return net


def inner_loop(op, pas, wires, cl, f):
    """Middlebrook's double injection at vx / vxc, as the inner_* benches."""
    return double_injection(inner_net(op, pas, wires, cl), "vs", "vxc", "vx", f)


def double_injection(net, source, b_side, a_side, f):
    """Loop gain at a break held by the voltage source `source` from a_side
    to b_side (v(b) - v(a) = Vs): run 1, Vs = 1: Tv = -v(b)/v(a); run 2,
    1 A into a_side: Ti = -i(Vs)/(i(Vs) + 1); T = (Tv Ti - 1)/(Tv + Ti + 2)."""
    G, C = net.matrices()
    ks, ka, kb = net.source_index(source), net.index(a_side), net.index(b_side)
    b = np.zeros(G.shape[0])
    b[ks] = 1.0
    x = _solve(G, C, b, f)
    tv = -x[kb] / x[ka]
    b = np.zeros(G.shape[0])
    b[ka] = 1.0
    x = _solve(G, C, b, f)
    ivs = x[ks]
    ti = -ivs / (ivs + 1)
    return (tv * ti - 1) / (tv + ti + 2)


def closed_loop_poles(op, pas, wires, cl):
    """Poles of the whole buffer (inn = out, nothing broken), Hz, complex."""
    net = core(op, pas, wires, cl, inn="out", end="vx")
    G, C = net.matrices()
    return _finite_eig(G, C)


def _finite_eig(G, C, fmax=1e13):
    # rows and columns scaled alike (which leaves the eigenvalues as they
    # are) so that conductances of 1e-12 S and capacitances of 1e-15 F at
    # 100 MHz sit on one scale
    w0 = 2 * math.pi * 1e8
    size = np.abs(G) + w0 * np.abs(C)
    d = 1 / np.sqrt(np.maximum(size.max(axis=1), 1e-30))
    e = 1 / np.sqrt(np.maximum(size.max(axis=0), 1e-30))
    G, C = d[:, None] * G * e[None, :], d[:, None] * C * e[None, :]
    s = scipy.linalg.eigvals(-G, C)
    s = s[np.isfinite(s)]
    s = s[np.abs(s) < 2 * math.pi * fmax]
    return np.sort_complex(s / (2 * math.pi))


def _pencil(net, source, out_sign):
    """The net's G and C, b: its source `source` driven with 1, e: out read
    with `out_sign` (the loop gain T = -v(out) / v(vt) at the break)."""
    G, C = net.matrices()
    b = np.zeros(G.shape[0])
    b[net.source_index(source)] = 1.0
    e = np.zeros(G.shape[0])
    e[net.index("out")] = out_sign
    return G, C, b, e


def _bordered_zeros(G, C, b, e):
    """Zeros (Hz) of e (G + sC)^-1 b: the finite eigenvalues of the bordered
    pencil [[G + sC, b], [e, 0]]."""
    n = G.shape[0]
    Gb = np.block([[G, b[:, None]], [e[None, :], np.zeros((1, 1))]])
    Cb = np.block([[C, np.zeros((n, 1))], [np.zeros((1, n + 1))]])
    return _finite_eig(Gb, Cb)


def pole_zero(op, pas, wires, cl, f):
    """Outer loop T(s) as zeros, poles (Hz) and gain: the zeros are those of
    the bordered pencil [[G + sC, b], [e_out, 0]]. Checked against the nodal
    solve over f (a zpk that misses it by more than 1 % raises)."""
    net = outer_net(op, pas, wires, cl)
    G, C, b, e = _pencil(net, "vt", -1.0)
    poles = _finite_eig(G, C)
    zeros = _bordered_zeros(G, C, b, e)
    T = outer_loop(op, pas, wires, cl, f)
    zpk = _zpk_response(zeros, poles, 1.0, f)
    k = T[0] / zpk[0]
    err = np.max(np.abs(k * zpk - T) / np.abs(T))
    if not err < 0.01:
        raise ArithmeticError(f"pole-zero form misses the nodal solve by {err:.2%}")
    return zeros, poles, k


def _zpk_response(z, p, k, f):
    s = 2j * math.pi * np.asarray(f)
    num = np.prod([s / (2 * math.pi) - zi for zi in z], axis=0) if len(z) else 1.0
    den = np.prod([s / (2 * math.pi) - pi for pi in p], axis=0)
    return k * num / den


# ---------------------------------------------------------------------------
# The closed loop and its step: settling records that transistor runs
# cannot afford. Small signal about the final operating point: slewing (the
# tail's current into CSMC on a large step) is not in it, so the record is
# the linear part of the settling, whose slow end is the doublet.

def closed_net(op, pas, wires, cl):
    """The buffer at unity gain (inn = out), its input vin driven."""
    net = core(op, pas, wires, cl, inn="out", end="vx", inp="vin")
    net.vsource("vi", "vin", "0")
    return net


def closed_loop_modes(op, pas, wires, cl):
    """H(s) = v(out)/v(vin) of the closed loop as modes,
    H(s) = d + sum_i r_i / (s - p_i), p_i in rad/s, from the generalized
    eigenvectors of the pencil (G + s C), and its zeros (rad/s, from the
    bordered pencil as in pole_zero). Returns {p, r, d, h0, z}, h0 = H(0).
    Checked against the nodal solve from 1 Hz to 1 GHz (1 %)."""
    net = closed_net(op, pas, wires, cl)
    G, C, b, e = _pencil(net, "vi", 1.0)
    lam, wl, vr = scipy.linalg.eig(-G, C, left=True, right=True)
    keep = np.flatnonzero(np.isfinite(lam) & (np.abs(lam) < 2 * math.pi * 1e13))
    p = lam[keep]
    r = np.array([(e @ vr[:, k]) * (wl[:, k].conj() @ b) / (wl[:, k].conj() @ C @ vr[:, k])
                  for k in keep])
    h0 = float(np.linalg.solve(G, b)[net.index("out")])
    f = np.logspace(0, 9, 181)
    h = _solve(G, C, b, f)[net.index("out")]
    d = h0 + np.sum(r / p)                       # H(0) = d - sum r/p
    fit = d + np.sum(r[:, None] / (2j * math.pi * f[None, :] - p[:, None]), axis=0)
    err = np.max(np.abs(fit - h) / np.abs(h))
    if not err < 0.01:
        raise ArithmeticError(f"modal form misses the closed loop's nodal solve by {err:.2%}")
    z = 2 * math.pi * _bordered_zeros(G, C, b, e)
    return {"p": p, "r": r, "d": float(d.real), "h0": h0, "z": z}


def step_error(modes, t, step=0.4, rise=20e-9):
    """out - final, volts, after an input step of `step` volts with a linear
    edge of `rise` seconds (as the settle bench's source), t from the edge's
    start: the step's response s(t) = h0 + sum (r/p) e^{pt}, integrated over
    the edge."""
    p, r, h0 = modes["p"], modes["r"], modes["h0"]
    t = np.asarray(t, dtype=float)

    def ramp_integral(tt):
        # integral of the unit step's response from 0 to tt (0 before 0)
        tt = np.maximum(tt, 0.0)
        x = h0 * tt + np.sum((r / p ** 2)[:, None] * np.expm1(p[:, None] * tt[None, :]), axis=0)
        return x.real

    y = (ramp_integral(t) - ramp_integral(t - rise)) / rise
    return step * (y - h0)


def settle_time(t, err, band):
    """The last time |err| leaves the band (0 if it never does); a record
    that ends outside the band raises."""
    out = np.flatnonzero(np.abs(err) > band)
    if not len(out):
        return 0.0
    if out[-1] == len(t) - 1:
        raise ArithmeticError(f"the record ends outside +-{band:g} V: make it longer")
    return float(t[out[-1] + 1])


def doublets(modes, fmax=2e6):
    """The closed loop's slow real poles (under fmax), each beside its
    nearest zero: a pole-zero doublet leaves in out - final a tail
    (r/p) e^{pt} of the unit step, of time constant -1/p; amp is its value
    at t = 0 as a share of the step, r/(p h0): negative when the zero
    sits above the pole (the output creeps up to its final value),
    positive when below (it comes down to it). The compensation's zero
    against RL' CL is among them. Slowest first:
    [{f_pole_hz, f_zero_hz, tau_s, amp}]."""
    p, r, h0, z = modes["p"], modes["r"], modes["h0"], modes["z"]
    out = []
    for k in np.argsort(np.abs(p)):
        amp = float((r[k] / p[k]).real / h0)
        if abs(p[k]) > 2 * math.pi * fmax or abs(amp) < 1e-6 or abs(p[k].imag) > 1e-3 * abs(p[k]):
            continue
        zk = z[np.argmin(np.abs(np.abs(z) - abs(p[k])))] if len(z) else math.nan
        out.append({"f_pole_hz": abs(p[k]) / (2 * math.pi), "f_zero_hz": abs(zk) / (2 * math.pi),
                    "tau_s": -1 / p[k].real, "amp": amp})
    if not out:
        raise ArithmeticError("the closed loop has no slow real pole with a residue")
    return out


# ---------------------------------------------------------------------------
# The ledger's closed forms, for the ledger's table beside the nodal model

def ledger_forms(op, pas, wires, cl, heavy):
    gm1 = op["m1"]["gm"]
    # the mirror's face at vx: 1/gm_m + Rs4
    z_m = 1 / op["m4"]["gm"] + pas["rs4"]
    r_tg = 1 / (op["tn"]["gds"] + op["tp"]["gds"])
    short = 4 * pas["rseg"]
    rs = (short if heavy else 1 / (1 / short + 1 / r_tg)) + pas["rkept"]
    rc = rs + z_m
    a3 = op["n3"]["gm"] / (op["nd"]["gm"] + op["nd"]["gds"] + op["n3"]["gds"] + op["p3"]["gds"])
    a2 = op["p2"]["gm"] * pas["rz"] / (1 + a3)       # above the shunt's zero
    g_out = op["no"]["gm"] + op["po"]["gm"] / (a2 * a3)
    c1 = (pas["c1"] + sum(c for a, b, c in wires if "v1" in (a, b)) + op["p2"]["cgs"] + op["po"]["cgs"]
          + op["p2"]["cgd"] + op["po"]["cgd"] + op["m3"]["cdb"] + op["m1"]["cdb"])
    csmc = pas["csmc1"] + pas["csmc2"]
    return {
        "rc_kohm": rc / 1e3, "rho": 1 / (z_m * gm1), "a2": a2, "a3": a3,
        "g_out_us": g_out * 1e6, "c1_ff": c1 * 1e15,
        "ugf_est_mhz": gm1 * g_out * rc / (2 * math.pi * cl) / 1e6,
        "wc_mhz": a2 * a3 / (rc * c1) / (2 * math.pi) / 1e6,
        "tau_us": csmc * rc * 1e6,
    }
