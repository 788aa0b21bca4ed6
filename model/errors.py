#!/usr/bin/env python3
"""errors: the model's offset and noise parts, at one corner.

Both parts work at the model's operating point (model/oprun.py): heavy
range, inp = 1.0 V, the 20 kOhm load returned to 0.9 V (case v09_1v0).

Offset (`offset`). Each block alone, in a fixture of ideal sources set from
the op run (its node voltages and currents), with mismatch switched on
(a copy of $SIGNOFF_HEADER with MC_MM_SWITCH=1 and a fixed `.option seed`),
`samples` copies of the fixture in one deck (the copies draw independently:
notes/errors-draws-in-one-deck.md). Each block's error is a current at v1,
the node where the loop balances the input stage (I3 = I1 at DC), referred
to the input by the op run's gm's (no servo):

    pair     d  = (I1 - I2) - (I1 - I2)_op, drains held at v1 and vx
             vos = + d / gm1
    buffer   e3 = I3 - I3_op, M4's diode fed I2_op, M3's drain held at v1
             vos = - e3 / gm1              (= dVt / (Z gm1) for the devices)
    stage 2  e2 = (I_P2 - I_N2L) - (...)_op, v1 and v2 held
             dv1 = e2 / (gm_P2 + g2 gm_PO / (gm4 A3))     (v1 that nulls it;
                   g2 = gds_P2 + gds_N2L, A3 = gm3 / gm_d: v2 follows v3)
             vos = dv1 / A1,  A1 = gm1 / g1,  g1 = gds1 + gds3 / (1 + gm3 Rs3)

with gm1 the pair's (gm_M1 + gm_M2) / 2 and vos = out - inp. The model's
offset: mean = the op run's systematic offset (out - inp) + the sum of the
blocks' sample means; sigma = the root-sum-square of the blocks' sigmas
(sample sigmas, n - 1). Beside it, 40 copies of the whole buffer (the core
as $SIGNOFF_NETLIST holds it, extracted when signoff gives the extraction),
each deck of 4 copies one op with a seed of its own (40 in one deck took
218 s at tt: notes/errors-whole-copies-slow.md). Writes model_offset.csv
(per sample) and model_offset_hist.csv (the histograms).

Noise (`noise`). .noise at 100 kHz (the default sparse solver, not KLU) of
    input stage  pair, tail and the degenerated current buffer (XM1..XM4,
                 XR3, XR4), gates on ideal sources, vx loaded by the heavy
                 compensation branch (CSMC in series with Rc_h, noiseless)
                 to AC ground, v1 held: the short-circuit noise current at v1;
    stage 2      P2 and N2L, v1 and nbias on ideal sources, v2 held: the
                 short-circuit noise current at v2;
    bias         ensmill_bias of the netlist, alone: its noise voltage on
                 nbias and on pbias, and on their sum (for the correlation).
Each is referred to the input through the loop model's nodal equations at
the same op (model/ensmill_model.py, heavy range, 20 kOhm // 100 pF, loop
closed): input-referred = |H(x -> out)| / |H(inp -> out)| times the noise
at x, where x is a current into v1 or v2, or for the bias lines the
currents that their noise drives in the core's devices on them (the
transfer used: nbias a = (gm_MT H_tail + gm_N2L H_v2) / H_inp, pbias
b = (gm_P3 H_v3 + gm_PCL H_vb) / H_inp):

    nbias: gm_MT v_nb drawn from the tail node, gm_N2L v_nb from v2;
    pbias: gm_P3 v_pb and gm_PCL v_pb less into v3 and the clamp's vb.

The shares add as powers; the bias's two lines share their sources (mostly
xb.xmn1), so their cross term is added too:
    e_bias^2 = |a|^2 N + |b|^2 P + 2 Re(a b*) X,  X = (S - N - P) / 2,
with a, b the transfers of nbias and pbias, N, P, S the noise powers on
nbias, pbias and nbias + pbias. Beside it, .noise of the whole buffer on
the deck of benches/noise.py (the core from its blocks' schematics).

Each bias line's gate alone (in `noise`): the model's path to the input,

    tail  |gm_MT H_tail / H_inp|,  N2L  |gm_N2L H_v2 / H_inp|,
    P3    |gm_P3 H_v3 / H_inp|,

beside the transistors: the whole deck with the gates of XMT, XN2L and XP3
each on a net of its own (scratch copies of the blocks' subckts,
split_block), fed from its line through a series source of dc 0, and .ac
at 100 kHz from inp, then from each gate's source alone:
|v(out)/v(gate)| / |v(out)/v(inp)|. Writes model_bias_gains.csv.

Output noise (`output_noise`): the rms over 1 kHz to 10 MHz of the output
noise of the whole buffer, both ranges (heavy: 20 kOhm // 100 pF, the pin
heavy at vdd; light: // 20 pF, heavy at 0), to 0.9 V, inp 1.0 V. The
transistors': the deck of benches/noise.py swept 20 points a decade, the
density's square integrated in ln f (band_rms), held to ngspice's own
onoise_total within 2 %. The model's: the same blocks' .noise swept (the
input stage's vx loaded by each range's Rc: the light range's is the kept
segment and the four shorted by the TG, from its op), through the model's
closed loop of that range (out per unit of each source),

    S_out^2 = |H_v1|^2 i1^2 + |H_v2|^2 i2^2 + |A|^2 N + |B|^2 P + 2 Re(A B*) X,
    A = gm_MT H_tail + gm_N2L H_v2,  B = gm_P3 H_v3 + gm_PCL H_vb,

the devices of stages 3 and out and the compensation string left out (in
the whole buffer's .noise at 100 kHz, tt, all devices but the input stage,
P2, N2L and the bias hold under 1 % of the power). Writes
model_noise_out.csv.

Run alone: SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_DIR=...
build/venv/bin/python model/errors.py  (prints `name = number` lines).
"""

import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ensmill_meas as em        # noqa: E402
import ensmill_model as mdl      # noqa: E402
import oprun                     # noqa: E402
from oprun import OpError        # noqa: E402

RANGE, CASE = "heavy", "v09_1v0"   # inp = 1.0 V, 0.9 V return, heavy range
VIN, VRET = 1.0, 0.9
SEEDS = {"pair": 11, "buffer": 12, "stage2": 13, "whole": 14}
BLOCKS = ("pair", "buffer", "stage2")
F_NOISE = 100e3
CL_HEAVY = 100e-12
RANGE_CL = {"heavy": CL_HEAVY, "light": 20e-12}
# The output noise's band and sweep: 1 kHz to 10 MHz, 20 points a decade
BAND = (1e3, 10e6)
PER_DECADE = 20
SWEEP = f"dec {PER_DECADE} {BAND[0]:g} {BAND[1]:g}"
# The bias lines' gates in the core: line -> (block, instance, the line's net)
GATES = {"tail": ("ensmill_input", "XMT", "nbias"), "n2l": ("ensmill_gain", "XN2L", "nbias"),
         "p3": ("ensmill_gain", "XP3", "pbias")}


# ---------------------------------------------------------------------------
# Statistics (the offset row's arithmetic)

def rss(values):
    """Root-sum-square."""
    return math.sqrt(sum(v * v for v in values))


def row_figure(mean, sigma):
    """The offset row: |mean| + 3 sigma."""
    return abs(mean) + 3 * sigma


def sample_stats(x):
    """(mean, sigma) of a sample, sigma with n - 1."""
    x = np.asarray(x, dtype=float)
    if x.size < 2 or not np.all(np.isfinite(x)):
        raise OpError(f"sample of {x.size} values, or not finite: no sigma")
    return float(np.mean(x)), float(np.std(x, ddof=1))


# ---------------------------------------------------------------------------
# Decks

def mismatch_header(header, work, seed):
    """A copy of the header with mismatch on (MC_MM_SWITCH=1) and a fixed
    seed; returns its path."""
    with open(header) as f:
        text = f.read()
    text, n = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1",
                      text, flags=re.M | re.I)
    if n != 1:
        raise OpError(f"{header}: {n} lines set MC_MM_SWITCH (one expected)")
    text, n = re.subn(r"^\.option\s+seed\s*=\s*\S+", f".option seed={seed}",
                      text, flags=re.M | re.I)
    if n == 0:
        text += f"\n.option seed={seed}\n"
    path = os.path.join(work, f"errors_mm_seed{seed}.spice")
    with open(path, "w") as f:
        f.write(text)
    return path


def schematic_line(block, inst):
    """The instance line `inst` of cells/BLOCK.spice, as fields."""
    path = os.path.join(ROOT, "cells", block + ".spice")
    with open(path) as f:
        for line in f:
            fields = line.split()
            if fields and fields[0].lower() == inst.lower():
                return fields
    raise OpError(f"{inst} not found in {path}")


def placed(fields, nets, tag):
    """The schematic's instance with its nets renamed (nets: schematic net
    -> fixture net) and its name suffixed with `tag`."""
    pins, rest = [], []
    for x in fields[1:]:
        (rest if rest or "=" in x or x.startswith("sky130_fd_pr__") else pins).append(x)
    return " ".join([fields[0] + tag] + [nets[p] for p in pins] + rest)


def _echo(label, expr):
    """Print expr as `LABEL value`; a vector of its own name, so that a
    failed `let` prints no stale value (the literal then fails the parse)."""
    name = "q_" + re.sub(r"\W", "_", label)
    return [f"let {name} = {expr}", f'echo "{label} $&{name}"']


def _op_values(op, nodes):
    try:
        return op[RANGE][CASE], nodes[RANGE][CASE]
    except KeyError as e:
        raise OpError(f"the op run has no {RANGE} {CASE} ({e})") from None


def pair_deck(hdr, v, n):
    """XMT, XM1, XM2 from the schematic; gates inp = 1.0 V, inn = out and
    nbias from the op run; drains held at v1 and vx."""
    lines = ["errors: pair fixtures", f".include {hdr}",
             f"vinp pinp 0 {VIN}", f"vinn pinn 0 {v['out']}", f"vnb pnb 0 {v['nbias']}"]
    for k in range(n):
        t = f"_{k}"
        nets = {"vss": "0", "inp": "pinp", "inn": "pinn", "nbias": "pnb", "tail": "tail" + t,
                "v1": "d1" + t, "vx": "d2" + t}
        lines += [placed(schematic_line("ensmill_input", i), nets, t) for i in ("XMT", "XM1", "XM2")]
        lines += [f"vd1{t} d1{t} 0 {v['v1']}", f"vd2{t} d2{t} 0 {v['vx']}"]
    lines += [".control", "set num_threads=1", "op"]
    for k in range(n):
        lines += _echo(f"E pair {k}", f"i(vd2_{k}) - i(vd1_{k})")   # I1 - I2
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def buffer_deck(hdr, v, i2, vdd, n):
    """XR3, XR4, XM3, XM4 from the schematic; M4's diode at vx fed the op
    run's I2, M3's drain held at v1."""
    lines = ["errors: current buffer fixtures", f".include {hdr}", f"vdd pvdd 0 {vdd}"]
    for k in range(n):
        t = f"_{k}"
        nets = {"vss": "0", "vdd": "pvdd", "vx": "vx" + t, "v1": "d3" + t,
                "s3": "s3" + t, "s4": "s4" + t}
        lines += [placed(schematic_line("ensmill_input", i), nets, t)
                  for i in ("XR4", "XR3", "XM4", "XM3")]
        lines += [f"i2{t} vx{t} 0 {i2}", f"vd3{t} d3{t} 0 {v['v1']}"]
    lines += [".control", "set num_threads=1", "op"]
    for k in range(n):
        lines += _echo(f"E buffer {k}", f"i(vd3_{k})")               # I3
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def stage2_deck(hdr, v, vdd, n):
    """XP2 and XN2L from the schematic; v1 and nbias from the op run, v2 held."""
    lines = ["errors: stage 2 fixtures", f".include {hdr}", f"vdd pvdd 0 {vdd}",
             f"vv1 pv1 0 {v['v1']}", f"vnb pnb 0 {v['nbias']}"]
    for k in range(n):
        t = f"_{k}"
        nets = {"vss": "0", "vdd": "pvdd", "v1": "pv1", "nbias": "pnb", "v2": "d" + t}
        lines += [placed(schematic_line("ensmill_gain", i), nets, t) for i in ("XP2", "XN2L")]
        lines += [f"vd{t} d{t} 0 {v['v2']}"]
    lines += [".control", "set num_threads=1", "op"]
    for k in range(n):
        lines += _echo(f"E stage2 {k}", f"i(vd_{k})")                # I_P2 - I_N2L
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def whole_deck(hdr, netlist, n, nodeset=None):
    """n copies of the whole buffer (cells/ensmill_amp.spice, ensmill.spice
    over the netlist's cells), heavy range (pins heavy at vdd, bare at 0),
    inp = 1.0 V, 20 kOhm to 0.9 V.
    nodeset: {net of copy 0: volts}, given to every copy (the nominal op:
    from it Newton converges at once, where from zero it needs gmin
    stepping, slow on 40 copies); without it, copy 0's op is written to
    errors_whole_nominal.raw."""
    lines = ["errors: whole buffers", f".include {hdr}", f".include {netlist}",
             f".include {ROOT}/cells/ensmill_amp.spice", f".include {ROOT}/cells/ensmill.spice",
             "vdd vdd 0 {vdd}", f"vinp inp 0 {VIN}", f"vret ret 0 {VRET}"]
    for k in range(n):
        lines += [f"xdut_{k} vdd 0 inp out_{k} vdd 0 ensmill", f"rl_{k} out_{k} ret 20k"]
        for net, volts in (nodeset or {}).items():
            lines.append(f".nodeset v({copy_net(net, k)})={volts:.6g}")
    lines += [".control", "set num_threads=1", "op"]
    if nodeset is None:
        lines.append("write errors_whole_nominal.raw")
    for k in range(n):
        lines += _echo(f"E whole {k}", f"v(out_{k}) - v(inp)")
        lines += _echo(f"E nbias {k}", f"v(xdut_{k}.xamp.nbias)")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def copy_net(net, k):
    """Copy 0's net name in copy k."""
    return re.sub(r"^(xdut|out)_0\b", rf"\1_{k}", net)


def read_raw(path):
    """em.read_raw, its RawError (a truncated or garbled file) raised as
    OpError, as every other failed run here."""
    try:
        return em.read_raw(path)
    except em.RawError as e:
        raise OpError(str(e)) from None


def nominal_nodes(path):
    """{net: volts} of copy 0 in the nominal op's raw file (its own nets and
    those below it; device-internal nodes, named with '#', left out)."""
    plot = read_raw(path)
    out = {}
    for name, vec in plot.items():
        m = re.fullmatch(r"v\(((?:xdut_0\.|out_0$)[^#]*)\)", name)
        if m:
            out[m.group(1)] = float(np.real(vec[0]))
    if "xdut_0.xamp.nbias" not in out or not all(map(math.isfinite, out.values())):
        raise OpError(f"{path}: no nominal op of copy 0")
    return out


def parse_draws(stdout, label, n):
    """The n values printed as `E LABEL k value` (k = 0 .. n-1), as an array;
    a missing, repeated, garbled or non-finite value raises OpError."""
    got = {}
    for line in stdout.splitlines():
        f = line.split()
        if len(f) < 2 or f[0] != "E" or f[1] != label:
            continue
        if len(f) != 4:
            raise OpError(f"unparsed line: {line!r}")
        try:
            k, val = int(f[2]), float(f[3])
        except ValueError:
            raise OpError(f"unparsed line: {line!r}") from None
        if k in got or not 0 <= k < n or not math.isfinite(val):
            raise OpError(f"bad or repeated value: {line!r}")
        got[k] = val
    if len(got) != n:
        raise OpError(f"{len(got)} of {n} values of {label} printed")
    return np.array([got[k] for k in range(n)])


# ---------------------------------------------------------------------------
# Offset

def referral(p, v, vdd):
    """The op run's gains that refer each block's error current to the input
    (see the module's equations): volts of input per ampere. Rs3 from the
    op run: its drop over I3, Rs3 = (vdd - v1 - Vsd3) / I3."""
    gm1 = (p["m1"]["gm"] + p["m2"]["gm"]) / 2
    rs3 = (vdd - v["v1"] - p["m3"]["vds"]) / p["m3"]["id"]
    g1 = p["m1"]["gds"] + p["m3"]["gds"] / (1 + p["m3"]["gm"] * rs3)
    a3 = p["n3"]["gm"] / p["nd"]["gm"]
    g2 = p["p2"]["gds"] + p["n2l"]["gds"]
    gm2_eff = p["p2"]["gm"] + g2 * p["po"]["gm"] / (p["no"]["gm"] * a3)
    return {"pair": 1 / gm1, "buffer": -1 / gm1, "stage2": g1 / (gm1 * gm2_eff),
            "a1": gm1 / g1}


def offset(header, netlist, work, op, nodes, samples=40):
    """The model's offset from the block mismatch runs, beside the whole
    buffer's 40 copies; writes work/model_offset.csv (per sample) and
    work/model_offset_hist.csv (the histograms); returns the figures."""
    p, v = _op_values(op, nodes)
    for key in ("v1", "v2", "vx", "out", "nbias"):
        if key not in v:
            raise OpError(f"the op run has no node {key} (oprun.NODES)")
    vdd = _vdd(header)
    gain = referral(p, v, vdd)
    base = {"pair": p["m1"]["id"] - p["m2"]["id"], "buffer": p["m3"]["id"],
            "stage2": p["p2"]["id"] - p["n2l"]["id"]}
    decks = {
        "pair": pair_deck(mismatch_header(header, work, SEEDS["pair"]), v, samples),
        "buffer": buffer_deck(mismatch_header(header, work, SEEDS["buffer"]), v,
                              p["m2"]["id"], vdd, samples),
        "stage2": stage2_deck(mismatch_header(header, work, SEEDS["stage2"]), v, vdd, samples),
    }
    draws = {}
    for block, text in decks.items():
        out = oprun.ngspice(text, work, f"errors_offset_{block}")
        draws[block] = (parse_draws(out, block, samples) - base[block]) * gain[block] * 1e3
    whole, seeds, whole_nominal = whole_offsets(header, netlist, work)
    n_whole = len(whole)

    systematic = (v["out"] - VIN) * 1e3
    stats = {b: sample_stats(draws[b]) for b in BLOCKS}
    mean = systematic + sum(m for m, _ in stats.values())
    sigma = rss([s for _, s in stats.values()])
    w_mean, w_sigma = sample_stats(whole)
    fig = {
        "model_offset_mv": row_figure(mean, sigma),
        "model_offset_sigma_mv": sigma,
        "model_offset_mean_mv": mean,
        "offset_systematic_mv": systematic,
        "offset_pair_sigma_mv": stats["pair"][1],
        "offset_buffer_sigma_mv": stats["buffer"][1],
        "offset_stage2_sigma_mv": stats["stage2"][1],
        "offset_a1": gain["a1"],
        "whole_offset_mv": row_figure(w_mean, w_sigma),
        "whole_offset_sigma_mv": w_sigma,
        "whole_offset_mean_mv": w_mean,
        "whole_offset_systematic_mv": whole_nominal,
    }
    fig["offset_sigma_res_pct"] = (sigma - w_sigma) / w_sigma * 100
    _check(fig)
    with open(os.path.join(work, "model_offset.csv"), "w") as f:
        f.write("# model_offset: written by model/errors.py. Input-referred offset (out - inp, mV), "
                f"heavy range, inp {VIN} V, 20 kOhm to {VRET} V. Each block's draw from its own "
                f"mismatch run (seeds {SEEDS['pair']}, {SEEDS['buffer']}, {SEEDS['stage2']}), "
                f"the model's sum with the systematic offset {systematic:.4f} mV, and the whole "
                f"buffer's copy k (decks of {WHOLE_BATCH} copies, seeds {seeds[0]} to {seeds[-1]}): "
                "independent draws, so a row's model "
                "and whole values are not the same sample.\n")
        f.write("sample,pair_mv,buffer_mv,stage2_mv,model_mv,whole_mv\n")
        for k in range(max(samples, n_whole)):
            cells = [draws[b][k] if k < samples else math.nan for b in BLOCKS]
            model = systematic + sum(cells)
            wv = whole[k] if k < n_whole else math.nan
            f.write(f"{k}," + ",".join(f"{x:.5f}" for x in cells + [model, wv]) + "\n")
    model_values = systematic + sum(draws[b] for b in BLOCKS)
    write_histogram(os.path.join(work, "model_offset_hist.csv"), model_values, whole)
    return fig


def write_histogram(path, model, whole, width=0.5):
    """The offset histograms: counts of the model's per-sample sums and of
    the whole buffers in bins of `width` mV, over both samples' span."""
    lo = math.floor(min(np.min(model), np.min(whole)) / width) * width
    hi = math.ceil(max(np.max(model), np.max(whole)) / width) * width
    edges = np.arange(lo, hi + width / 2, width)
    cm, _ = np.histogram(model, edges)
    cw, _ = np.histogram(whole, edges)
    with open(path, "w") as f:
        f.write("# model_offset_hist: written by model/errors.py. Offset histograms (mV): the model's "
                "per-sample sums (block draws + systematic) and the whole buffers.\n")
        f.write("bin_lo_mv,bin_hi_mv,model_count,whole_count\n")
        for a, b, m, w in zip(edges[:-1], edges[1:], cm, cw):
            f.write(f"{a:.2f},{b:.2f},{m},{w}\n")


WHOLE_COPIES, WHOLE_BATCH = 40, 4


def whole_offsets(header, netlist, work):
    """out - inp (mV) of WHOLE_COPIES whole buffers with mismatch, in decks
    of WHOLE_BATCH copies (ngspice's subcircuit expansion grows faster than
    the copies: 4 copies take 0.6 s each at tt, 40 in one deck 5 s each),
    each deck its own seed; every copy's op starts from the nominal op
    (nodesets). Returns (values, seeds, the nominal copy's value)."""
    out = oprun.ngspice(whole_deck(header, netlist, 1), work, "errors_offset_nominal")
    nominal = parse_draws(out, "whole", 1)[0] * 1e3
    if parse_draws(out, "nbias", 1)[0] < 0.4:
        raise OpError(f"bias off in the nominal whole op; see {work}/errors_offset_nominal.log")
    nodeset = nominal_nodes(os.path.join(work, "errors_whole_nominal.raw"))
    values, seeds = [], []
    for b in range(0, WHOLE_COPIES, WHOLE_BATCH):
        n = min(WHOLE_BATCH, WHOLE_COPIES - b)
        seed = SEEDS["whole"] * 100 + b // WHOLE_BATCH
        name = f"errors_offset_whole{b // WHOLE_BATCH}"
        out = oprun.ngspice(whole_deck(mismatch_header(header, work, seed), netlist, n, nodeset),
                            work, name)
        nb = parse_draws(out, "nbias", n)
        if np.any(nb < 0.4):
            raise OpError(f"bias off in {int(np.sum(nb < 0.4))} whole copies (nbias < 0.4 V); "
                          f"see {work}/{name}.log")
        values += list(parse_draws(out, "whole", n) * 1e3)
        seeds.append(seed)
    return np.array(values), seeds, nominal


def _vdd(header):
    with open(header) as f:
        m = re.search(r"^\.param\s+vdd\s*=\s*([\d.eE+-]+)", f.read(), re.M | re.I)
    if not m:
        raise OpError(f"{header}: no .param vdd")
    return float(m.group(1))


def _check(fig):
    for name, value in fig.items():
        if not math.isfinite(value):
            raise OpError(f"{name} is not finite")


# ---------------------------------------------------------------------------
# Noise

def transfers(op, pas, wires, f=F_NOISE, cl=CL_HEAVY, rng=RANGE):
    """The loop model's closed-loop transfers to out at f (range rng, heavy
    by default, inn = out, nothing broken): 'inp' the input's (V/V, through
    M1's gm); 'v1', 'v2', 'v3', 'vb', 'tail' a current of 1 A into that node
    (V/A)."""
    p = op[rng][CASE]
    net = mdl.core(p, pas, wires, cl, inn="out", end="vx")
    # inp is an AC ground of the model: its drive is M1's gm from a source
    net.vccs("v1", "tail", "vin", "0", p["m1"]["gm"])
    net.vsource("vs", "vin", "0")
    G, C = net.matrices()
    A = G + 2j * math.pi * f * C
    out = {}
    b = np.zeros(G.shape[0])
    b[net.source_index("vs")] = 1.0
    out["inp"] = np.linalg.solve(A, b)[net.index("out")]
    for node in ("v1", "v2", "v3", "vb", "tail"):
        b = np.zeros(G.shape[0])
        b[net.index(node)] = 1.0          # 1 A into the node
        out[node] = np.linalg.solve(A, b)[net.index("out")]
    return out


def refer(h_node, h_inp):
    """Input-referred V per unit of the source at a node: |h_node / h_inp|."""
    if h_inp == 0 or not np.isfinite(h_inp):
        raise OpError("the model's gain from inp to out is zero or not finite")
    return abs(h_node / h_inp)


def bias_power(a, b, n2, p2, s2):
    """Input-referred power of the bias from its two lines' powers on nbias
    (n2), pbias (p2) and nbias + pbias (s2): a and b are the lines' complex
    transfers to the input; the cross power X = (s2 - n2 - p2) / 2."""
    x = (s2 - n2 - p2) / 2
    return abs(a) ** 2 * n2 + abs(b) ** 2 * p2 + 2 * (a * np.conj(b)).real * x


NOISE_CONTROL = """.control
set num_threads=1
op
* default solver (sparse): not KLU for .noise
{runs}
.endc
.end
"""


def _noise_runs(outputs, source, sweep=None):
    """A .noise for each output, each written to NAME.raw: at F_NOISE alone
    (sweep None), or over `sweep` (e.g. SWEEP), whose integrated noise
    (onoise_total of the second plot) is printed as `E total_NAME 0 value`."""
    out = []
    for k, (name, expr) in enumerate(outputs):
        if sweep is None:
            # pts_per_summary 1: each device's share is kept in the plot
            out += [f"noise {expr} {source} lin 1 {F_NOISE:g} {F_NOISE:g} 1",
                    f"setplot noise{2 * k + 1}", f"write {name}.raw"]
        else:
            out += [f"noise {expr} {source} {sweep}", f"setplot noise{2 * k + 1}",
                    f"write {name}.raw", f"setplot noise{2 * k + 2}"]
            out += _echo(f"E total_{name} 0", "onoise_total")
    return "\n".join(out)


def input_stage_noise_deck(hdr, v, pas, vdd, rc=None, sweep=None, name="errors_noise_input"):
    """The input stage (XMT, XM1..XM4, XR3, XR4) on ideal sources; vx loaded
    by the compensation branch CSMC + rc (noiseless; default the heavy
    range's Rc_h) to AC ground; v1 held by vd1, whose current is the output
    (h1: 1 V per A)."""
    nets = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "nbias": "nb",
            "v1": "d1", "vx": "vx", "tail": "tail", "s3": "s3", "s4": "s4"}
    lines = ["errors: input stage noise", f".include {hdr}", f"vdd vdd 0 {vdd}",
             f"vinp inp 0 dc {VIN} ac 1", f"vinn inn 0 {v['out']}", f"vnb nb 0 {v['nbias']}"]
    lines += [placed(schematic_line("ensmill_input", i), nets, "")
              for i in ("XMT", "XM1", "XM2", "XR4", "XR3", "XM4", "XM3")]
    if rc is None:
        rc = 4 * pas["rseg"] + pas["rkept"]
    lines += [f"vd1 d1 0 {v['v1']}", "h1 isc 0 vd1 1",
              f"rch vx vc {rc:.6g} noisy=0", f"cch vc vcg {pas['csmc1'] + pas['csmc2']:.6g}",
              f"vcg vcg 0 {v['v3']}"]
    return "\n".join(lines) + "\n" + NOISE_CONTROL.format(
        runs=_noise_runs([(name, "v(isc)")], "vinp", sweep))


def stage2_noise_deck(hdr, v, vdd, sweep=None, name="errors_noise_stage2"):
    """XP2 and XN2L on ideal sources (v1, nbias); v2 held by vd2, whose current
    is the output."""
    nets = {"vdd": "vdd", "vss": "0", "v1": "pv1", "nbias": "nb", "v2": "d2"}
    lines = ["errors: stage 2 noise", f".include {hdr}", f"vdd vdd 0 {vdd}",
             f"vv1 pv1 0 dc {v['v1']} ac 1", f"vnb nb 0 {v['nbias']}"]
    lines += [placed(schematic_line("ensmill_gain", i), nets, "") for i in ("XP2", "XN2L")]
    lines += [f"vd2 d2 0 {v['v2']}", "h2 isc 0 vd2 1"]
    return "\n".join(lines) + "\n" + NOISE_CONTROL.format(
        runs=_noise_runs([(name, "v(isc)")], "vv1", sweep))


def bias_noise_deck(header, netlist, vdd, sweep=None, prefix="errors_noise_"):
    """ensmill_bias of the netlist alone; its noise on nbias, pbias and their
    sum (es = v(nbias) + v(pbias)), written to PREFIX{nbias,pbias,bsum}.raw."""
    lines = ["errors: bias noise", f".include {header}", f".include {netlist}",
             f"vdd vdd 0 dc {vdd} ac 1", "xb vdd 0 nbias pbias ensmill_bias",
             "es sum 0 nbias 0 1", "es2 sumb sum pbias 0 1"]
    runs = _noise_runs([(prefix + "nbias", "v(nbias)"), (prefix + "pbias", "v(pbias)"),
                        (prefix + "bsum", "v(sumb)")], "vdd", sweep)
    runs = "let nb = v(nbias)\necho \"E nbias 0 $&nb\"\n" + runs
    return "\n".join(lines) + "\n" + NOISE_CONTROL.format(runs=runs)


def buffer_sources(vdd_param, rng):
    """The whole buffer's supply, range pins, input (ac 1) and load: 20 kOhm //
    CL to 0.9 V, inp = 1.0 V; heavy range on 100 pF (the pin heavy at vdd) or
    light on 20 pF (heavy at 0); the pin bare at 0 in both."""
    return [f"vdd vdd 0 {vdd_param}", f"vh heavy 0 {vdd_param if rng == 'heavy' else 0}",
            "vbare bare 0 0",
            f"vinp inp 0 dc {VIN} ac 1", "rl out ret 20k",
            f"cl out ret {RANGE_CL[rng] * 1e12:g}p", f"vret ret 0 {VRET}"]


def whole_noise_deck(header, netlist, vdd_param="{vdd}", rng=RANGE, sweep=None,
                     name="errors_noise_whole"):
    """The deck of benches/noise.py: the core from its blocks' schematics,
    20 kOhm // CL to 0.9 V, inp = 1.0 V; heavy range on 100 pF (the pin
    heavy at vdd) or light on 20 pF (heavy at 0)."""
    lines = ["errors: whole buffer noise", f".include {header}", f".include {netlist}"]
    lines += oprun.buffer_from_blocks(netlist)
    lines += buffer_sources(vdd_param, rng)
    runs = ("let nb = v(nbias)\necho \"E nbias 0 $&nb\"\n"
            + _noise_runs([(name, "v(out)")], "vinp", sweep))
    return "\n".join(lines) + "\n" + NOISE_CONTROL.format(runs=runs)


def read_spectrum(path, names):
    """{name: value at F_NOISE} of the vectors `names` in a noise raw file;
    a missing, empty or non-finite vector raises OpError."""
    plot = read_raw(path)
    out = {}
    for name in names:
        if name not in plot or len(plot[name]) != 1:
            raise OpError(f"{path}: no one-point vector {name}")
        val = float(np.real(plot[name][0]))
        if not math.isfinite(val):
            raise OpError(f"{path}: {name} is not finite")
        out[name] = val
    if "frequency" in plot and abs(plot["frequency"][0].real - F_NOISE) > 1:
        raise OpError(f"{path}: not at {F_NOISE:g} Hz")
    return out


def device_powers(path):
    """{device: output noise power} of a noise raw file written with
    pts_per_summary: a MOS's total is onoise.m.<path>.m<model> (device
    'xg.xp2'), a poly resistor's the sum of onoise_r.<path>.rbody and .rhead
    (device 'xb.xrb')."""
    plot = read_raw(path)
    out = {}
    for name, vec in plot.items():
        parts = name.split(".")
        if parts[:2] == ["onoise", "m"] and len(parts) >= 4 and parts[-1].startswith("m") \
                and parts[-1][1:].startswith("sky130_fd_pr__"):
            dev = ".".join(parts[2:-1])
        elif parts[0] == "onoise_r" and len(parts) >= 3 and parts[-1] in ("rbody", "rhead"):
            dev = ".".join(parts[1:-1])
        else:
            continue
        out[dev] = out.get(dev, 0.0) + float(np.real(vec[0])) ** 2
    if not out:
        raise OpError(f"{path}: no device's noise (pts_per_summary missing?)")
    return out


def power_under(powers, prefixes):
    """Sum of the devices' powers whose path starts with one of prefixes."""
    return sum(v for d, v in powers.items()
               if any(d == p or d.startswith(p + ".") for p in prefixes))


def noise(header, netlist, work, op, nodes, pas, wires):
    """The model's input noise at 100 kHz from the blocks' .noise, referred
    through the loop model; beside it, the whole buffer's .noise. Writes
    work/model_noise.csv; returns the figures (nV/rtHz, %). op, nodes, pas,
    wires: oprun.run's (the fixtures' sources, and the loop model)."""
    p, v = _op_values(op, nodes)
    for key in ("v1", "v2", "v3", "out", "nbias"):
        if key not in v:
            raise OpError(f"the op run has no node {key} (oprun.NODES)")
    vdd = _vdd(header)
    try:
        h = transfers(op, pas, wires)
    except (np.linalg.LinAlgError, KeyError) as e:
        raise OpError(f"the loop model's transfers at {F_NOISE:g} Hz: {e!r}") from None
    runs = {
        "input": input_stage_noise_deck(header, v, pas, vdd),
        "stage2": stage2_noise_deck(header, v, vdd),
        "bias": bias_noise_deck(header, netlist, vdd),
        "whole": whole_noise_deck(header, netlist),
    }
    for name, text in runs.items():
        out = oprun.ngspice(text, work, f"errors_noise_{name}")
        if name in ("bias", "whole"):
            nb = parse_draws(out, "nbias", 1)[0]
            if nb < 0.4:
                raise OpError(f"bias off in the {name} noise run (nbias {nb:.3f} V)")
    spec = "onoise_spectrum"
    i_in = read_spectrum(os.path.join(work, "errors_noise_input.raw"), [spec])[spec]
    i_2 = read_spectrum(os.path.join(work, "errors_noise_stage2.raw"), [spec])[spec]
    n2 = read_spectrum(os.path.join(work, "errors_noise_nbias.raw"), [spec])[spec] ** 2
    p2 = read_spectrum(os.path.join(work, "errors_noise_pbias.raw"), [spec])[spec] ** 2
    s2 = read_spectrum(os.path.join(work, "errors_noise_bsum.raw"), [spec])[spec] ** 2
    whole_path = os.path.join(work, "errors_noise_whole.raw")
    whole = read_spectrum(whole_path, ["inoise_spectrum", spec])

    dev2 = device_powers(whole_path)
    gain = whole[spec] / whole["inoise_spectrum"]      # |out / inp| of the whole buffer
    hin = h["inp"]
    # the bias lines' transfers to the input (complex, V/V)
    a = (p["mt"]["gm"] * h["tail"] + p["n2l"]["gm"] * h["v2"]) / hin
    b = (p["p3"]["gm"] * h["v3"] + p["pcl"]["gm"] * h["vb"]) / hin
    share2 = {
        "input": (i_in * refer(h["v1"], hin)) ** 2,
        "stage2": (i_2 * refer(h["v2"], hin)) ** 2,
        "nbias": abs(a) ** 2 * n2,
        "pbias": abs(b) ** 2 * p2,
    }
    bias2 = bias_power(a, b, n2, p2, s2)
    share2["bias_cross"] = bias2 - share2["nbias"] - share2["pbias"]
    total2 = sum(share2.values())
    if not total2 > 0:
        raise OpError(f"model noise power {total2} is not positive")
    whole_nv = whole["inoise_spectrum"] * 1e9
    fig = {
        "model_noise_nv": math.sqrt(total2) * 1e9,
        "noise_input_nv": math.sqrt(share2["input"]) * 1e9,
        "noise_stage2_nv": math.sqrt(share2["stage2"]) * 1e9,
        "noise_nbias_nv": math.sqrt(share2["nbias"]) * 1e9,
        "noise_pbias_nv": math.sqrt(share2["pbias"]) * 1e9,
        "noise_bias_nv": math.sqrt(max(bias2, 0.0)) * 1e9,
        "noise_bias_pct": float(bias2 / total2 * 100),
        "whole_noise_nv": whole_nv,
        "whole_noise_input_nv": math.sqrt(power_under(dev2, ["xin"])) / gain * 1e9,
        "whole_noise_stage2_nv": math.sqrt(power_under(dev2, ["xg.xp2", "xg.xn2l"])) / gain * 1e9,
        "whole_noise_bias_nv": math.sqrt(power_under(dev2, ["xb"])) / gain * 1e9,
        "whole_noise_bias_pct": power_under(dev2, ["xb"]) / whole[spec] ** 2 * 100,
        "noise_nbias_line_nv": math.sqrt(n2) * 1e9,
        "noise_pbias_line_nv": math.sqrt(p2) * 1e9,
    }
    # each bias line's gate alone, to the input (V/V): the model's paths
    # beside the transistors' .ac with the gates split
    model_gain = {"tail": refer(p["mt"]["gm"] * h["tail"], hin),
                  "n2l": refer(p["n2l"]["gm"] * h["v2"], hin),
                  "p3": refer(p["p3"]["gm"] * h["v3"], hin)}
    tr_gain, tr_out = line_gains(header, netlist, work)
    for line in GATES:
        fig[f"model_gain_{line}_vv"] = model_gain[line]
        fig[f"tr_gain_{line}_vv"] = tr_gain[line]
    fig["noise_res_pct"] = (fig["model_noise_nv"] - whole_nv) / whole_nv * 100
    _check(fig)
    with open(os.path.join(work, "model_noise.csv"), "w") as f:
        f.write(f"# model_noise: written by model/errors.py. Input-referred noise at {F_NOISE:g} Hz, "
                "heavy range, inp 1.0 V, 20 kOhm // 100 pF to 0.9 V: each block's share, "
                "its source and the loop model's referral to the input; the whole buffer's "
                ".noise last.\n")
        f.write("share,source,source_value,referral,nv_rthz,power_pct\n")
        rows = [
            ("input", "i(v1) A/rtHz", i_in, refer(h["v1"], hin), "V/A"),
            ("stage2", "i(v2) A/rtHz", i_2, refer(h["v2"], hin), "V/A"),
            ("nbias", "v(nbias) V/rtHz", math.sqrt(n2), abs(a), "V/V"),
            ("pbias", "v(pbias) V/rtHz", math.sqrt(p2), abs(b), "V/V"),
        ]
        # the bias lines' paths, each alone (V/V to the input)
        for name, g, node, line in (("nbias_tail", p["mt"]["gm"], "tail", "nbias"),
                                    ("nbias_n2l", p["n2l"]["gm"], "v2", "nbias"),
                                    ("pbias_p3", p["p3"]["gm"], "v3", "pbias"),
                                    ("pbias_clamp", p["pcl"]["gm"], "vb", "pbias")):
            ref = refer(g * h[node], hin)
            val = math.sqrt(n2 if line == "nbias" else p2)
            rows.append((name, f"v({line}) V/rtHz", val, ref, "V/V (path alone)"))
        for name, src, val, ref, unit in rows:
            alone = share2.get(name, (val * ref) ** 2)
            pct = f"{share2[name] / total2 * 100:.3f}" if name in share2 else ""
            f.write(f"{name},{src},{val:.5g},{ref:.5g} {unit},{math.sqrt(alone) * 1e9:.4f},{pct}\n")
        f.write(f"bias_cross,2 Re(a b*) X,{(s2 - n2 - p2) / 2:.5g},,"
                f"{math.copysign(math.sqrt(abs(share2['bias_cross'])), share2['bias_cross']) * 1e9:.4f},"
                f"{share2['bias_cross'] / total2 * 100:.3f}\n")
        f.write(f"model,,,,{fig['model_noise_nv']:.4f},100\n")
        f.write(f"whole,inoise_spectrum,,,{whole_nv:.4f},\n")
    with open(os.path.join(work, "model_bias_gains.csv"), "w") as f:
        f.write(f"# model_bias_gains: written by model/errors.py. The gain from each bias line's gate "
                f"to the input at {F_NOISE:g} Hz, heavy range, inp {VIN} V, 20 kOhm // 100 pF to "
                f"{VRET} V: the model's path (gm H_node / H_inp) beside the transistors' .ac of the "
                "whole buffer (core from its blocks' schematics) with that gate alone driven "
                "(errors_gains.sp); tr_out_vv is the transistors' gain to out, |v(out) / v(gate)|.\n")
        f.write("line,gate,net,model_vv,tr_vv,tr_out_vv\n")
        for line, (block, inst, net) in GATES.items():
            f.write(f"{line},{block}.{inst},{net},{model_gain[line]:.5g},{tr_gain[line]:.5g},"
                    f"{tr_out[line]:.5g}\n")
    return fig


# ---------------------------------------------------------------------------
# The bias lines' gains on the transistors

def split_block(block, gates):
    """The subckt of cells/BLOCK.spice renamed BLOCK_gates, each instance of
    gates (instance -> net) with its gate on that net, appended to the
    subckt's ports: a scratch copy for a deck, the cell left as it is."""
    path = os.path.join(ROOT, "cells", block + ".spice")
    want = {k.lower(): v for k, v in gates.items()}
    out, inside, done = [], False, set()
    with open(path) as f:
        for line in f:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            key = fields[0].lower()
            if key == ".subckt" and len(fields) > 1 and fields[1].lower() == block:
                inside = True
                out.append(" ".join([".subckt", block + "_gates"] + fields[2:] + list(gates.values())))
            elif inside and key == ".ends":
                out.append(f".ends {block}_gates")
                break
            elif inside:
                if key in want:
                    if not any("fet" in x.lower() for x in fields if x.startswith("sky130_fd_pr__")):
                        raise OpError(f"{path}: {fields[0]} is not a MOS; its gate cannot be split")
                    fields[2] = want[key]           # d g s b: the gate
                    done.add(key)
                out.append(" ".join(fields))
    if not out or not out[-1].startswith(".ends"):
        raise OpError(f"{path}: no whole subckt {block}")
    missing = [k for k in gates if k.lower() not in done]
    if missing:
        raise OpError(f"{path}: {', '.join(missing)} not found in {block}")
    return out


# the tail device's drain current in the whole deck (its op, after each .ac)
TAIL_ID = "@m.xin.xmt.msky130_fd_pr__nfet_01v8[id]"


def gates_deck(header, netlist, vdd_param="{vdd}"):
    """The whole buffer of whole_noise_deck (heavy range, 20 kOhm // 100 pF to
    0.9 V, inp 1.0 V), with the gates of XMT, XN2L and XP3 each on a net of
    its own, driven from its bias line through a series source vg_LINE (dc 0,
    so the operating point is the buffer's). .ac at F_NOISE from inp alone,
    then from each vg_LINE alone; prints |v(out)| of each (`E out_LINE 0`)
    and the tail's current after each (`E tail_LINE 0`), which must stay the
    op's: each .ac solves its op again."""
    blocks = {}
    for line, (block, inst, _) in GATES.items():
        blocks.setdefault(block, {})[inst] = "g_" + line
    lines = ["errors: whole buffer, the bias lines' gates split", f".include {header}",
             f".include {netlist}"]
    for block, gates in blocks.items():
        lines += split_block(block, gates)
    port = {b: " ".join(g.values()) for b, g in blocks.items()}
    for line in oprun.buffer_from_blocks(netlist):
        name = line.split()[0]
        if name == "xin":
            line = f"xin vdd 0 inp out v1 vx nbias {port['ensmill_input']} ensmill_input_gates"
        elif name == "xg":
            line = f"xg vdd 0 v1 v2 v3 nbias pbias {port['ensmill_gain']} ensmill_gain_gates"
        lines.append(line)
    lines += [f"vg_{line} g_{line} {net} dc 0 ac 0" for line, (_, _, net) in GATES.items()]
    lines += buffer_sources(vdd_param, "heavy")
    ctl = [".control", "set num_threads=1", "op"]
    ctl += _echo("E nbias 0", "v(nbias)") + _echo("E tail_op 0", TAIL_ID)
    ac = f"ac lin 1 {F_NOISE:g} {F_NOISE:g}"
    ctl += [ac] + _echo("E out_inp 0", "mag(v(out))") + _echo("E tail_inp 0", TAIL_ID)
    ctl.append("alter @vinp[acmag] = 0")
    prev = None
    for line in GATES:
        if prev:
            ctl.append(f"alter @vg_{prev}[acmag] = 0")
        ctl += [f"alter @vg_{line}[acmag] = 1", ac]
        ctl += _echo(f"E out_{line} 0", "mag(v(out))") + _echo(f"E tail_{line} 0", TAIL_ID)
        prev = line
    return "\n".join(lines + ctl + [".endc", ".end"]) + "\n"


def line_gains(header, netlist, work):
    """The transistors' gain from each bias line's gate to the input,
    |v(out) / v(gate)| / |v(out) / v(inp)| at F_NOISE (gates_deck), and to
    out alone; ({line: V/V to the input}, {line: V/V to out})."""
    out = oprun.ngspice(gates_deck(header, netlist), work, "errors_gains")
    if parse_draws(out, "nbias", 1)[0] < 0.4:
        raise OpError(f"bias off in the gates' run; see {work}/errors_gains.log")
    tail = parse_draws(out, "tail_op", 1)[0]
    for run in ("inp",) + tuple(GATES):
        t = parse_draws(out, f"tail_{run}", 1)[0]
        if not abs(t - tail) <= 1e-3 * abs(tail):
            raise OpError(f"the tail's current moved from {tail:.4g} to {t:.4g} A in the .ac "
                          f"from {run}; see {work}/errors_gains.log")
    h_inp = parse_draws(out, "out_inp", 1)[0]
    if not h_inp > 0:
        raise OpError(f"the whole buffer's gain from inp is {h_inp}; see {work}/errors_gains.log")
    to_out = {line: parse_draws(out, f"out_{line}", 1)[0] for line in GATES}
    return {line: g / h_inp for line, g in to_out.items()}, to_out


# ---------------------------------------------------------------------------
# The output noise over the band, both ranges

def read_sweep(path, names):
    """(frequency, {name: array}) of the vectors `names` in a swept noise
    raw file; a missing, empty or non-finite vector raises OpError."""
    plot = read_raw(path)
    if "frequency" not in plot or len(plot["frequency"]) < 2:
        raise OpError(f"{path}: no frequency sweep")
    f = np.real(plot["frequency"])
    out = {}
    for name in names:
        if name not in plot or len(plot[name]) != len(f):
            raise OpError(f"{path}: no vector {name} over the sweep")
        out[name] = np.real(plot[name])
        if not np.all(np.isfinite(out[name])):
            raise OpError(f"{path}: {name} is not finite")
    return f, out


def band_rms(f, density):
    """The rms of a noise density (units/rtHz) over the sweep f: the
    integral of density^2 df, by the trapezoid rule in ln f (density^2 f
    against ln f), which follows a log sweep's power laws closely."""
    f = np.asarray(f, dtype=float)
    d2 = np.asarray(density, dtype=float) ** 2
    if f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise OpError("the sweep is not a rising set of positive frequencies")
    y = d2 * f
    return math.sqrt(float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(np.log(f)))))


def model_output_density(op, pas, wires, f, rng, i_in, i_2, n2, p2, s2):
    """The model's output noise density (V/rtHz) at each f of the range rng:
    the block noises (i_in at v1, i_2 at v2, A/rtHz; the bias lines' powers
    n2, p2, s2, V^2/Hz) through the closed loop's transfers to out."""
    p = op[rng][CASE]
    out = np.empty(len(f))
    for k, fk in enumerate(f):
        h = transfers(op, pas, wires, fk, RANGE_CL[rng], rng)
        a = p["mt"]["gm"] * h["tail"] + p["n2l"]["gm"] * h["v2"]
        b = p["p3"]["gm"] * h["v3"] + p["pcl"]["gm"] * h["vb"]
        pw = (abs(h["v1"]) * i_in[k]) ** 2 + (abs(h["v2"]) * i_2[k]) ** 2 \
            + bias_power(a, b, n2[k], p2[k], s2[k])
        if not pw > 0:
            raise OpError(f"the model's output noise power at {fk:g} Hz ({rng}) is {pw}")
        out[k] = math.sqrt(pw)
    return out


def light_rc(op, pas):
    """The light range's compensation resistance: the kept segment and the
    four shorted by the TG (its channel conductance from the op run)."""
    p = op["light"][CASE]
    g_tg = p["tn"]["gds"] + p["tp"]["gds"]
    return pas["rkept"] + 1 / (1 / (4 * pas["rseg"]) + g_tg)


def output_noise(header, netlist, work, op, nodes, pas, wires):
    """The output noise of the whole buffer over BAND, rms, both ranges
    (20 kOhm // 100 pF heavy, // 20 pF light, to 0.9 V, inp 1.0 V): .noise of
    the transistors (the deck of benches/noise.py, swept), beside the model's
    closed loop with the blocks' noises swept as in noise(). Writes
    work/model_noise_out.csv (the spectra); returns the figures (uV rms)."""
    vdd = _vdd(header)
    fig, spectra, freq = {}, {}, None
    totals = {}
    for rng in RANGE_CL:
        name = f"errors_noise_out_{rng}"
        out = oprun.ngspice(whole_noise_deck(header, netlist, rng=rng, sweep=SWEEP, name=name),
                            work, name)
        nb = parse_draws(out, "nbias", 1)[0]
        if nb < 0.4:
            raise OpError(f"bias off in the {rng} output noise run (nbias {nb:.3f} V)")
        f, vec = read_sweep(os.path.join(work, name + ".raw"), ["onoise_spectrum"])
        if freq is None:
            freq = f
        elif len(f) != len(freq) or not np.allclose(f, freq, rtol=1e-9):
            raise OpError(f"{name}.raw: its frequencies are not the heavy run's")
        if abs(f[0] - BAND[0]) > 1e-6 * BAND[0] or abs(f[-1] - BAND[1]) > 1e-6 * BAND[1]:
            raise OpError(f"{name}.raw: the sweep runs {f[0]:g} to {f[-1]:g} Hz, not the band")
        spectra[f"tr_{rng}"] = vec["onoise_spectrum"]
        rms = band_rms(f, vec["onoise_spectrum"])
        total = parse_draws(out, f"total_{name}", 1)[0]
        totals[rng] = total
        if not math.isclose(rms, total, rel_tol=0.02):
            raise OpError(f"{name}: the band's rms {rms:.4g} V is not ngspice's onoise_total "
                          f"{total:.4g} V (2 %)")
        fig[f"noise_out_rms_{rng}_uv"] = rms * 1e6

    # the model: the blocks' noises over the same sweep, each range's fixture
    bias = oprun.ngspice(bias_noise_deck(header, netlist, vdd, SWEEP, "errors_noise_sweep_"),
                         work, "errors_noise_sweep_bias")
    if parse_draws(bias, "nbias", 1)[0] < 0.4:
        raise OpError(f"bias off in the swept bias noise run; see {work}/errors_noise_sweep_bias.log")
    lines = {}
    for key in ("nbias", "pbias", "bsum"):
        f, vec = read_sweep(os.path.join(work, f"errors_noise_sweep_{key}.raw"), ["onoise_spectrum"])
        if len(f) != len(freq) or not np.allclose(f, freq, rtol=1e-9):
            raise OpError(f"errors_noise_sweep_{key}.raw: its frequencies are not the whole run's")
        lines[key] = vec["onoise_spectrum"] ** 2
    for rng in RANGE_CL:
        p, v = op[rng][CASE], nodes[rng][CASE]
        rc = None if rng == "heavy" else light_rc(op, pas)
        cur = {}
        for block, text in (
                ("input", input_stage_noise_deck(header, v, pas, vdd, rc, SWEEP,
                                                 f"errors_noise_sweep_input_{rng}")),
                ("stage2", stage2_noise_deck(header, v, vdd, SWEEP, f"errors_noise_sweep_stage2_{rng}"))):
            name = f"errors_noise_sweep_{block}_{rng}"
            oprun.ngspice(text, work, name)
            f, vec = read_sweep(os.path.join(work, name + ".raw"), ["onoise_spectrum"])
            if len(f) != len(freq) or not np.allclose(f, freq, rtol=1e-9):
                raise OpError(f"{name}.raw: its frequencies are not the whole run's")
            cur[block] = vec["onoise_spectrum"]
        try:
            dens = model_output_density(op, pas, wires, freq, rng, cur["input"], cur["stage2"],
                                        lines["nbias"], lines["pbias"], lines["bsum"])
        except (np.linalg.LinAlgError, KeyError) as e:
            raise OpError(f"the loop model's transfers over the band ({rng}): {e!r}") from None
        spectra[f"model_{rng}"] = dens
        fig[f"model_noise_out_rms_{rng}_uv"] = band_rms(freq, dens) * 1e6
        fig[f"noise_out_res_{rng}_pct"] = (fig[f"model_noise_out_rms_{rng}_uv"]
                                           / fig[f"noise_out_rms_{rng}_uv"] - 1) * 100
    _check(fig)
    cols = ["tr_heavy", "tr_light", "model_heavy", "model_light"]
    with open(os.path.join(work, "model_noise_out.csv"), "w") as f:
        f.write(f"# model_noise_out: written by model/errors.py. Output noise density (nV/rtHz) of the "
                f"whole buffer, inp {VIN} V, 20 kOhm // CL to {VRET} V, heavy 100 pF and light 20 pF: "
                "the transistors' .noise (core from its blocks' schematics; errors_noise_out_*.sp) and "
                "the model's closed loop with the blocks' swept noises. rms over "
                f"{BAND[0]:g} to {BAND[1]:g} Hz: transistors heavy {fig['noise_out_rms_heavy_uv']:.4g}, "
                f"light {fig['noise_out_rms_light_uv']:.4g} uV (ngspice's onoise_total "
                f"{totals['heavy'] * 1e6:.4g}, {totals['light'] * 1e6:.4g}); model heavy "
                f"{fig['model_noise_out_rms_heavy_uv']:.4g}, light {fig['model_noise_out_rms_light_uv']:.4g} uV.\n")
        f.write("freq_hz," + ",".join(c + "_nv" for c in cols) + "\n")
        for k, fk in enumerate(freq):
            f.write(f"{fk:.6g}," + ",".join(f"{spectra[c][k] * 1e9:.5g}" for c in cols) + "\n")
    return fig


# ---------------------------------------------------------------------------

def main():
    header, netlist, work = oprun.signoff_env("errors")
    try:
        op, pas, wires, nodes = oprun.run(header, netlist, work)
        fig = offset(header, netlist, work, op, nodes)
        fig.update(noise(header, netlist, work, op, nodes, pas, wires))
        fig.update(output_noise(header, netlist, work, op, nodes, pas, wires))
    except (OpError, em.RawError, ArithmeticError, np.linalg.LinAlgError) as e:
        sys.exit(f"errors: {e}")
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
