#!/usr/bin/env python3
"""ensmill measurements: the figures the ngspice benches' post scripts report.

Reads ngspice raw files (binary or ascii, real or complex, one or several
plots) and extracts the specification's figures: loop margins, the worst case
over corners, settling time.  A measurement that cannot be made raises
(RawError, MeasError); it never returns a pass, a zero or a NaN.

CLI:
    python3 benches/ensmill_meas.py loop RAW [RAW ...] [--prefix NAME] [--each]
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np


class RawError(Exception):
    """An ngspice raw file that cannot be read as declared."""


class MeasError(Exception):
    """A measurement that cannot be made from the data given."""


# ---------------------------------------------------------------------------
# ngspice raw files

KNOWN_FLAGS = {"real", "complex", "padded", "forward", "log"}
HEADER_KEYS = {"title", "date", "command", "option", "options", "plotname",
               "flags", "no. variables", "no. points", "dimensions"}


class Plot(dict):
    """One plot of a raw file: vector name -> numpy array, plus its header."""

    def __init__(self, name, title, flags, types):
        super().__init__()
        self.name = name          # e.g. "AC Analysis"
        self.title = title
        self.flags = flags
        self.types = types        # vector name -> ngspice type, e.g. "voltage"


def read_raw(path, plot=-1):
    """Read one plot (the last by default) of an ngspice raw file."""
    plots = read_raw_plots(path)
    try:
        return plots[plot]
    except IndexError:
        raise RawError(f"{path}: no plot {plot}, the file holds {len(plots)}") from None


def read_raw_plots(path):
    """Read every plot of an ngspice raw file, in file order."""
    try:
        data = Path(path).read_bytes()
    except OSError as e:
        raise RawError(f"{path}: cannot read raw file: {e.strerror}") from None
    if not data.strip():
        raise RawError(f"{path}: empty raw file")
    plots = []
    pos = 0
    while pos < len(data):
        plot, pos = _read_plot(data, pos, path)
        plots.append(plot)
        # blank lines may separate an ascii plot from the next one
        while pos < len(data) and data[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
    return plots


def _next_line(data, pos, path, what):
    end = data.find(b"\n", pos)
    if end < 0:
        raise RawError(f"{path}: truncated file: ends inside the {what}")
    try:
        line = data[pos:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawError(f"{path}: bad header: non-ascii bytes in the {what}") from None
    return line, end + 1


def _read_plot(data, pos, path):
    """Parse one header and its data from data[pos:]; return (plot, new pos)."""
    header = {}
    names, types = [], []
    first = True
    while True:
        line, pos = _next_line(data, pos, path, "header")
        key, sep, value = line.partition(":")
        key = key.strip().lower()
        if first and key != "title":
            raise RawError(f"{path}: bad header: expected 'Title:', found {line[:60]!r}")
        first = False
        if not sep:
            raise RawError(f"{path}: bad header line {line[:60]!r}")
        if key in HEADER_KEYS:
            header[key] = value.strip()
        elif key == "variables":
            nvars = _header_int(header, "no. variables", path)
            for i in range(nvars):
                line, pos = _next_line(data, pos, path, "variable list")
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(i):
                    raise RawError(f"{path}: bad variable line {i}: {line[:60]!r}")
                names.append(fields[1].lower())
                types.append(fields[2])
        elif key in ("binary", "values"):
            is_binary = key == "binary"
            break
        else:
            raise RawError(f"{path}: bad header: unknown line {line[:60]!r}")

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawError(f"{path}: bad header: no '{required}' line")
    nvars = _header_int(header, "no. variables", path)
    npoints = _header_int(header, "no. points", path)
    if not names:
        raise RawError(f"{path}: bad header: no 'Variables:' list")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: bad header: repeated vector names")
    if npoints < 1:
        raise RawError(f"{path}: plot '{header['plotname']}' holds no points")

    flags = set(header["flags"].lower().split())
    unknown = flags - KNOWN_FLAGS
    if unknown:
        raise RawError(f"{path}: unknown flags {sorted(unknown)}")
    if len(flags & {"real", "complex"}) != 1:
        raise RawError(f"{path}: flags must say 'real' or 'complex': {header['flags']!r}")
    is_complex = "complex" in flags

    if is_binary:
        values, pos = _read_binary(data, pos, npoints, nvars, is_complex, path)
    else:
        values, pos = _read_ascii(data, pos, npoints, nvars, is_complex, path)

    plot = Plot(header["plotname"], header.get("title", ""), sorted(flags),
                dict(zip(names, types)))
    for i, (name, kind) in enumerate(zip(names, types)):
        vec = values[:, i].copy()
        # the AC scale is written as complex with a zero imaginary part
        if is_complex and kind == "frequency":
            if np.any(vec.imag != 0):
                raise RawError(f"{path}: vector '{name}' has a non-zero imaginary part")
            vec = vec.real.copy()
        plot[name] = vec
    return plot, pos


def _header_int(header, key, path):
    try:
        return int(header[key])
    except KeyError:
        raise RawError(f"{path}: bad header: 'Variables:' before '{key}'") from None
    except ValueError:
        raise RawError(f"{path}: bad header: {key} = {header[key]!r}") from None


def _after_data(data, pos, path, npoints, nvars):
    """Data must end the file or be followed by the next plot's header."""
    rest = data[pos:].lstrip(b"\r\n \t")
    if rest and not rest.startswith(b"Title:"):
        raise RawError(f"{path}: more data than the header declares "
                       f"({npoints} points of {nvars} variables)")


def _read_binary(data, pos, npoints, nvars, is_complex, path):
    width = 16 if is_complex else 8
    need = npoints * nvars * width
    have = len(data) - pos
    if have < need:
        raise RawError(f"{path}: truncated binary data: the header declares "
                       f"{npoints} points of {nvars} variables ({need} bytes), "
                       f"the file holds {have} bytes")
    flat = np.frombuffer(data, dtype="<f8", count=need // 8, offset=pos)
    if is_complex:
        values = (flat[0::2] + 1j * flat[1::2]).reshape(npoints, nvars)
    else:
        values = flat.reshape(npoints, nvars)
    pos += need
    _after_data(data, pos, path, npoints, nvars)
    return values, pos


def _parse_value(token, is_complex, path, lineno):
    try:
        if is_complex:
            re_part, sep, im_part = token.partition(",")
            if not sep:
                raise ValueError
            return complex(float(re_part), float(im_part))
        return float(token)
    except ValueError:
        raise RawError(f"{path}: unparsed value {token!r} in data line {lineno}") from None


def _read_ascii(data, pos, npoints, nvars, is_complex, path):
    values = np.empty((npoints, nvars), dtype=complex if is_complex else float)
    lineno = 0
    for point in range(npoints):
        var = 0
        while var < nvars:
            if pos >= len(data):
                raise RawError(f"{path}: truncated ascii data: the header declares "
                               f"{npoints} points of {nvars} variables, "
                               f"the file ends in point {point}")
            end = data.find(b"\n", pos)
            if end < 0:
                raise RawError(f"{path}: truncated ascii data: the last line has no end")
            line = data[pos:end].decode("ascii", errors="replace")
            pos = end + 1
            lineno += 1
            fields = line.split()
            if not fields:
                continue            # blank line between points
            if var == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"{path}: truncated or bad ascii data: expected point "
                                   f"{point}, found {line[:60]!r}")
                token = fields[1]
            else:
                if len(fields) != 1:
                    raise RawError(f"{path}: truncated or bad ascii data: expected one value "
                                   f"in point {point}, found {line[:60]!r}")
                token = fields[0]
            values[point, var] = _parse_value(token, is_complex, path, lineno)
            var += 1
    _after_data(data, pos, path, npoints, nvars)
    return values, pos


# ---------------------------------------------------------------------------
# Figures

def _finite_1d(name, x, dtype=float):
    x = np.asarray(x, dtype=dtype)
    if x.ndim != 1 or x.size == 0:
        raise MeasError(f"{name}: need a non-empty 1-D array, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise MeasError(f"{name}: holds NaN or infinite values")
    return x


def _margin(phase_deg):
    """180 + phase wrapped into (-180, 180], unless it lies at or below -180."""
    m = 180.0 + phase_deg
    if m <= -180.0:
        return m
    w = (m + 180.0) % 360.0 - 180.0
    return 180.0 if w == -180.0 else w


def loop_margins(freq, T):
    """Margins of a loop gain T(jw) (return ratio: closed loop A/(1+T)).

    phase: unwrapped from the lowest frequency, where it is taken in
        (-225, 135] deg: a loop gain starts near 0 deg (negative feedback) or
        near +90 deg (a DC block, as the inner Miller loop's capacitor); a
        phase beyond +135 deg there is regeneration and is read from -180.
    ugf_hz: first frequency where |T| falls through 1 (interpolated in log f).
    pm_deg: at each falling 0 dB crossing the margin is 180 + phase, wrapped
        into (-180, 180] (the angle from T to -1, signed), except where the
        unwrapped phase lags 360 deg or more past -180 there, which is kept
        as it is; pm_deg is the least over the falling crossings. Rising
        crossings carry no margin, so a resonance that lifts |T| above 1 again
        past -180 deg is read at its own falling crossing, with a negative
        margin (design review R8). The wrap is needed where the phase leads
        past +180 deg, as in the inner Miller loop, whose loop gain with the
        loop broken has right-half-plane poles: there 180 + phase unwrapped
        would read 400 deg for a 40 deg margin.
    crossings: [(f_hz, phase_deg, rising), ...], phase unwrapped.
    dc_gain_db: 20 log10 |T| at the lowest frequency.
    """
    f = _finite_1d("frequency", freq)
    T = _finite_1d("loop gain", T, complex)
    if f.size != T.size:
        raise MeasError(f"frequency has {f.size} points, loop gain {T.size}")
    if f.size < 2:
        raise MeasError("loop gain: need at least two frequency points")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasError("frequency must be positive and strictly increasing")
    if np.any(T == 0):
        raise MeasError("loop gain is exactly zero at some frequency")

    gain_db = 20 * np.log10(np.abs(T))
    phase_deg = np.degrees(np.unwrap(np.angle(T)))
    if phase_deg[0] > 135.0:
        phase_deg -= 360.0
    logf = np.log10(f)

    crossings = []
    above = gain_db >= 0
    for i in np.flatnonzero(above[:-1] != above[1:]):
        # linear in log f between the two samples bracketing 0 dB
        x = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        f_c = 10 ** (logf[i] + x * (logf[i + 1] - logf[i]))
        ph_c = phase_deg[i] + x * (phase_deg[i + 1] - phase_deg[i])
        rising = bool(gain_db[i + 1] > gain_db[i])
        crossings.append((float(f_c), float(ph_c), rising))

    if not crossings:
        raise MeasError(f"loop gain has no 0 dB crossing between {f[0]:.4g} Hz and "
                        f"{f[-1]:.4g} Hz (|T| from {gain_db[0]:.2f} dB to {gain_db[-1]:.2f} dB)")
    falling = [c for c in crossings if not c[2]]
    if not falling:
        raise MeasError("loop gain never falls through 0 dB: no unity-gain frequency")

    pm = min(_margin(ph) for _, ph, _ in falling)
    return {
        "ugf_hz": falling[0][0],
        "pm_deg": float(pm),
        "crossings": crossings,
        "dc_gain_db": float(gain_db[0]),
    }


def worst(values, sense):
    """Worst case of a figure: 'min' (held to a minimum) -> smallest, 'max' -> largest."""
    if sense not in ("min", "max"):
        raise MeasError(f"sense must be 'min' or 'max', not {sense!r}")
    v = _finite_1d("values", list(values))
    return float(v.min() if sense == "min" else v.max())


def settle_time(t, y, band, t0=0.0):
    """Time from t0 until y last leaves final +- band (final = y[-1]); 0 if it never does."""
    t = _finite_1d("time", t)
    y = _finite_1d("signal", y)
    if t.size != y.size:
        raise MeasError(f"time has {t.size} points, signal {y.size}")
    if not (np.isfinite(band) and band > 0):
        raise MeasError(f"settling band must be positive, got {band}")
    if np.any(np.diff(t) < 0):
        raise MeasError("time must be non-decreasing")
    if t0 < t[0]:
        raise MeasError(f"t0 = {t0:g} s is before the record starts ({t[0]:g} s)")
    if t[-1] <= t0:
        raise MeasError(f"record ends at {t[-1]:g} s, not after t0 = {t0:g} s")

    # the record from t0 on, with y interpolated at t0
    y_t0 = np.interp(t0, t, y)
    keep = t > t0
    t = np.concatenate(([t0], t[keep]))
    y = np.concatenate(([y_t0], y[keep]))

    error = np.abs(y - y[-1])
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0
    k = outside[-1]                  # last sample outside; k + 1 is inside
    x = (error[k] - band) / (error[k] - error[k + 1])
    return float(t[k] + x * (t[k + 1] - t[k]) - t0)



# ---------------------------------------------------------------------------
# CLI: the benches' post scripts print "name = number" lines

LOOP_FIGURES = ("pm_deg", "ugf_mhz", "dc_gain_db")


def _name(prefix, figure):
    return f"{prefix}_{figure}" if prefix else figure


def loop_figures(path):
    """pm_deg, ugf_mhz, dc_gain_db of the loop gain 't' in the last plot of a raw file."""
    plot = read_raw(path)
    for vec in ("frequency", "t"):
        if vec not in plot:
            raise MeasError(f"{path}: plot '{plot.name}' has no vector '{vec}' "
                            f"(has {', '.join(plot)})")
    if not np.iscomplexobj(plot["t"]):
        raise MeasError(f"{path}: plot '{plot.name}' is not an AC plot: 't' is real")
    try:
        m = loop_margins(plot["frequency"], plot["t"])
    except MeasError as e:
        raise MeasError(f"{path}: {e}") from None
    return {"pm_deg": m["pm_deg"], "ugf_mhz": m["ugf_hz"] / 1e6,
            "dc_gain_db": m["dc_gain_db"]}


def cmd_loop(args):
    per_file = {}
    for raw in args.raw:
        stem = re.sub(r"\W", "_", Path(raw).stem)
        if stem in per_file:
            raise MeasError(f"two raw files share the stem '{stem}'")
        per_file[stem] = loop_figures(raw)
    # every loop figure is held to a minimum by the specification
    for figure in args.figures:
        value = worst([f[figure] for f in per_file.values()], "min")
        print(f"{_name(args.prefix, figure)} = {value:.6g}")
    if args.each:
        for stem, figures in per_file.items():
            for figure in args.figures:
                value = figures[figure]
                print(f"{_name(args.prefix, figure)}_{stem} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ensmill_meas.py", description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("loop", help="phase margin, unity-gain frequency and DC gain "
                       "of the loop gain 't', worst case over the raw files")
    p.add_argument("raw", nargs="+", help="ngspice raw file with an AC plot holding 'frequency' and 't'")
    p.add_argument("--prefix", default="", help="prepend NAME_ to each figure name")
    p.add_argument("--each", action="store_true", help="also print each file's figures")
    p.add_argument("--figures", default=",".join(LOOP_FIGURES),
                   help="comma-separated subset of %s to print" % ",".join(LOOP_FIGURES))
    p.set_defaults(run=cmd_loop)
    args = parser.parse_args(argv)
    if args.command == "loop":
        args.figures = args.figures.split(",")
        unknown = [f for f in args.figures if f not in LOOP_FIGURES]
        if unknown:
            parser.error("unknown figure(s) %s; choose from %s"
                         % (",".join(unknown), ",".join(LOOP_FIGURES)))
    try:
        args.run(args)
    except (RawError, MeasError) as e:
        print(f"ensmill_meas: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
