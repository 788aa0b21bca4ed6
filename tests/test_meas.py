"""Tests of benches/ensmill_meas.py: raw files, loop margins, worst case, settling."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
# the rc_*.raw inputs, written by ngspice from tests/cases/rc_raw.sp into a
# temporary folder once a session (_rc_raws); nothing generated is committed
RAWS = None
sys.path.insert(0, str(ROOT / "benches"))

import ensmill_meas as em  # noqa: E402
from ensmill_meas import MeasError, RawError  # noqa: E402

# tests/cases/rc_raw.sp
R1, C1 = 1e3, 1e-9
A0, P1_HZ, P2_HZ = 1e4, 1e3, 10e6
STEP_DELAY, STEP_RISE = 1e-6, 1e-9


@pytest.fixture(scope="session", autouse=True)
def _rc_raws(tmp_path_factory):
    """Run tests/cases/rc_raw.sp with ngspice in a temporary folder; a missing
    ngspice or a failed run fails every test here."""
    global RAWS
    assert shutil.which("ngspice"), "ngspice is not on PATH: the raw-file cases cannot be made"
    out = tmp_path_factory.mktemp("rc_raws")
    shutil.copy(CASES / "rc_raw.sp", out)
    res = subprocess.run(["ngspice", "-b", "rc_raw.sp"], cwd=out, capture_output=True,
                         text=True, timeout=120)
    made = sorted(p.name for p in out.glob("rc_*.raw"))
    assert res.returncode == 0 and len(made) == 5, \
        f"ngspice rc_raw.sp: exit {res.returncode}, wrote {made}\n{res.stdout}{res.stderr}"
    RAWS = out
    return out


def two_pole(f, a0, p1, p2):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def two_pole_exact(a0, p1, p2):
    """|T| = 1 in closed form: with u = (f/p1)^2, (1 + u)(1 + u (p1/p2)^2) = a0^2."""
    r = (p1 / p2) ** 2
    # r u^2 + (1 + r) u + 1 - a0^2 = 0, positive root
    u = (-(1 + r) + math.sqrt((1 + r) ** 2 - 4 * r * (1 - a0 ** 2))) / (2 * r)
    ugf = p1 * math.sqrt(u)
    pm = 180 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2))
    return ugf, pm


def log_grid(f_lo, f_hi, per_decade):
    n = int(round(per_decade * math.log10(f_hi / f_lo))) + 1
    return np.logspace(math.log10(f_lo), math.log10(f_hi), n)


# ---------------------------------------------------------------------------
# loop_margins

@pytest.mark.parametrize("a0, p1, p2", [(1e4, 1e3, 10e6), (1e5, 100.0, 5e6), (300.0, 1e4, 1e5)])
def test_two_pole_margins_match_analytic(a0, p1, p2):
    f = log_grid(1.0, 1e10, 200)
    m = em.loop_margins(f, two_pole(f, a0, p1, p2))
    ugf, pm = two_pole_exact(a0, p1, p2)
    assert m["ugf_hz"] == pytest.approx(ugf, rel=1e-4)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.01)
    assert m["dc_gain_db"] == pytest.approx(20 * math.log10(a0), abs=1e-3)
    assert len(m["crossings"]) == 1
    f_c, phase, rising = m["crossings"][0]
    assert not rising and phase == pytest.approx(pm - 180, abs=0.01)


def test_two_pole_check_fails_a_factor_of_two_or_a_swapped_sign():
    """The analytic check above is tight enough to catch the slips it
    guards against: an extractor that read the loop gain doubled, or with
    its sign swapped (positive feedback), gives figures that the same
    tolerances refuse."""
    a0, p1, p2 = 1e4, 1e3, 10e6
    f = log_grid(1.0, 1e10, 200)
    ugf, pm = two_pole_exact(a0, p1, p2)
    doubled = em.loop_margins(f, 2 * two_pole(f, a0, p1, p2))
    assert doubled["ugf_hz"] != pytest.approx(ugf, rel=1e-4)
    assert doubled["pm_deg"] != pytest.approx(pm, abs=0.01)
    swapped = em.loop_margins(f, -two_pole(f, a0, p1, p2))
    assert swapped["pm_deg"] != pytest.approx(pm, abs=0.01)
    # a margin taken with the sign swapped, 180 + phase of -T, is pm - 180
    assert swapped["pm_deg"] == pytest.approx(pm - 180, abs=0.01)


def test_two_pole_margins_from_ngspice_raw():
    plot = em.read_raw(RAWS / "rc_ac.raw")
    m = em.loop_margins(plot["frequency"], plot["t"])
    ugf, pm = two_pole_exact(A0, P1_HZ, P2_HZ)
    # 5 points a decade: log interpolation is good to a few percent
    assert m["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert m["dc_gain_db"] == pytest.approx(80.0, abs=0.01)


def test_rising_then_falling_crossing_reports_the_small_margin():
    # band-pass loop gain T = k s / (1 + s/w1)^4: rises through 0 dB with phase
    # near +75 deg (naive margin 180 + 75 = 255), falls through it with phase
    # -170 deg (margin 10 deg)
    w1 = 2 * np.pi * 1e6
    x_c = math.tan(math.radians(65))            # falling crossing at w = x_c w1
    k = (1 + x_c ** 2) ** 2 / (x_c * w1)         # |T(j x_c w1)| = 1
    f = log_grid(1e2, 1e9, 400)
    s = 2j * np.pi * f
    T = k * s / (1 + s / w1) ** 4

    m = em.loop_margins(f, T)
    (f_up, ph_up, up), (f_down, ph_down, down) = m["crossings"]
    assert up and not down
    assert 180 + ph_up > 250                     # the first crossing's naive margin
    assert f_down == pytest.approx(x_c * 1e6, rel=1e-4)
    assert ph_down == pytest.approx(-170, abs=0.02)
    assert m["pm_deg"] == pytest.approx(10, abs=0.02)
    assert m["ugf_hz"] == pytest.approx(x_c * 1e6, rel=1e-4)


def test_margin_is_signed():
    f = log_grid(1.0, 1e10, 200)
    ugf, pm = two_pole_exact(1e4, 1e3, 10e6)
    # positive feedback: the phase starts at 180 deg, read from -180: margin
    # pm - 180 (negative)
    m = em.loop_margins(f, -two_pole(f, 1e4, 1e3, 10e6))
    assert m["pm_deg"] == pytest.approx(pm - 180, abs=0.01)
    # a third pole that pushes the phase past -180: negative margin
    T = two_pole(f, 1e4, 1e3, 1e6) / (1 + 2j * np.pi * f / (2 * np.pi * 1e6)) ** 2
    assert em.loop_margins(f, T)["pm_deg"] < 0


# R8 (design review, second round): a resonance past -180 deg that lifts |T|
# above 1 again. T = w1/s * 1/(1 + s/w2) * wn^2/(s^2 + s wn/Q + wn^2); the
# extractor's sign must agree with the closed loop's poles, roots of D + N.
RESONANT = [  # (w1, w2, wn, Q) in Hz
    (30e6, 1e9, 80e6, 50.0),      # the review's case: a wrapped reading gave 85.7 deg
    (30e6, 500e6, 60e6, 20.0),
    (20e6, 2e9, 120e6, 10.0),
    (30e6, 1e9, 300e6, 0.7),      # a well-damped third pole: stable
]


def resonant_loop(w1, w2, wn, q):
    """Numerator and denominator of T in s (numpy poly1d), angular frequencies."""
    w1, w2, wn = (2 * np.pi * x for x in (w1, w2, wn))
    num = np.poly1d([w1 * wn ** 2])
    den = np.poly1d([1, 0]) * np.poly1d([1 / w2, 1]) * np.poly1d([1, wn / q, wn ** 2])
    return num, den


@pytest.mark.parametrize("w1, w2, wn, q", RESONANT)
def test_resonant_loop_margin_agrees_with_closed_loop_poles(w1, w2, wn, q):
    num, den = resonant_loop(w1, w2, wn, q)
    unstable = bool(np.any((den + num).roots.real > 0))
    f = log_grid(1e3, 1e11, 400)
    s = 2j * np.pi * f
    m = em.loop_margins(f, num(s) / den(s))
    assert (m["pm_deg"] < 0) == unstable
    if unstable:
        # read at the resonance's falling crossing, far past -180 deg
        assert m["pm_deg"] < -45


@pytest.mark.parametrize("x", [math.tan(math.radians(a)) for a in (50, 65, 80)])
def test_phase_lead_past_180_reads_the_wrapped_margin(x):
    # T = K s / (1 - s/p)^2: two right-half-plane poles, as the inner Miller
    # loop has with the loop broken; the phase leads from +90 to +270 deg.
    # Falling crossing at w = x p: phase 90 + 2 atan(x), margin 2 atan(x) - 90;
    # closed loop (1 - s/p)^2 + K s: stable iff K p > 2, i.e. x > 1.
    p = 2 * np.pi * 10e6
    k = (1 + x ** 2) / (x * p)
    num, den = np.poly1d([k, 0]), np.poly1d([1 / p ** 2, -2 / p, 1])
    stable = bool(np.all((den + num).roots.real < 0))
    f = log_grid(1e3, 1e10, 400)
    s = 2j * np.pi * f
    m = em.loop_margins(f, num(s) / den(s))
    want = 2 * math.degrees(math.atan(x)) - 90
    assert m["pm_deg"] == pytest.approx(want, abs=0.05)
    assert stable and m["pm_deg"] > 0
    assert m["crossings"][-1][1] > 180                # the phase at it, unwrapped


def test_margin_far_past_minus_180_is_not_wrapped():
    # a lag of 400 deg past the falling crossing's -180: kept, not wrapped to +140
    assert em._margin(-580.0) == pytest.approx(-400.0)
    assert em._margin(-271.2) == pytest.approx(-91.2)
    assert em._margin(221.0) == pytest.approx(41.0)


def test_review_resonant_case_is_unstable():
    # the review's case itself: the closed loop has a right-half-plane pole
    num, den = resonant_loop(*RESONANT[0])
    assert np.any((den + num).roots.real > 0)


def test_loop_margins_errors():
    f = log_grid(1.0, 1e9, 20)
    with pytest.raises(MeasError, match="no 0 dB crossing"):
        em.loop_margins(f, 0.5 * two_pole(f, 1.0, 1e3, 1e6))
    T = two_pole(f, 1e4, 1e3, 10e6)
    bad = T.copy()
    bad[7] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        em.loop_margins(f, bad)
    with pytest.raises(MeasError, match="increasing"):
        em.loop_margins(f[::-1], T)
    with pytest.raises(MeasError, match="points"):
        em.loop_margins(f[:-1], T)
    # rises through 0 dB and never falls: no unity-gain frequency
    with pytest.raises(MeasError, match="never falls"):
        em.loop_margins(f, 1j * f / 1e3)


# ---------------------------------------------------------------------------
# worst

@pytest.mark.parametrize("values", [[62.0, 55.5, 70.1], [70.1, 55.5, 62.0]])
def test_worst_both_orders_both_senses(values):
    assert em.worst(values, "min") == 55.5
    assert em.worst(values, "max") == 70.1
    assert em.worst(np.array(values), "min") == 55.5


def test_worst_errors():
    with pytest.raises(MeasError):
        em.worst([], "min")
    with pytest.raises(MeasError):
        em.worst([1.0, float("nan"), 3.0], "max")
    with pytest.raises(MeasError):
        em.worst([1.0, 2.0], "typ")


# ---------------------------------------------------------------------------
# settle_time

def test_settle_time_exponential():
    tau, t_end, band = 1e-6, 20e-6, 2e-3
    t = np.linspace(0, t_end, 200001)
    y = 0.8 + 0.4 * (1 - np.exp(-t / tau))
    # |y - y(t_end)| = 0.4 (exp(-t/tau) - exp(-t_end/tau)) = band
    expected = -tau * math.log(band / 0.4 + math.exp(-t_end / tau))
    assert em.settle_time(t, y, band) == pytest.approx(expected, rel=1e-5)


def test_settle_time_from_t0_and_edge_cases():
    tau, t_step, band = 1e-6, 2e-6, 2e-3
    t = np.linspace(0, 30e-6, 300001)
    y = np.where(t < t_step, 0.8, 1.2 - 0.4 * np.exp(-(t - t_step) / tau))
    expected = -tau * math.log(band / 0.4 + math.exp(-(30e-6 - t_step) / tau))
    assert em.settle_time(t, y, band, t0=t_step) == pytest.approx(expected, rel=1e-4)
    # already within the band after t0
    assert em.settle_time(t, y, band, t0=25e-6) == 0.0
    with pytest.raises(MeasError, match="record ends"):
        em.settle_time(t, y, band, t0=31e-6)
    bad = y.copy()
    bad[10] = np.nan
    with pytest.raises(MeasError):
        em.settle_time(t, bad, band)
    with pytest.raises(MeasError):
        em.settle_time(t, y, 0.0)


# ---------------------------------------------------------------------------
# read_raw on good files

def rc_response(f):
    return 1 / (1 + 2j * np.pi * f * R1 * C1)


def rc_step(t):
    """v(out) of R1 C1 for the 0 to 1 V pulse of rc_raw.sp (1 us delay, 1 ns rise)."""
    tau = R1 * C1
    t = np.asarray(t) - STEP_DELAY
    ramp = np.clip(t, 0, None) / STEP_RISE - tau / STEP_RISE * (1 - np.exp(-np.clip(t, 0, None) / tau))
    after = 1 - tau / STEP_RISE * (np.exp(STEP_RISE / tau) - 1) * np.exp(-t / tau)
    return np.where(t <= STEP_RISE, np.where(t > 0, ramp, 0.0), after)


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_ac_ascii.raw"])
def test_read_ac_raw(name):
    plot = em.read_raw(RAWS / name)
    assert list(plot) == ["frequency", "v(in)", "v(out)", "t"]
    assert plot.name == "AC Analysis"
    f = plot["frequency"]
    assert f.dtype == float and len(f) == 46
    assert f[0] == pytest.approx(1.0) and f[-1] == pytest.approx(1e9)
    assert all(np.iscomplexobj(plot[v]) and len(plot[v]) == 46 for v in ("v(in)", "v(out)", "t"))
    np.testing.assert_allclose(plot["v(in)"], 1.0, rtol=1e-12)
    np.testing.assert_allclose(plot["v(out)"], rc_response(f), rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(plot["t"], two_pole(f, A0, P1_HZ, P2_HZ), rtol=1e-9)


@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw"])
def test_read_tran_raw(name):
    plot = em.read_raw(RAWS / name)
    assert list(plot) == ["time", "v(out)", "i(v1)"]
    assert plot.name == "Transient Analysis"
    t = plot["time"]
    assert len(t) == 31 and t.dtype == float
    np.testing.assert_allclose(t, np.arange(31) * 0.2e-6, atol=1e-15)
    np.testing.assert_allclose(plot["v(out)"], rc_step(t), atol=2e-3)
    assert plot["i(v1)"][-1] < 0          # the source delivers current


def test_binary_and_ascii_agree():
    for kind in ("ac", "tran"):
        b = em.read_raw(RAWS / f"rc_{kind}.raw")
        a = em.read_raw(RAWS / f"rc_{kind}_ascii.raw")
        assert list(a) == list(b)
        for v in a:
            np.testing.assert_allclose(a[v], b[v], rtol=1e-13, atol=1e-20)


def test_read_multi_plot_raw():
    plots = em.read_raw_plots(RAWS / "rc_multi.raw")
    assert [p.name for p in plots] == ["AC Analysis", "Transient Analysis"]
    assert len(plots[0]["frequency"]) == 46 and len(plots[1]["time"]) == 31
    last = em.read_raw(RAWS / "rc_multi.raw")
    assert last.name == "Transient Analysis"
    first = em.read_raw(RAWS / "rc_multi.raw", plot=0)
    np.testing.assert_allclose(first["v(ac1.v(out))"], rc_response(first["frequency"]), rtol=1e-9)
    with pytest.raises(RawError):
        em.read_raw(RAWS / "rc_multi.raw", plot=2)


def test_read_ascii_multi_plot(tmp_path):
    joined = tmp_path / "two.raw"
    joined.write_bytes((RAWS / "rc_ac_ascii.raw").read_bytes() + (RAWS / "rc_tran_ascii.raw").read_bytes())
    plots = em.read_raw_plots(joined)
    assert [len(p) for p in plots] == [4, 3]
    assert em.read_raw(joined).name == "Transient Analysis"


# ---------------------------------------------------------------------------
# read_raw on bad files: every one raises RawError

def write(tmp_path, data, name="bad.raw"):
    path = tmp_path / name
    path.write_bytes(data)
    return path


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_tran.raw", "rc_multi.raw"])
@pytest.mark.parametrize("cut", [1, 8, 16, 100, 1000])
def test_truncated_binary_fails(tmp_path, name, cut):
    data = (RAWS / name).read_bytes()
    with pytest.raises(RawError, match="truncated|more data"):
        em.read_raw_plots(write(tmp_path, data[:-cut]))


def test_binary_cut_inside_header_fails(tmp_path):
    data = (RAWS / "rc_ac.raw").read_bytes()
    end = data.index(b"Binary:\n")
    for n in (10, end // 2, end, end + 4):
        with pytest.raises(RawError):
            em.read_raw(write(tmp_path, data[:n]))


@pytest.mark.parametrize("name", ["rc_ac_ascii.raw", "rc_tran_ascii.raw"])
@pytest.mark.parametrize("cut_lines", [2, 3, 5, 40])
def test_truncated_ascii_fails(tmp_path, name, cut_lines):
    lines = (RAWS / name).read_bytes().splitlines(keepends=True)
    with pytest.raises(RawError, match="truncated"):
        em.read_raw(write(tmp_path, b"".join(lines[:-cut_lines])))


def test_ascii_cut_mid_line_fails(tmp_path):
    data = (RAWS / "rc_tran_ascii.raw").read_bytes().rstrip(b"\n")
    with pytest.raises(RawError, match="truncated"):
        em.read_raw(write(tmp_path, data[:-5]))


def test_ascii_multi_plot_with_truncated_first_plot_fails(tmp_path):
    ac = (RAWS / "rc_ac_ascii.raw").read_bytes().splitlines(keepends=True)
    tran = (RAWS / "rc_tran_ascii.raw").read_bytes()
    with pytest.raises(RawError):
        em.read_raw_plots(write(tmp_path, b"".join(ac[:-4]) + tran))


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_ac_ascii.raw"])
@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 46", b"No. Points: 47", "truncated"),
    (b"No. Points: 46", b"No. Points: 45", "more data"),
    (b"No. Points: 46", b"No. Points: 0", "no points"),
    (b"No. Points: 46", b"No. Points: many", "bad header"),
    (b"No. Variables: 4", b"No. Variables: 5", "bad variable line"),
    (b"Flags: complex", b"Flags: complex fastaccess", "unknown flags"),
    (b"Flags: complex", b"Flags: padded", "real' or 'complex"),
    (b"Title:", b"Titel:", "bad header"),
    (b"Plotname:", b"Plotnam:", "bad header"),
])
def test_header_disagreeing_with_data_fails(tmp_path, name, old, new, message):
    data = (RAWS / name).read_bytes()
    assert old in data
    with pytest.raises(RawError, match=message):
        em.read_raw(write(tmp_path, data.replace(old, new, 1)))


def test_ascii_unparsed_value_fails(tmp_path):
    data = (RAWS / "rc_tran_ascii.raw").read_bytes()
    with pytest.raises(RawError, match="unparsed"):
        em.read_raw(write(tmp_path, data.replace(b"0.000000000000000e+00", b"0.0000x0000000000e+00", 1)))


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        em.read_raw(tmp_path / "absent.raw")
    with pytest.raises(RawError, match="empty"):
        em.read_raw(write(tmp_path, b""))
    with pytest.raises(RawError, match="bad header"):
        em.read_raw(write(tmp_path, b"\x00\x01garbage\n" * 10))


# ---------------------------------------------------------------------------
# CLI

def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ensmill_meas.py"), *map(str, args)],
                          capture_output=True, text=True)


def parse(stdout):
    out = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def write_ac_raw(path, f, T):
    """An ascii AC raw file laid out as ngspice writes it, with vectors frequency and t."""
    lines = ["Title: * test loop gain", "Date: today", "Plotname: AC Analysis", "Flags: complex",
             "No. Variables: 2", f"No. Points: {len(f)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3", "\t1\tt\tnotype", "Values:"]
    for i, (fi, ti) in enumerate(zip(f, T)):
        lines += [f" {i}\t{fi:.15e},0.000000000000000e+00", f"\t{ti.real:.15e},{ti.imag:.15e}", ""]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cli_loop_worst_case(tmp_path):
    # a second corner with less gain and a lower second pole: it is the worst
    f = em.read_raw(RAWS / "rc_ac.raw")["frequency"]
    T_fast = two_pole(f, A0, P1_HZ, P2_HZ)
    T_slow = two_pole(f, 0.5 * A0, P1_HZ, 0.5 * P2_HZ)
    slow = write_ac_raw(tmp_path / "slow.raw", f, T_slow)

    r = run_cli("loop", RAWS / "rc_ac.raw", slow)
    assert r.returncode == 0, r.stderr
    got = parse(r.stdout)
    assert list(got) == ["pm_deg", "ugf_mhz", "dc_gain_db"]
    pm_fast = em.loop_margins(f, T_fast)["pm_deg"]
    m_slow = em.loop_margins(f, T_slow)
    assert m_slow["pm_deg"] < pm_fast
    assert got["pm_deg"] == pytest.approx(m_slow["pm_deg"], abs=1e-4)
    assert got["ugf_mhz"] == pytest.approx(m_slow["ugf_hz"] / 1e6, rel=1e-5)
    assert got["dc_gain_db"] == pytest.approx(20 * math.log10(0.5 * A0), abs=1e-3)

    r = run_cli("loop", RAWS / "rc_ac.raw", slow, "--prefix", "heavy", "--each")
    assert r.returncode == 0, r.stderr
    got = parse(r.stdout)
    assert got["heavy_pm_deg"] == got["heavy_pm_deg_slow"] < got["heavy_pm_deg_rc_ac"]
    assert len(got) == 9


def test_cli_loop_figures_subset():
    # the inner-loop benches print only pm_deg and ugf_mhz
    r = run_cli("loop", RAWS / "rc_ac.raw", "--figures", "pm_deg,ugf_mhz", "--prefix", "v09")
    assert r.returncode == 0, r.stderr
    assert list(parse(r.stdout)) == ["v09_pm_deg", "v09_ugf_mhz"]
    r = run_cli("loop", RAWS / "rc_ac.raw", "--figures", "pm_deg,gain")
    assert r.returncode != 0
    assert "unknown figure" in r.stderr
    assert r.stdout == ""


@pytest.mark.parametrize("case", ["missing", "tran", "truncated"])
def test_cli_errors_exit_nonzero(tmp_path, case):
    if case == "missing":
        raw = tmp_path / "absent.raw"
    elif case == "tran":
        raw = RAWS / "rc_tran.raw"
    else:
        raw = write(tmp_path, (RAWS / "rc_ac.raw").read_bytes()[:-20])
    r = run_cli("loop", RAWS / "rc_ac.raw", raw)
    assert r.returncode != 0
    assert "error" in r.stderr and r.stdout == ""
