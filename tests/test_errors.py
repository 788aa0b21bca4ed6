"""Tests of the model's offset and noise parts (model/errors.py): the row's
arithmetic, the parsers of ngspice's output, the decks' renaming and the
referral of noise through known gains; no simulator is run."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import errors  # noqa: E402
from oprun import OpError  # noqa: E402


# ---------------------------------------------------------------------------
# the offset row's arithmetic

def test_rss_of_block_sigmas():
    assert errors.rss([3.0, 4.0]) == pytest.approx(5.0)
    assert errors.rss([1.29, 1.30, 0.066]) == pytest.approx(math.sqrt(1.29**2 + 1.30**2 + 0.066**2))
    assert errors.rss([]) == 0.0


def test_row_figure_takes_the_mean_whichever_its_sign():
    assert errors.row_figure(-1.0, 2.0) == pytest.approx(7.0)
    assert errors.row_figure(1.0, 2.0) == pytest.approx(7.0)
    assert errors.row_figure(0.0, 1.5) == pytest.approx(4.5)


def test_sample_stats_uses_n_minus_1():
    mean, sigma = errors.sample_stats([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


@pytest.mark.parametrize("bad", [[1.0], [1.0, math.nan], [1.0, math.inf, 2.0]])
def test_sample_stats_refuses_short_or_nonfinite(bad):
    with pytest.raises(OpError):
        errors.sample_stats(bad)


# ---------------------------------------------------------------------------
# the parser of the fixtures' printed values

GOOD = """Circuit: errors: pair fixtures
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
E pair 0 3.4241E-08
E pair 1 -1.2e-08
E other 0 5
E pair 2 0
"""


def test_parse_draws_reads_the_label_in_order():
    x = errors.parse_draws(GOOD, "pair", 3)
    np.testing.assert_allclose(x, [3.4241e-8, -1.2e-8, 0.0])
    np.testing.assert_allclose(errors.parse_draws(GOOD, "other", 1), [5.0])


@pytest.mark.parametrize("text, n", [
    (GOOD, 4),                                            # short: copy 3 missing
    (GOOD.replace("E pair 1 -1.2e-08", "E pair 1 -1.2e-0x"), 3),   # garbled number
    (GOOD.replace("E pair 1 -1.2e-08", "E pair 1"), 3),   # value cut off
    (GOOD.replace("E pair 2 0", "E pair 1 0"), 3),        # repeated copy
    (GOOD.replace("E pair 2 0", "E pair 2 nan"), 3),      # not finite
    (GOOD.replace("E pair 2 0", "E pair 7 0"), 3),        # copy out of range
    ("", 1),                                              # nothing printed
])
def test_parse_draws_refuses_garbled_or_short_output(text, n):
    with pytest.raises(OpError):
        errors.parse_draws(text, "pair", n)


# ---------------------------------------------------------------------------
# decks

def test_mismatch_header_switches_mismatch_on_with_its_seed(tmp_path):
    hdr = tmp_path / "h.spice"
    hdr.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = Path(errors.mismatch_header(str(hdr), str(tmp_path), 12)).read_text()
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".param MC_PR_SWITCH=0" in text
    assert ".option seed=12" in text and "seed=1 " not in text


def test_mismatch_header_without_the_switch_raises(tmp_path):
    hdr = tmp_path / "h.spice"
    hdr.write_text("* no switch\n.temp 27\n")
    with pytest.raises(OpError):
        errors.mismatch_header(str(hdr), str(tmp_path), 3)


def test_placed_renames_nets_and_keeps_the_device():
    fields = "XM1 v1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9".split()
    nets = {"v1": "d1_3", "inp": "pinp", "tail": "tail_3", "vss": "0"}
    assert errors.placed(fields, nets, "_3") == \
        "XM1_3 d1_3 pinp tail_3 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9"


def test_schematic_lines_are_found():
    for block, inst in (("ensmill_input", "XM1"), ("ensmill_input", "XR3"), ("ensmill_gain", "XN2L")):
        assert errors.schematic_line(block, inst)[0].lower() == inst.lower()
    with pytest.raises(OpError):
        errors.schematic_line("ensmill_input", "XNONE")


def test_copy_net_moves_copy_0_to_copy_k():
    assert errors.copy_net("xdut_0.xamp.nbias", 7) == "xdut_7.xamp.nbias"
    assert errors.copy_net("out_0", 12) == "out_12"
    assert errors.copy_net("xdut_01.x", 2) == "xdut_01.x"


# ---------------------------------------------------------------------------
# noise: the referral through known gains, the raw files

def test_refer_a_current_through_a_known_transimpedance():
    # 2 pA/rtHz into a node whose transfer to out is 10 kOhm, the input's 0.5:
    # input-referred 2e-12 * 10e3 / 0.5 = 40 nV/rtHz
    e = 2e-12 * errors.refer(10e3 + 0j, 0.5 + 0j)
    assert e == pytest.approx(40e-9)
    # the phase of either transfer does not change the magnitude
    assert errors.refer(10e3j, -0.5) == pytest.approx(2e4)
    with pytest.raises(OpError):
        errors.refer(1.0, 0.0)


def test_bias_power_with_correlated_and_independent_lines():
    # one source seen on both lines: v_pb = beta v_nb, so the input sees
    # |a + b beta|^2 N; the power sum alone would miss the cross term
    n2, beta, a, b = 4e-14, -1.5, 0.6 + 0.1j, 0.2 - 0.05j
    p2, s2 = beta**2 * n2, (1 + beta) ** 2 * n2
    assert errors.bias_power(a, b, n2, p2, s2) == pytest.approx(abs(a + b * beta) ** 2 * n2)
    # independent lines: S = N + P, the powers add
    assert errors.bias_power(a, b, n2, 9e-14, n2 + 9e-14) == \
        pytest.approx(abs(a) ** 2 * n2 + abs(b) ** 2 * 9e-14)


RAW = """Title: noise case
Date: Fri Dec 25 11:00:00  2026
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 3
No. Points: 1
Variables:
	0	frequency	frequency
	1	inoise_spectrum	voltage-density
	2	onoise_spectrum	voltage-density
Values:
 0	1.000000000000000e+05
	1.694056005836284e-07
	1.697765112233445e-07
"""


def test_read_spectrum_reads_a_written_raw(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(RAW)
    got = errors.read_spectrum(str(path), ["inoise_spectrum", "onoise_spectrum"])
    assert got["inoise_spectrum"] == pytest.approx(1.694056005836284e-07)
    assert got["onoise_spectrum"] == pytest.approx(1.697765112233445e-07)


def test_read_spectrum_refuses_truncated_or_missing(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(RAW[: RAW.index("\t1.69")])            # cut in the values
    with pytest.raises(OpError):
        errors.read_spectrum(str(path), ["inoise_spectrum"])
    path.write_text(RAW)
    with pytest.raises(OpError):
        errors.read_spectrum(str(path), ["onoise_xb"])        # no such vector
    path.write_text(RAW.replace("1.000000000000000e+05", "1.000000000000000e+06"))
    with pytest.raises(OpError):
        errors.read_spectrum(str(path), ["inoise_spectrum"])  # not at 100 kHz


DEVICES_RAW = """Title: noise case
Date: Fri Dec 25 11:00:00  2026
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 8
No. Points: 1
Variables:
	0	frequency	frequency
	1	inoise_spectrum	voltage-density
	2	onoise_spectrum	voltage-density
	3	onoise.m.xb.xmn1.msky130_fd_pr__nfet_01v8	voltage-density
	4	onoise.m.xb.xmn1.msky130_fd_pr__nfet_01v8.1overf	voltage-density
	5	onoise.m.xg.xp2.msky130_fd_pr__pfet_01v8_lvt	voltage-density
	6	onoise_r.xb.xrb.rbody	voltage-density
	7	onoise_r.xb.xrb.rbody_1overf	voltage-density
Values:
 0	1.000000000000000e+05
	2.0e-07
	2.0e-07
	3.0e-07
	2.9e-07
	4.0e-08
	1.0e-08
	0.5e-08
"""


def test_device_powers_sum_each_device_once(tmp_path):
    path = tmp_path / "d.raw"
    path.write_text(DEVICES_RAW)
    p = errors.device_powers(str(path))
    assert set(p) == {"xb.xmn1", "xg.xp2", "xb.xrb"}       # the parts (1overf) left out
    assert p["xb.xmn1"] == pytest.approx(9e-14)
    assert errors.power_under(p, ["xb"]) == pytest.approx(9e-14 + 1e-16)
    assert errors.power_under(p, ["xg.xp2", "xg.xn2l"]) == pytest.approx(1.6e-15)
    assert errors.power_under(p, ["x"]) == 0.0               # a prefix is a whole path part
    path.write_text(RAW)                                      # no device vectors
    with pytest.raises(OpError):
        errors.device_powers(str(path))


def test_histogram_counts_every_sample(tmp_path):
    path = tmp_path / "h.csv"
    model = np.array([-1.2, -0.1, 0.2, 0.3, 1.9])
    whole = np.array([-0.4, 0.0, 0.6])
    errors.write_histogram(str(path), model, whole)
    rows = [line.split(",") for line in path.read_text().splitlines()[2:]]
    assert sum(int(r[2]) for r in rows) == 5 and sum(int(r[3]) for r in rows) == 3
    assert float(rows[0][0]) == -1.5 and float(rows[-1][1]) == 2.0


# ---------------------------------------------------------------------------
# the bias lines' gates split, the output noise's band

def test_split_block_puts_each_gate_on_a_port_of_its_own():
    lines = errors.split_block("ensmill_gain", {"XN2L": "g_n2l", "XP3": "g_p3"})
    assert lines[0] == ".subckt ensmill_gain_gates vdd vss v1 v2 v3 nbias pbias g_n2l g_p3"
    assert lines[-1] == ".ends ensmill_gain_gates"
    by_name = {ln.split()[0]: ln.split() for ln in lines[1:-1]}
    assert by_name["XN2L"][1:5] == ["v2", "g_n2l", "vss", "vss"]
    assert by_name["XP3"][1:5] == ["v3", "g_p3", "vdd", "vdd"]
    # every other device as the schematic has it, pbias still on the clamp's P
    assert by_name["XPCL"][2] == "pbias" and by_name["XP2"][2] == "v1"
    assert len(by_name) == len([ln for ln in (ROOT / "cells" / "ensmill_gain.spice").read_text().splitlines()
                                if ln[:1] == "X"])


def test_split_block_refuses_a_missing_device_or_a_resistor():
    with pytest.raises(OpError, match="XNONE not found"):
        errors.split_block("ensmill_input", {"XNONE": "g"})
    with pytest.raises(OpError, match="not a MOS"):
        errors.split_block("ensmill_input", {"XR3": "g"})


def test_gates_deck_drives_each_gate_alone():
    text = errors.gates_deck("h.spice", str(ROOT / "cells" / "ensmill_bias.spice"))
    assert "xin vdd 0 inp out v1 vx nbias g_tail ensmill_input_gates" in text
    assert "xg vdd 0 v1 v2 v3 nbias pbias g_n2l g_p3 ensmill_gain_gates" in text
    for line, net in (("tail", "nbias"), ("n2l", "nbias"), ("p3", "pbias")):
        assert f"vg_{line} g_{line} {net} dc 0 ac 0" in text
    ctl = text[text.index(".control"):].splitlines()
    # the .ac runs in order: inp alone, then each gate alone (the one before switched off)
    on = [ln for ln in ctl if ln.startswith("alter")]
    assert on == ["alter @vinp[acmag] = 0", "alter @vg_tail[acmag] = 1",
                  "alter @vg_tail[acmag] = 0", "alter @vg_n2l[acmag] = 1",
                  "alter @vg_n2l[acmag] = 0", "alter @vg_p3[acmag] = 1"]
    assert sum(ln.startswith("ac lin 1 100000 100000") for ln in ctl) == 4


def test_band_rms_of_white_and_flicker_noise():
    f = np.logspace(3, 7, 81)                       # 1 kHz to 10 MHz, 20 a decade
    # white 100 nV/rtHz: 100n * sqrt(10 MHz - 1 kHz)
    assert errors.band_rms(f, np.full(f.size, 100e-9)) == \
        pytest.approx(100e-9 * math.sqrt(1e7 - 1e3), rel=1e-3)
    # 1/f, 1 uV/rtHz at 1 Hz: exact in ln f, sqrt(1e-12 ln(1e4))
    assert errors.band_rms(f, 1e-6 / np.sqrt(f)) == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=1e-9)
    with pytest.raises(OpError):
        errors.band_rms(f[::-1], np.ones(f.size))


SWEEP_RAW = """Title: noise sweep case
Date: Fri Dec 25 11:00:00  2026
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 2
No. Points: 3
Variables:
	0	frequency	frequency
	1	onoise_spectrum	voltage-density
Values:
 0	1.0e+03
	1.08e-07
 1	1.0e+04
	6.5e-08
 2	1.0e+05
	1.7e-07
"""


def test_read_sweep_reads_and_refuses(tmp_path):
    path = tmp_path / "s.raw"
    path.write_text(SWEEP_RAW)
    f, v = errors.read_sweep(str(path), ["onoise_spectrum"])
    np.testing.assert_allclose(f, [1e3, 1e4, 1e5])
    np.testing.assert_allclose(v["onoise_spectrum"], [1.08e-7, 6.5e-8, 1.7e-7])
    with pytest.raises(OpError):
        errors.read_sweep(str(path), ["inoise_spectrum"])
    path.write_text(SWEEP_RAW[: SWEEP_RAW.index(" 2\t1.0e+05")])   # cut in the values
    with pytest.raises(OpError):
        errors.read_sweep(str(path), ["onoise_spectrum"])


def test_light_rc_is_the_kept_segment_and_the_shorted_four():
    op = {"light": {errors.CASE: {"tn": {"gds": 1e-3}, "tp": {"gds": 1e-3}}}}
    pas = {"rseg": 10e3, "rkept": 11e3}
    # 40 kOhm in parallel with the TG's 500 Ohm
    assert errors.light_rc(op, pas) == pytest.approx(11e3 + 1 / (1 / 40e3 + 2e-3))
