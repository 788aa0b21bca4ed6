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

Three ranges, each an operating point of the same core: heavy (the string's
four segments in), light (the TG across them on), bare (the light string,
and the internal load on out switched in). The bare load (`bare_load`,
cells/ensmill_bare.spice) is in every range; its switch's operating point
sets its state:

    Z_bare(s) = R_b + 1/(s C_b) + 1/(g_sw + s C_nb)

R_b the resistor and C_b the stacked MIM (lone instances at the corner),
g_sw the switch's conductance (on: 1/R_on, the switch alone with its gate
at vdd and 1 mV across, which holds the model's drain and source
resistances that its op's gds leaves out; off: the op's gds, its leak),
C_nb nb's own capacitance (the switch's drain: its junction, overlap and
intrinsic part; the bottom plate where the netlist has it). On, the load is
R_b + R_on in series with C_b (R_on shunts C_nb); off, the leak (a pole
at 0.23 Hz at tt that out does not see) is left out and nb, reached by
capacitors alone, is eliminated: R_b and C_b in series with C_nb
(`bare_forms`): 9.5 fF at tt on the schematic core, 124 fF on the
extraction, whose nb carries the bottom plates (model bench,
model_bare_off_c_ff).

Two loops, as the benches break them:
  outer: broken at inn (inn driven, out loaded): T = -v(out) / v(inn);
  inner: outer loop closed (inn = out), broken where the compensation
         string's end vxc meets vx, by Middlebrook's double injection:
         Tv = -v(vxc)/v(vx), Ti = -i(Vs)/(i(Vs) + 1), T = (Tv Ti - 1)/(Tv + Ti + 2).

Each loop takes the user's load as rl (20 kOhm to the return, or None: no
resistor, the bare range's least load of 2 pF alone) in parallel with cl.

The outer loop is also a pole-zero transfer function (`pole_zero`: poles
and zeros of the nodal pencil, and a gain), whose frequency response is
checked against the nodal solve; the closed loop's poles (`closed_loop_poles`)
say whether the buffer is stable at all, apart from any margin reading.

The ledger's closed forms sit beside it (`ledger_forms`):
  UGF_h = gm1 G_out Rc_h / (2 pi CL),  G_out = gm4 + gm_PO / (A2 A3),
  CL with the bare load's series C beside it;
  w_c = A2 A3 / (Rc C1) (inner crossover); Rc = R_s + 1/gm_m.
"""

import math

import numpy as np
import scipy.linalg

import oprun

# AC grounds: every supply, bias line, driven input and range line.
GROUND = {"0", "vss", "vdd", "nbias", "pbias", "inp", "ret", "heavy", "bare", "sl", "slb", "sb"}
# the load resistor of the loop benches (20 kOhm to the return)
RL = 20e3


class Nodal:
    """The nodal equations (G + s C) x = b, with voltage sources as extra rows."""

    def __init__(self):
        self.nodes = {}
        self.g, self.c = {}, {}          # (row, col) -> value
        self.sources = []                # (name, p, n)
        self.floating = set()            # nodes of capacitors alone, eliminated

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

    def eliminate(self, name):
        """Mark a node that only capacitors reach (no conductance, no source)
        for elimination: its charge is zero, so v = sum C_k v_k / sum C_k,
        and the node leaves C by Kron reduction, C' = C - c c^T / C_nn, which
        is exact (a capacitive divider)."""
        self.node(name)
        self.floating.add(name)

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
        for k in sorted((self.nodes[x] for x in self.floating), reverse=True):
            if np.any(G[k]) or np.any(G[:, k]) or not C[k, k] > 0:
                raise ArithmeticError(f"node {self._name(k)} is not reached by capacitors alone")
            C = C - np.outer(C[:, k], C[k, :]) / C[k, k]
            G, C = (np.delete(np.delete(x, k, axis=0), k, axis=1) for x in (G, C))
        return G, C

    def _name(self, k):
        return next(x for x, i in self.nodes.items() if i == k)

    def _reduced(self, k):
        """The row of the k-th node or source once the floating nodes are out."""
        return k - sum(self.nodes[x] < k for x in self.floating)

    def index(self, name):
        if name in GROUND:
            raise KeyError(f"{name} is an AC ground")
        if name in self.floating:
            raise KeyError(f"{name} is eliminated")
        return self._reduced(self.nodes[name])

    def source_index(self, name):
        for j, (src, _, _) in enumerate(self.sources):
            if src == name:
                return self._reduced(len(self.nodes) + j)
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


def switch_on(p, pas):
    """The bare load's switch is on when its channel (vds = 0: the op's gds
    is its conductance) is of the order of the resistor beside it: R_sw
    under 1000 R_b. On it is 48 to 76 Ohm (ff_cold, tt); off, its leak is
    50 GOhm at tt."""
    return p["gds"] * pas["rb"] > 1e-3


def bare_load(net, op, pas):
    """The bare range's internal load on out (ensmill_bare): XRB from out to
    a, the stacked MIM (cap_mim_m3_1 and cap_mim_m3_2 in parallel) from a
    to nb, the switch XSW from nb to vss, its gate sel_bare (sb, an AC
    ground), from its operating point: on in the bare range, off in the
    others. Off, its leak (50 GOhm at tt: a pole at 0.23 Hz on C_b + C_nb,
    which out does not see) is left out and nb, reached by capacitors
    alone, is eliminated: out sees R_b and C_b in series with C_nb."""
    p = op["sw"]
    net.conductance("out", "a", 1 / pas["rb"])
    net.capacitance("a", "nb", pas["cb1"] + pas["cb2"])
    if switch_on(p, pas):
        net.mos("nb", "sb", "vss", "vss", dict(p, gds=1 / pas["ron"]))
    else:
        net.mos("nb", "sb", "vss", "vss", dict(p, gm=0.0, gds=0.0, gmbs=0.0))
        net.eliminate("nb")


def switch_node_capacitance(p):
    """nb's capacitance to AC ground from the switch alone (its gate, source
    and bulk all AC grounds): the drain's intrinsic C_dd, its gate overlap
    and its junction."""
    return p["cmat"][("d", "d")] + p["cgdo"] + p["capbd"] if "cmat" in p else p["cgd"] + p["cdb"]


def bare_forms(op, pas, wires):
    """The bare load's closed form: R_b, g_sw, C_b, C_nb (the switch's
    drain, and the netlist's capacitors from nb to a rail), and from them
    the series R and C that out sees below 1/(2 pi R_on C_nb): on, R_b +
    R_on and C_b; off, R_b and C_b C_nb / (C_b + C_nb)."""
    p = op["sw"]
    cnb = switch_node_capacitance(p) + sum(
        c for a, b, c in wires
        if {oprun.model_node(a, "vx", "inn"), oprun.model_node(b, "vx", "inn")} == {"nb", "vss"})
    cb = pas["cb1"] + pas["cb2"]
    on = switch_on(p, pas)
    g = 1 / pas["ron"] if on else p["gds"]
    return {"rb": pas["rb"], "g_sw": g, "cb": cb, "cnb": cnb, "on": on,
            "r_series": pas["rb"] + (1 / g if on else 0.0),
            "c_series": cb if on else cb * cnb / (cb + cnb)}


def bare_impedance(forms, f):
    """Z_bare(j 2 pi f) = R_b + 1/(s C_b) + 1/(g_sw + s C_nb), ohms."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return forms["rb"] + 1 / (s * forms["cb"]) + 1 / (forms["g_sw"] + s * forms["cnb"])


def wiring(net, wires, end, inn):
    """The netlist's capacitors between the core's nets: [(a, b, farads)];
    vxc is the string's end, inn the pair's other gate."""
    for a, b, c in wires:
        net.capacitance(oprun.model_node(a, end, inn), oprun.model_node(b, end, inn), c)


def load(net, cl, rl=RL):
    """The user's load: rl to the return (None: no resistor) and cl."""
    if rl is not None:
        net.conductance("out", "ret", 1 / rl)
    net.capacitance("out", "vss", cl)


def core(op, pas, wires, cl, inn, end, inp="inp", rl=RL):
    net = Nodal()
    input_stage(net, op, pas, inn, inp)
    stage2(net, op, pas)
    stage3(net, op)
    output_stage(net, op)
    comp(net, op, pas, end)
    bare_load(net, op, pas)
    wiring(net, wires, end, inn)
    load(net, cl, rl)
    return net


# ---------------------------------------------------------------------------
# Loop gains

def _solve(G, C, b, f):
    """x(f) for (G + j 2 pi f C) x = b, one column a frequency (the
    frequencies solved as one stack)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    A = G[None, :, :] + s[:, None, None] * C[None, :, :]
    rhs = np.broadcast_to(np.asarray(b, dtype=complex)[None, :, None], (len(s), len(b), 1))
    return np.linalg.solve(A, rhs)[:, :, 0].T


def outer_net(op, pas, wires, cl, rl=RL):
    net = core(op, pas, wires, cl, inn="inn", end="vx", rl=rl)
    net.vsource("vt", "inn", "0")
    return net


def outer_loop(op, pas, wires, cl, f, rl=RL):
    """T = -v(out)/v(inn), inn driven by 1 V; the load rl (None: none) // cl."""
    net = outer_net(op, pas, wires, cl, rl)
    G, C, b, _ = _pencil(net, "vt", -1.0)
    return -_solve(G, C, b, f)[net.index("out")]


def inner_net(op, pas, wires, cl, rl=RL):
    net = core(op, pas, wires, cl, inn="out", end="vxc", rl=rl)
    net.vsource("vs", "vxc", "vx")
    return net


def inner_loop(op, pas, wires, cl, f, rl=RL):
    """Middlebrook's double injection at vx / vxc, as the inner_* benches."""
    return double_injection(inner_net(op, pas, wires, cl, rl), "vs", "vxc", "vx", f)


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


def closed_loop_poles(op, pas, wires, cl, rl=RL):
    """Poles of the whole buffer (inn = out, nothing broken), Hz, complex."""
    net = core(op, pas, wires, cl, inn="out", end="vx", rl=rl)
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


def pole_zero(op, pas, wires, cl, f, rl=RL):
    """Outer loop T(s) as zeros, poles (Hz) and gain: the zeros are those of
    the bordered pencil [[G + sC, b], [e_out, 0]]. Checked against the nodal
    solve over f (a zpk that misses it by more than 1 % raises)."""
    net = outer_net(op, pas, wires, cl, rl)
    G, C, b, e = _pencil(net, "vt", -1.0)
    poles = _finite_eig(G, C)
    zeros = _bordered_zeros(G, C, b, e)
    T = outer_loop(op, pas, wires, cl, f, rl)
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

def closed_net(op, pas, wires, cl, rl=RL):
    """The buffer at unity gain (inn = out), its input vin driven."""
    net = core(op, pas, wires, cl, inn="out", end="vx", inp="vin", rl=rl)
    net.vsource("vi", "vin", "0")
    return net


def closed_loop_modes(op, pas, wires, cl, rl=RL):
    """H(s) = v(out)/v(vin) of the closed loop as modes,
    H(s) = d + sum_i r_i / (s - p_i), p_i in rad/s, from the generalized
    eigenvectors of the pencil (G + s C), and its zeros (rad/s, from the
    bordered pencil as in pole_zero). Returns {p, r, d, h0, z}, h0 = H(0).
    Checked against the nodal solve from 1 Hz to 1 GHz (1 %)."""
    net = closed_net(op, pas, wires, cl, rl)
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


# A conjugate pair whose imaginary part is under this share of its real part
# (damping ratio over 0.97, Q under 0.52) is one real tail over the
# settling: e^{sigma t} cos(omega t) stays within 3 % of e^{sigma t} until
# t = 1/|sigma|. Two slow poles that meet split so (the light and bare
# ranges at 1.2 V in: 0.05 to 0.12 at tt and ff_cold).
NEAR_REAL = 0.25


def doublets(modes, fmax=2e6):
    """The closed loop's slow real poles (under fmax), each beside its
    nearest zero: a pole-zero doublet leaves in out - final a tail
    (r/p) e^{pt} of the unit step, of time constant -1/p; amp is its value
    at t = 0 as a share of the step, r/(p h0): negative when the zero
    sits above the pole (the output creeps up to its final value),
    positive when below (it comes down to it). Two slow poles that meet
    split into a nearly real conjugate pair (|Im p| < NEAR_REAL |Re p|):
    the pair is one doublet, of time constant -1/Re p and amp the pair's
    sum, 2 Re(r/p) / h0. The compensation's zero against RL' CL is among
    them. Slowest first: [{f_pole_hz, f_zero_hz, tau_s, amp}]."""
    p, r, h0, z = modes["p"], modes["r"], modes["h0"], modes["z"]
    out = []
    for k in np.argsort(np.abs(p)):
        real = abs(p[k].imag) <= 1e-3 * abs(p[k])
        pair = not real and abs(p[k].imag) < NEAR_REAL * abs(p[k].real)
        if pair and p[k].imag < 0:
            continue        # its conjugate, above, stands for both
        amp = float((r[k] / p[k]).real / h0) * (2 if pair else 1)
        if abs(p[k]) > 2 * math.pi * fmax or abs(amp) < 1e-6 or not (real or pair):
            continue
        zk = z[np.argmin(np.abs(np.abs(z) - abs(p[k])))] if len(z) else math.nan
        out.append({"f_pole_hz": abs(p[k]) / (2 * math.pi), "f_zero_hz": abs(zk) / (2 * math.pi),
                    "tau_s": -1 / p[k].real, "amp": amp})
    if not out:
        raise ArithmeticError("the closed loop has no slow real pole (or nearly real pair) with a residue")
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
    # the load below the bare load's own corner: cl and its series C (on:
    # C_b; off: C_b in series with C_nb, a few fF)
    cl_eff = cl + bare_forms(op, pas, wires)["c_series"]
    return {
        "rc_kohm": rc / 1e3, "rho": 1 / (z_m * gm1), "a2": a2, "a3": a3,
        "g_out_us": g_out * 1e6, "c1_ff": c1 * 1e15,
        "ugf_est_mhz": gm1 * g_out * rc / (2 * math.pi * cl_eff) / 1e6,
        "wc_mhz": a2 * a3 / (rc * c1) / (2 * math.pi) / 1e6,
        "tau_us": csmc * rc * 1e6,
    }
