"""Tests of doc/datasheet.py: its reading of values.csv and of the benches'
logs (tests/cases/datasheet_values.csv, datasheet_run.log, each garbled one
line at a time, and datasheet_closed_bare.log), and the whole generator on
a small runs folder written here (every figure it reads, at every corner,
the three ranges' benches among them), whole and with one input missing or
inconsistent."""

import json
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet as ds  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CORNERS = ["tt", "ss_cold", "sf_cold", "ss_hot", "ff_cold"]


# ---------------------------------------------------------------- values.csv

def test_values_case_reads():
    v = ds.read_values(CASES / "datasheet_values.csv", CORNERS)
    assert v["pm_heavy"]["corner"] == {"tt": 74.841, "ss_cold": 71.2644, "sf_cold": 73.9624}
    assert v["pm_heavy"]["unit"] == "deg"
    lo, hi = v["offset"]["3sigma"]["tt"]
    assert lo == pytest.approx(-4.8422, abs=1e-4) and hi == pytest.approx(4.38195, abs=1e-4)
    assert v["mm_pm_heavy"]["sample"]["ss_cold"] == {1: 73.4224, 2: 68.8797}


GARBLED_VALUES = [  # (line number to replace, its new text or None to drop it, what the error says)
    (1, "row,where,value,unit", "header"),
    (2, "pm_heavy,tt,74.8x,deg,schematic", "is not a number"),
    (2, "pm_heavy,tt,nan,deg,schematic", "is not a number"),
    (2, "pm_heavy,tt,,deg,schematic", "is not a number"),
    (2, "pm_heavy,tt,74.8,deg", "4 fields, not 5"),
    (2, "pm_heavy,tt_hot,74.8,deg,schematic", "names no corner"),
    (3, "pm_heavy,tt,70.1,deg,schematic", "at tt twice"),
    (3, "pm_heavy,ss_cold,71.2,dB,schematic", "in dB, earlier lines in deg"),
    (5, None, "not two"),
    (9, "mm_pm_heavy,ss_cold sample 1,70.0,deg,schematic", "sample 1 at ss_cold twice"),
    (2, "pm heavy,tt,74.8,deg,schematic", "does not parse"),
]


@pytest.mark.parametrize("line,text,says", GARBLED_VALUES)
def test_values_garbled_fails(tmp_path, line, text, says):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    if text is None:
        del lines[line - 1]
    else:
        lines[line - 1] = text
    p = tmp_path / "values.csv"
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError) as e:
        ds.read_values(p, CORNERS)
    assert says in str(e.value)
    assert str(p) in str(e.value)


def test_values_at_rows_read(tmp_path):
    """A row with `at` writes each combination as "CORNER name=value ...":
    kept whole, counted in the row's worst, a corner outside the lock or a
    line given twice refused."""
    head = "row,where,value,unit,netlist\n"
    lines = ["settle_cold,tt temp=-40 vdd=1.8,1.95,us,schematic",
             "settle_cold,ss_cold temp=-40 vdd=1.98,2.28,us,schematic",
             "settle_cold,ss_cold temp=-40.0 vdd=1.8,2.27,us,schematic"]
    p = tmp_path / "values.csv"
    p.write_text(head + "\n".join(lines) + "\n")
    v = ds.read_values(p, CORNERS)
    assert v["settle_cold"]["at"] == {"tt temp=-40 vdd=1.8": 1.95, "ss_cold temp=-40 vdd=1.98": 2.28,
                                      "ss_cold temp=-40.0 vdd=1.8": 2.27}
    assert v["settle_cold"]["corner"] == {}
    run = SimpleNamespace(values=v)
    assert ds.worst({"max": 3}, ds.Data.pairs(run, "settle_cold")) == ("ss_cold temp=-40 vdd=1.98", 2.28)
    for bad, says in (("settle_cold,tt_hot temp=-40 vdd=1.8,1.9,us,schematic", "names no corner"),
                      (lines[0], "twice"), ("settle_cold,tt temp=cold,1.9,us,schematic", "names no corner")):
        p.write_text(head + "\n".join(lines + [bad]) + "\n")
        with pytest.raises(DatasheetError, match=says):
            ds.read_values(p, CORNERS)


def test_values_missing_or_empty_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        ds.read_values(tmp_path / "values.csv", CORNERS)
    (tmp_path / "values.csv").write_text("")
    with pytest.raises(DatasheetError, match="header"):
        ds.read_values(tmp_path / "values.csv", CORNERS)


# ---------------------------------------------------------------- run.log

def test_run_log_case_reads(tmp_path):
    shutil.copy(CASES / "datasheet_run.log", tmp_path / "run.log")
    f = ds.read_figures(tmp_path)
    # ngspice's own lines (TEMP = ..., the printed vector) are no figures
    assert f == {"settle_mid_us": 2.11166, "settle_gnd_us": 1.98, "settle_us": 2.11166,
                 "heavy_open_v": -4.15052e-13}


GARBLED_LOG = [  # (a line added to the case, what the error says)
    ("settle_us = 2.1 us", "is not a number"),
    ("settle_us = nan", "is not a number"),
    ("settle_us = 1e999", "not finite"),
    ("settle_us =", "is not a number"),
    ("settle_us = 3.5", "printed twice"),
]


@pytest.mark.parametrize("text,says", GARBLED_LOG)
def test_run_log_garbled_fails(tmp_path, text, says):
    (tmp_path / "run.log").write_text((CASES / "datasheet_run.log").read_text() + text + "\n")
    with pytest.raises(DatasheetError) as e:
        ds.read_figures(tmp_path)
    assert says in str(e.value) and "run.log:" in str(e.value)


def test_run_log_post_log_agree(tmp_path):
    """A bench's post prints its figures in post.log: both logs are read, and
    the same figure in both with two values fails."""
    shutil.copy(CASES / "datasheet_run.log", tmp_path / "run.log")
    (tmp_path / "post.log").write_text("pm_deg = 74.8\nsettle_us = 2.11166\n")
    assert ds.read_figures(tmp_path)["pm_deg"] == 74.8
    (tmp_path / "post.log").write_text("settle_us = 2.2\n")
    with pytest.raises(DatasheetError, match="printed twice"):
        ds.read_figures(tmp_path)


def test_closed_bare_log_case_reads(tmp_path):
    """The closed-loop bench's log: ngspice's lines around each load's
    AC run (reset, op, gmin stepping) are no figures; a peaking of 0 is a
    figure (a response that never rises), not a missing one."""
    shutil.copy(CASES / "datasheet_closed_bare.log", tmp_path / "run.log")
    f = ds.read_figures(tmp_path)
    assert f == {"peak_r2p_db": 0.0, "bw_r2p_mhz": 7.94328, "peak_open_db": 0.176947, "bw_open_mhz": 11.885,
                 "peak_r5p_db": 0.0, "bw_r5p_mhz": 7.07946, "peak_r15p_db": 0.00278358, "bw_r15p_mhz": 5.01187,
                 "peak_db": 0.176947}


def test_no_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="none of run.log"):
        ds.read_figures(tmp_path)


# ---------------------------------------------------------------- a whole runs folder

def rows_of(name):
    """The rows of signoff/NAME.toml and its limits, as the generator reads them."""
    return ds.read_config(name)["rows"]


def fake_runs(root):
    """A runs folder with every input the generator reads: smooth made-up
    values (a corner's index moves each), the offset's 40 samples, the model's
    required records; no optional model record."""
    w = root / "ensmill"
    spec = w / "spec"
    rows = rows_of("ensmill")
    values = ["row,where,value,unit,netlist"]
    items, notes = [], []

    def log(bench, corner, figs, name="run.log"):
        d = spec / bench / corner
        d.mkdir(parents=True, exist_ok=True)
        with open(d / name, "a") as f:
            f.write("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
            f.writelines(f"{k} = {v:g}\n" for k, v in figs.items())

    for k, c in enumerate(CORNERS):
        for b in ("loop_heavy", "loop_light", "loop_safe", "loop_bare"):
            log(b, c, {"pm_deg": 70 - k, "ugf_mhz": 3 + 0.1 * k, "dc_gain_db": 85 + k}, "post.log")
        log("loop_least", c, {"pm_deg": 60 - k, "ugf_mhz": 9 + k}, "post.log")
        log("loop_bare_least", c, {"pm_deg": 50 - k, "ugf_mhz": 8 + k, "r_pm_deg": 52 - k,
                                   "open_pm_deg": 50 - k}, "post.log")
        log("loop_change", c, {"pm_deg": 64 - k, "ugf_mhz": 4 + k}, "post.log")
        # the wrong ranges: heavy on the small loads not stable, light on 5 pF at the edge
        log("loop_wrong", c, {"heavy_20p_pm_deg": 20 - k, "heavy_20p_ugf_mhz": 9.5,
                              "heavy_5p_pm_deg": -30 - k, "heavy_5p_ugf_mhz": 21.0,
                              "light_5p_pm_deg": 47 - k, "light_5p_ugf_mhz": 15.0,
                              "bare_100p_pm_deg": 80 + k, "bare_100p_ugf_mhz": 1.3}, "post.log")
        log("loop_mid", c, {f"{r}_{q}": v for r in ("heavy", "light")
                            for q, v in (("pm_deg", 60 + k), ("ugf_mhz", 2.5 + k))}, "post.log")
        for b in ("inner_heavy", "inner_light"):
            log(b, c, {"pm_deg": 50 + k, "ugf_mhz": 20 + k}, "post.log")
        log("inner_bare", c, {"pm_deg": 48 + k, "ugf_mhz": 40 + k, "r_pm_deg": 50 + k, "open_pm_deg": 48 + k},
            "post.log")
        log("settle", c, {"settle_mid_us": 2.0, "settle_gnd_us": 1.5, "settle_us": 2.0 + 0.1 * k})
        log("settle_bare", c, {"settle_mid_us": 1.0, "settle_gnd_us": 1.1 + 0.1 * k, "settle_us": 1.1 + 0.1 * k,
                               "settle_2p_us": 0.9, "settle_open_us": 0.95})
        log("closed_bare", c, {f"{q}_{ld}_{u}": v for ld in ("r2p", "open", "r5p", "r15p")
                               for q, u, v in (("peak", "db", 1.5 + k), ("bw", "mhz", 6.0 - k))}
            | {"peak_db": 1.5 + k})
        log("buffer", c, {"err_mv": 2, "err_heavy_mv": 2, "err_light_mv": 1.5, "err_bare_mv": 1.2,
                          "heavy_open_v": 1e-12, "bare_open_v": 2e-12,
                          "sel_light_heavy_v": 1e-9, "sel_light_b_heavy_v": 1.62, "sel_bare_heavy_v": 1e-9,
                          "sel_light_light_v": 1.62, "sel_light_b_light_v": 1e-9, "sel_bare_light_v": 1e-9,
                          "sel_light_bare_v": 1.62, "sel_light_b_bare_v": 1e-9, "sel_bare_bare_v": 1.62})
        log("startup", c, {"start_us": 0, "startup_ua": 0.05})
        log("ledger", c, {"core_ino_12_gnd_ua": 40 - k, "tg_on_kohm": 2.1 + k, "tg_off_gohm": 50.0,
                          "tg_leak_pa": 0.4, "sw_on_ohm": 76 - k, "sw_leak_pa": 3.0, "rb_ohm": 270.0,
                          "bare_rs_ohm": 346 - k}, "command.log")
        mfig = {f: 60.0 + k for _, m, t in ds.MODEL_PAIRS for f in (m, t)}
        mfig.update({m: 55.0 + k for _, m, _, _ in ds.MODEL_BESIDE})
        mfig.update({f: 1.0 + k for _, f in ds.MODEL_ONLY})
        mfig.update(ugf_err_pct=3 + k, closed_loop_max_re_mhz=-0.1)
        log("model", c, mfig, "command.log")
        with open(spec / "model" / c / "model_loads.csv", "w") as f:
            f.write(f"# model_loads: a test record at {c}\n")
            f.write("range,cl_pf,pm_deg,ugf_mhz\n")
            for r, cl0 in (("light", 8), ("heavy", 40), ("bare", 0.5)):
                for cl in (2, 5, 15, 20, 60, 100, 150):
                    f.write(f"{r},{cl},{90 - 300 / (cl + cl0) - k:.2f},{200 / (cl + cl0):.3f}\n")
    log("supply", "tt", {"idd_ua": 285, "ibias_ua": 16.8})
    log("psrr", "tt", {"psrr_db": 69})
    log("noise", "tt", {"noise_nv": 169, "noise_rc_nv": 2.9, "noise_rc_pct": 0.03}, "command.log")
    (spec / "noise" / "tt" / "noise.sp").write_text(
        "noise: ensmill at 100 kHz, core from its blocks' schematics\n")
    for c in ("tt", "ss_cold"):
        s = [0.1 * ((n * 7) % 11 - 5) for n in range(1, 41)]
        for n, v in enumerate(s, 1):
            log("offset", f"{c}_sample_{n}", {"offset_mv": v, "offset_1v2_mv": v + 0.1})
        m = sum(s) / 40
        sg = math.sqrt(sum((x - m) ** 2 for x in s) / 39)
        values += [f'offset,"{c}, 3sigma of 40 samples",{m - 3 * sg!r},mV,schematic',
                   f'offset,"{c}, 3sigma of 40 samples",{m + 3 * sg!r},mV,schematic']
    for r in rows:
        if r["name"] == "offset":
            items.append({"name": "offset", "status": "pass", "text": ""})
            continue
        if r["figure"].startswith("range_"):
            items.append({"name": r["name"], "status": "fail",
                          "text": "there is no [[bench]] named range_x yet"})
            continue
        mid = (r.get("min", 0) + r.get("max", 2 * r.get("min", 0) + 100)) / 2
        if r.get("samples"):
            for c in r.get("corners", CORNERS):
                values += [f"{r['name']},{c} sample {n},{mid + ((n * 7) % 11 - 5) / 10},{r.get('unit', '')},schematic"
                           for n in range(1, r["samples"] + 1)]
        else:
            values += [f"{r['name']},{c},{mid + k},{r.get('unit', '')},schematic"
                       for k, c in enumerate(r.get("corners", CORNERS))]
        if r.get("stretch"):
            notes.append(f"stretch row {r['name']}, met on the schematic: {mid}")
        else:
            items.append({"name": r["name"], "status": "pass", "text": ""})
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    faults = [{"name": "layout_bare_resistor_width", "status": "pass",
               "text": "caught by spec:least_bare: -20.7 deg (at least 45) at ss_cold"}]
    (w / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {},
                                               "checks": {"spec": {"items": items, "notes": notes},
                                                          "faults": {"items": faults}}}))
    (w / "netlists").mkdir()
    (w / "netlists" / "ensmill_core.spice").write_text(
        "* ensmill_core, extracted by Magic\n.subckt ensmill_core\n")
    for cell in ("ensmill_bias", "ensmill_range"):
        (w / "netlists" / f"{cell}.schematic.spice").write_text(f"* {cell}\n")
    c = root / "ensmill_core"
    (c / "spec").mkdir(parents=True)
    for k, x in enumerate(["tt", "ss_cold", "ff_cold"]):
        (c / "spec" / "core_loop" / x).mkdir(parents=True)
        (c / "spec" / "core_loop" / x / "post.log").write_text(
            f"pm_deg = {70 + k}\nugf_mhz = 3\nheavy_pm_deg = {72 + k}\nlight_pm_deg = {70 + k}\n"
            f"bare_pm_deg = {71 + k}\n")
    (c / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                           + "".join(f"core_pm,{x},{70 + k},deg,layout\n"
                                                     for k, x in enumerate(["tt", "ss_cold", "ff_cold"])))
    (c / "netlists").mkdir()
    (c / "netlists" / "ensmill_core.spice").write_text("* ensmill_core, extracted by Magic\n")
    (c / "report.json").write_text(json.dumps({
        "verdict": "PASS", "figures": {"spec.core_pm": 70.0},
        "checks": {"drc": {"items": [{"name": "ensmill_core", "status": "pass", "text": "no violation"}]},
                   "lvs": {"items": [{"name": "ensmill_core", "status": "pass", "text": "match"}]},
                   "spec": {"items": [{"name": "core_pm", "status": "pass", "text": ""}]}}}))
    return root


@pytest.fixture
def runs(tmp_path):
    return fake_runs(tmp_path / "runs")


def generate(runs, tmp_path, readme=True):
    doc = tmp_path / "doc"
    me = tmp_path / "README.md"
    me.write_text(f"# x\n\n## Results\n\n{ds.README_BEGIN}\nSTALE BLOCK\n{ds.README_END}\n\nafter\n")
    args = ["--runs", str(runs), "--doc", str(doc), "--readme", str(me)]
    return ds.main(args if readme else args + ["--no-readme"]), doc, me


def test_whole_generator(runs, tmp_path, capsys):
    rc, doc, me = generate(runs, tmp_path)
    assert rc == 0, capsys.readouterr().err
    text = (doc / "datasheet.md").read_text()
    assert text.startswith("<!-- Generated by doc/datasheet.py from ")
    assert "do not edit -->" in text.splitlines()[0]
    # the optional model records are absent: said so, never a zero
    assert "not in this run" in text
    assert "Not drawn: the model bench's model_step.csv is not in this run." in text
    assert (doc / "datasheet_loads.png").is_file() and (doc / "datasheet_offset.png").is_file()
    assert not (doc / "datasheet_step.png").exists()
    assert "extracted core, schematic bias and range logic" in text
    readme = me.read_text()
    assert "STALE BLOCK" not in readme and readme.endswith("after\n")
    assert re.search(r"\| pm_heavy \(loop_heavy.pm_deg\) \| >= 55 deg \|", readme)


def test_model_records_drawn(runs, tmp_path, capsys):
    tt = runs / "ensmill" / "spec" / "model" / "tt"
    (tt / "model_step.csv").write_text("# model_step: a test record\nt_us,heavy_mv,light_mv,bare_mv\n"
                                       + "".join(f"{t / 10},{-400 * 0.5 ** t},{-400 * 0.3 ** t},{-400 * 0.2 ** t}\n"
                                                 for t in range(100)))
    hdr = "freq_hz," + ",".join(f"{s}_{r}_{q}" for r in ("heavy", "light", "bare") for s in ("model", "tr")
                                for q in ("db", "deg"))
    (tt / "model_loop.csv").write_text("# model_loop: a test record\n" + hdr + "\n" + "".join(
        f"{10 ** (e / 4)}," + ",".join([f"{80 - 5 * e}", f"{-90 - e}"] * 6) + "\n" for e in range(36)))
    (tt / "command.log").open("a").write("model_heavy_settle_2mv_us = 2.5\n")
    rc, doc, _ = generate(runs, tmp_path, readme=False)
    assert rc == 0, capsys.readouterr().err
    text = (doc / "datasheet.md").read_text()
    assert (doc / "datasheet_step.png").is_file() and (doc / "datasheet_loop.png").is_file()
    assert "a test record" in text
    assert re.search(r"settling to 2 mV, heavy \(model\) \| us \| 2.50 \|", text)


def test_model_offset_and_noise_records(runs, tmp_path, capsys):
    """The model's offset and noise records, whatever their columns: a short
    one is tabled by its header, a long one of samples in mV is drawn in the
    histogram; the offset figures where the model bench prints them."""
    for c in ("tt", "ss_cold"):
        rec = runs / "ensmill" / "spec" / "model" / c / "model_offset.csv"
        rec.write_text("# model_offset: a test record\nsample,sum_mv\n"
                       + "".join(f"{n},{0.1 * (n % 7 - 3)}\n" for n in range(1, 41)))
    (runs / "ensmill" / "spec" / "model" / "tt" / "model_noise.csv").write_text(
        "block,noise_nv\npair,12.5\nbias,150.1\n")
    (runs / "ensmill" / "spec" / "model" / "tt" / "command.log").open("a").write(
        "model_offset_sigma_mv = 1.4\noffset_pair_sigma_mv = 0.9\nmodel_noise_nv = 151\n")
    rc, doc, _ = generate(runs, tmp_path, readme=False)
    assert rc == 0, capsys.readouterr().err
    text = (doc / "datasheet.md").read_text()
    assert "model_offset.csv, column sum_mv, 40 lines, dashed" in text
    assert "| block | noise_nv |" in text and "| bias | 150 |" in text
    assert re.search(r"Offset sigma, the model's block sum \(model_offset_sigma_mv\) \| tt \| 1.40 \|", text)
    assert re.search(r"offset sigma, input pair \(its block's mismatch run\) \| model \| mV \| 0.900 \|", text)
    assert re.search(r"Input-referred noise, the model \| tt, 100 kHz \| 151 \|", text)


@pytest.mark.parametrize("spoil,says", [
    (lambda r: (r / "ensmill/spec/loop_least/ss_hot/post.log").write_text("pm_deg = 55\n"),
     "no figure ugf_mhz"),
    (lambda r: shutil.rmtree(r / "ensmill/spec/loop_safe/sf_cold"), "loop_safe at sf_cold not in this run"),
    (lambda r: (r / "ensmill/spec/offset/tt_sample_3/run.log").write_text(
        "offset_mv = 9\noffset_1v2_mv = 0\n"), "the samples are from another run"),
    (lambda r: (r / "ensmill_core/report.json").write_text(
        (r / "ensmill_core/report.json").read_text().replace('"spec.core_pm": 70.0', '"spec.core_pm": 69.0')),
     "from different runs"),
    (lambda r: (r / "ensmill/report.json").unlink(), "report.json: missing"),
    (lambda r: (r / "ensmill/spec/model/ff_cold/model_loads.csv").write_text(
        "range,cl_pf,pm_deg\nlight,2,3\n"), "no column ugf_mhz"),
    (lambda r: (r / "ensmill/spec/loop_light/tt/post.log").write_text("pm_deg = 74.8 deg\n"),
     "is not a number"),
])
def test_whole_generator_fails(runs, tmp_path, capsys, spoil, says):
    spoil(runs)
    rc, doc, _ = generate(runs, tmp_path, readme=False)
    assert rc == 1
    err = capsys.readouterr().err
    assert err.startswith("datasheet: ") and says in err
    assert not (doc / "datasheet.md").exists()


def test_readme_without_markers_fails(runs, tmp_path, capsys):
    me = tmp_path / "README.md"
    me.write_text("# x\n\n## Results\n")
    rc = ds.main(["--runs", str(runs), "--doc", str(tmp_path / "doc"), "--readme", str(me)])
    assert rc == 1 and "marker lines" in capsys.readouterr().err


def test_limits_read_from_the_lock():
    """The limits printed are the locked file's (never written in the generator)."""
    with open(ROOT / "signoff" / "ensmill.limits.toml", "rb") as f:
        lock = {s["name"]: s for s in tomllib.load(f)["spec"]}
    assert ds.limit_text(lock["pm_heavy"]) == f">= {lock['pm_heavy']['min']:g} deg"
    assert ds.limit_text(lock["offset"]) == f"within +-{lock['offset']['max']:g} mV"


# ---------------------------------------------------------------- margins

@pytest.mark.parametrize("row,value,pct", [
    ({"min": 55}, 71.3, (71.3 - 55) / 55 * 100),            # a min
    ({"max": 3}, 2.82, (3 - 2.82) / 3 * 100),               # a max
    ({"min": -6, "max": 6}, -4.84, (6 - 4.84) / 6 * 100),   # a window, below its middle
    ({"min": -6, "max": 6}, 4.38, (6 - 4.38) / 6 * 100),    # and above
    ({"min": 55}, 50.0, -5 / 55 * 100),                     # a min missed
    ({"max": 40}, 169.4, -(169.4 - 40) / 40 * 100),         # a max missed
    ({"min": -6, "max": 6}, -6.6, -10.0),                   # a window missed
    ({"min": -20}, -15.0, 25.0),                            # a negative min: per cent of |min|
])
def test_margin_pct(row, value, pct):
    assert ds.margin_pct(row, value) == pytest.approx(pct)
    assert ds.margin_cell(row, value) == ds.fmt(ds.margin_pct(row, value))


def test_margin_without_a_per_cent():
    # no limit: no margin; a limit of 0: the distance from it, with the unit
    assert ds.margin_pct({"unit": "deg"}, 70) is None and ds.margin_cell({"unit": "deg"}, 70) == "-"
    assert ds.margin_pct({"min": 0, "unit": "ns"}, 2.85) is None
    assert ds.margin_cell({"min": 0, "unit": "ns"}, 2.85) == "limit 0: +2.85 ns"
    assert ds.margin_cell({"max": 0}, 0) == "limit 0: 0"
    assert ds.margin_cell({"max": 0}, 2) == "limit 0: -2.00"


def mrow(name, pct, stretch=False, zero=False):
    return {"name": name, "pct": pct, "worst": "1.00 x", "where": "tt", "limit": ">= 1 x",
            "stretch": stretch, "zero": zero}


def test_thinnest_line_names_the_least_binding_margin():
    line = ds.thinnest_line([mrow("pm_heavy", 29.6), mrow("inner_light", 2.89), mrow("noise", -323, True),
                             mrow("flow_hold", None, zero=True), mrow("idd", 18.6)])
    assert line.startswith("Thinnest row: **inner_light**, its margin 2.89 % of its limit")
    assert "Stretch rows (they gate nothing): noise -323 %." in line
    assert "Rows with a limit of 0 (flow_hold)" in line
    line = ds.thinnest_line([mrow("pm_heavy", 29.6), mrow("settle_heavy", -6.0)])
    assert line.startswith("Thinnest row: **settle_heavy**, missed by 6.00 % of its limit")
    assert ds.thinnest_line([mrow("noise", -323, True)]).startswith("No binding row")


def test_rows_table_margin_column(runs, tmp_path, capsys):
    """The results table's margin column and the line under it, on the runs
    folder's made-up values (pm_heavy 132.5 deg at tt, its worst; settle_heavy
    5.5 us at ff_cold, over its 3 us; peak_bare 4.5 dB at ff_cold, over its
    1 dB: the thinnest)."""
    rc, doc, me = generate(runs, tmp_path)
    assert rc == 0, capsys.readouterr().err
    readme = me.read_text()
    assert "| row (bench.figure) | limit | tt | worst (where) | margin (% of limit) | netlist | status |" in readme
    assert re.search(r"\| pm_heavy \(loop_heavy.pm_deg\) \| >= 55 deg \| 132 \| 132 \(tt\) \| 141 \|", readme)
    # the offset's window: the worst of its 3 sigma lines (+0.963 mV) against +-6
    off = re.search(r"\| offset \(offset.offset_mv[^\n]*", readme).group(0)
    assert off.split(" | ")[4] == "83.9"
    assert re.search(r"\| logic_bench \(range_rtl.failures, tt\) \| <= 0 \| - \| - \| - \| - \| not built", readme)
    assert re.search(r"\| settle_heavy \(settle.settle_us\) \| <= 3 us \| 1.50 \| 5.50 \(ff_cold\) \| -83.3 \|", readme)
    assert "Thinnest row: **peak_bare**, missed by 350 % of its limit (4.50 dB against <= 1 dB, ff_cold)." \
        in readme
    assert "Thinnest row: **peak_bare**" in (doc / "datasheet.md").read_text()


# ---------------------------------------------------------------- the model's new noise figures

def add_noise_case(runs):
    """The model bench's tt figures of the bias lines' gains and the output
    noise (tests/cases/datasheet_model_noise.log) and its gains record
    (datasheet_model_bias_gains.csv), in the runs folder."""
    tt = runs / "ensmill" / "spec" / "model" / "tt"
    with open(tt / "command.log", "a") as f:
        f.write((CASES / "datasheet_model_noise.log").read_text())
    shutil.copy(CASES / "datasheet_model_bias_gains.csv", tt / "model_bias_gains.csv")


def test_model_noise_figures_in_the_datasheet(runs, tmp_path, capsys):
    add_noise_case(runs)
    figs = ds.read_figures(runs / "ensmill" / "spec" / "model" / "tt")
    assert figs["tr_gain_tail_vv"] == 0.248203 and figs["noise_out_rms_light_uv"] == 556.945
    rc, doc, _ = generate(runs, tmp_path, readme=False)
    assert rc == 0, capsys.readouterr().err
    text = (doc / "datasheet.md").read_text()
    # the model / whole table, tt's column (the other corners have no such figure)
    assert re.search(r"\| gain to the input from the gate of the tail, XMT \(nbias\), 100 kHz \| model / whole "
                     r"\| V/V \| 0.257 / 0.248 \| not in this run / not in this run \|", text)
    assert re.search(r"\| gain to the input from the gate of P3, XP3 \(pbias\), 100 kHz \| model / whole \| V/V "
                     r"\| 0.0218 / 0.0211 \|", text)   # three significant figures
    assert re.search(r"\| output noise, 1 kHz to 10 MHz, rms, light \(20 kOhm // 20 pF\) \| model / whole "
                     r"\| uV rms \| 571 / 557 \|", text)
    # the noise rows of the supply section: the transistors' figure, the model's in the conditions
    assert re.search(r"\| Output noise, 1 kHz to 10 MHz, rms, heavy range \| 20 kOhm // 100 pF to 0.9 V, "
                     r"inp 1.0 V; .noise, 20 points a decade; tt; the model 256 \| 250 \| - \| uV rms \|", text)
    assert re.search(r"tt; the model 0.257 / 0.338 / 0.0218 \| 0.248 / 0.332 / 0.0211 \| - \| V/V \|", text)
    # the gains record, tabled by its header
    assert "| tail | ensmill_input.XMT | nbias | 0.257 | 0.248 | 0.249 |" in text


def test_model_noise_figures_absent_read_not_in_this_run(runs, tmp_path, capsys):
    rc, doc, _ = generate(runs, tmp_path, readme=False)
    assert rc == 0, capsys.readouterr().err
    text = (doc / "datasheet.md").read_text()
    assert re.search(r"\| Output noise, 1 kHz to 10 MHz, rms, light range \| [^|]*the model not in this run "
                     r"\| not in this run \|", text)
    assert "The model's bias lines' gain record (model_bias_gains.csv) is not in this run." in text


def test_model_noise_figure_garbled_fails(runs, tmp_path, capsys):
    add_noise_case(runs)
    log = runs / "ensmill" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("tr_gain_tail_vv = 0.248203", "tr_gain_tail_vv = 0.248 V/V"))
    rc, _, _ = generate(runs, tmp_path, readme=False)
    assert rc == 1 and "figure tr_gain_tail_vv" in capsys.readouterr().err


def test_offset_row_takes_its_own_samples(runs, tmp_path, capsys):
    """The offset bench's folder holds the 300 samples of the offset300_*
    rows as well; the offset row's statistic is of its first 40 (seeds 1 to
    40), so samples 41 and on (here far off) must not move it."""
    for c in ("tt", "ss_cold"):
        for n in range(41, 46):
            d = runs / "ensmill" / "spec" / "offset" / f"{c}_sample_{n}"
            d.mkdir(parents=True)
            (d / "run.log").write_text("offset_mv = 50\noffset_1v2_mv = 50\n")
    rc, doc, me = generate(runs, tmp_path)
    assert rc == 0, capsys.readouterr().err


# ---------------------------------------------------------------- the three ranges

def test_three_ranges_in_the_datasheet(runs, tmp_path, capsys):
    """The pins, the code table, the ranges side by side, the wrong loads in
    plain words, the bare range's peaking and the range switches."""
    rc, doc, me = generate(runs, tmp_path)
    assert rc == 0, capsys.readouterr().err
    text = (doc / "datasheet.md").read_text()
    # the pin table has both range pins, each with its open level
    assert re.search(r"\| bare \| range select, [^|]*weak pull-down[^|]*Left open, the pin read 2.00e-12 V at most",
                     text)
    assert re.search(r"\| heavy \| range select, [^|]*weak pull-down", text)
    # the code table: 1 1 selects bare, and why
    assert "| vdd | vdd | bare | 1 0 1 |" in text
    assert "| 0 or open | 0 or open | light (the default) | 1 0 0 |" in text
    assert re.search(r"Both at vdd \(a conflicting code\) select the bare range.*the bare range on 100 pF: PM "
                     r"80.0 deg at tt, stable\).*heavy range on a small load is not stable \(on 5 pF: PM "
                     r"-34.0 deg at ff_cold", text)
    # the three ranges side by side
    assert ("| parameter | conditions | bare: min / typ / max | light: min / typ / max | heavy: min / typ / max |"
            in text)
    assert re.search(r"\| Settling on the least load, alone \| 2 pF, no resistor \| 0.950 at every corner \| - \| - \|",
                     text)
    # each range on the others' loads: not stable under 45 deg, worst corner
    assert re.search(r"\| heavy \| \*\*not stable\*\*: PM -34.0 deg \(ff_cold\), UGF 21.0 MHz \(tt\); loop_wrong \| "
                     r"\*\*not stable\*\*: PM 16.0 deg \(ff_cold\)", text)
    assert re.search(r"\| light \(the default\) \| \*\*not stable\*\*: PM 43.0 deg \(ff_cold\)[^|]*\| stable: PM "
                     r"66.0 deg \(ff_cold\)[^|]*loop_light, row pm_light \| stable: [^|]*loop_safe, row loop_safe \|",
                     text)
    assert re.search(r"\| bare \| stable: [^|]*row pm_bare \| stable: [^|]*loop_change, row change_pm_bare \| "
                     r"stable: PM 80.0 deg \(tt\)", text)
    assert ("Not stable (PM under 45 deg at some corner): the light range on 5 pF, the heavy range on 5 pF, the "
            "heavy range on 20 pF.") in text
    # the bare range's closed loop and the switches, each corner
    assert "| 2 pF alone | dB | 1.50 | 2.50 | 3.50 | 4.50 | 5.50 |" in text
    assert re.search(r"\| [^|]*\(sw_on_ohm\) \| Ohm \| 76.0 \| 75.0 \| 74.0 \| 73.0 \| 72.0 \|", text)
    assert re.search(r"\| [^|]*\(tg_leak_pa\) \| pA \| 0.400 \|", text)
    # the model beside the transistors, the bare range too
    assert re.search(r"\| outer PM, bare, 2 pF alone \(transistors: loop_bare_least.open_pm_deg\) \| deg \| "
                     r"55.0 / 50.0 \|", text)
    # the core alone, each range's worst
    assert "each range's worst: bare 71.0 (tt) / 71.0 / 73.0 (ff_cold) deg" in text
    # the new rows reach the README's results block, with the thinnest-row line
    readme = me.read_text()
    for row in ("pm_bare", "least_bare", "change_pm_bare", "change_ugf_light", "settle_bare", "inner_bare"):
        assert re.search(rf"\| {row} \(", readme), row
    assert "Thinnest row: **" in readme
    assert "planted faults: layout_bare_resistor_width caught by spec:least_bare." in readme
    assert (doc / "datasheet_loads.png").stat().st_size > 10000


@pytest.mark.parametrize("pm,words", [(45.0, "stable"), (44.99, "**not stable**")])
def test_wrong_load_edge(runs, tmp_path, capsys, pm, words):
    """45 deg at the worst corner is stable, a hair under it is not."""
    for k, c in enumerate(CORNERS):
        log = runs / "ensmill" / "spec" / "loop_wrong" / c / "post.log"
        log.write_text(log.read_text().replace(f"light_5p_pm_deg = {47 - k:g}", f"light_5p_pm_deg = {pm + k:g}"))
    rc, doc, _ = generate(runs, tmp_path, readme=False)
    assert rc == 0, capsys.readouterr().err
    text = (doc / "datasheet.md").read_text()
    assert f"| light (the default) | {words}: PM {ds.fmt(pm)} deg (tt)" in text


@pytest.mark.parametrize("spoil,says", [
    (lambda r: (r / "ensmill/spec/loop_wrong/ss_cold/post.log").write_text("heavy_20p_pm_deg = 20\n"),
     "loop_wrong/ss_cold: no figure"),
    (lambda r: shutil.rmtree(r / "ensmill/spec/closed_bare/ff_cold"), "closed_bare at ff_cold not in this run"),
    (lambda r: (r / "ensmill/spec/ledger/tt/command.log").write_text("core_ino_12_gnd_ua = 40\n"),
     "ledger/tt: no figure"),
    (lambda r: (r / "ensmill/spec/model/sf_cold/model_loads.csv").write_text(
        "range,cl_pf,pm_deg,ugf_mhz\nlight,2,3,4\nheavy,2,3,4\n"), "no line of the bare range"),
    (lambda r: (r / "ensmill/spec/model/sf_cold/model_loads.csv").write_text(
        "range,cl_pf,pm_deg,ugf_mhz\nlight,2,3,4\nheavy,2,3,4\nbare,2,3,4\nmedium,2,3,4\n"), "range 'medium'"),
    (lambda r: (r / "ensmill_core/spec/core_loop/ss_cold/post.log").write_text("pm_deg = 60\n"),
     "core_loop/ss_cold: no figure"),
    (lambda r: (r / "ensmill/spec/buffer/tt/run.log").write_text("err_mv = 2\n"), "buffer/tt: no figure"),
])
def test_three_ranges_inputs_missing_fail(runs, tmp_path, capsys, spoil, says):
    spoil(runs)
    rc, doc, _ = generate(runs, tmp_path, readme=False)
    assert rc == 1
    err = capsys.readouterr().err
    assert err.startswith("datasheet: ") and says in err, err
    assert not (doc / "datasheet.md").exists()
