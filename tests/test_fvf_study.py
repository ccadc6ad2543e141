# ==============================================================================
# test_fvf_study.py : fvf peak against Eq. (1), peak finder and parsing
# ==============================================================================

import importlib.util
import math
import os

import numpy as np
import pytest

from adaptivetiles import gmid
from conftest import ROOT

PATH = os.path.join(ROOT, "studies", "fvf", "study.py")
SPEC = importlib.util.spec_from_file_location("fvf_study", PATH)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

TOLERANCE = study.TOLERANCE
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs")


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    found = study.study(runs=str(tmp_path_factory.mktemp("fvf_runs")), workers=2)
    return {row["corner"]: row for row in found}


# ------------------------------------------------------------------------------
# Eq. (1) at every corner
# ------------------------------------------------------------------------------


# With Z_Y of Eq. (2) the formula lands 8 to 15 times above the peak at every
# corner, because C_load sits on node C, not node B. With the node-B impedance
# of the loop it holds, within 4.9%.
def test_eq1_against_simulated_peak_at_every_corner(rows):
    assert tuple(rows) == CORNERS
    for name, row in rows.items():
        assert row["gain_peak"] > 10, name
        assert not study.holds(row["f_g_khz"], row["f_peak_khz"]), name
        assert 5 < row["f_g_ratio"] < 20, name
        assert study.holds(row["f_loop_khz"], row["f_peak_khz"]), name


# Hand calculation at tt from the printed figures of its run:
#   mn1_gm 56.15 nS, mn1_gds 0.5328 nS (ro 1.877 GOhm), mn2_gm 56.05 nS
#   gm1 gm2 ro1 = 56.15e-9 * 56.05e-9 * 1.877e9 = 5.907 uS, so 169.3 kOhm
#   node C (64 fF and 2.71 fF of MN2 gate) at the 16.89 kHz peak is
#   141 MOhm and changes nothing
#   f_g = 1 / (2 pi * 169.3 kOhm * 4.986 pF) = 188.6 kHz
HAND = {"mn1_gm": 56.15e-9, "mn1_gds": 0.5328e-9, "mn2_gm": 56.05e-9,
        "cload": 64e-15, "mn2_cgg": 2.71e-15, "ccap": 4.986e-12, "f_peak": 16.89e3}
HAND_Z_Y = 169.3e3           # Ohm
HAND_F_G = 188.6e3           # Hz


def test_eq1_at_tt_against_hand_calculation(rows):
    row = rows["tt"]
    assert row["mn1_gm_ns"] == pytest.approx(HAND["mn1_gm"] * 1e9, rel=0.01)
    assert row["mn1_ro_gohm"] == pytest.approx(1e-9 / HAND["mn1_gds"], rel=0.01)
    assert row["mn2_gm_ns"] == pytest.approx(HAND["mn2_gm"] * 1e9, rel=0.01)
    assert row["f_peak_khz"] == pytest.approx(HAND["f_peak"] / 1e3, rel=0.01)
    assert row["z_y_kohm"] == pytest.approx(HAND_Z_Y / 1e3, rel=0.02)
    assert row["f_g_khz"] == pytest.approx(HAND_F_G / 1e3, rel=0.02)

    z_y, f_g = study.eq1(HAND, HAND["f_peak"])
    assert z_y == pytest.approx(HAND_Z_Y, rel=2e-3)
    assert f_g == pytest.approx(HAND_F_G, rel=2e-3)


def test_detector_load_from_tables():
    os.chdir(ROOT)
    assert study.detector_load(gmid.load()) == pytest.approx(study.CLOAD, rel=0.02, abs=0)


# ------------------------------------------------------------------------------
# Peak finder
# ------------------------------------------------------------------------------

FREQUENCY = np.logspace(1, 7, 301)


def bandpass(f0, q=5.0, gain=40.0):
    x = FREQUENCY / f0
    return gain / np.sqrt(1 + q ** 2 * (x - 1 / x) ** 2)


@pytest.mark.parametrize("f0", [1e3, 17.1e3, 1e6])
def test_peak_in_the_middle(f0):
    found, gain = study.peak(FREQUENCY, bandpass(f0))
    assert found == pytest.approx(f0, rel=0.005)
    assert gain == pytest.approx(40.0, rel=0.005)


def test_peak_at_either_end_fails():
    falling = 1 / FREQUENCY
    with pytest.raises(study.StudyError, match="end of the sweep"):
        study.peak(FREQUENCY, falling)
    with pytest.raises(study.StudyError, match="end of the sweep"):
        study.peak(FREQUENCY, falling[::-1])


def test_peak_one_point_inside_either_end():
    gain = np.full(9, 0.5)
    gain[1] = 1.0
    assert study.peak(FREQUENCY[:9], gain)[0] == pytest.approx(FREQUENCY[1], rel=0.05)
    assert study.peak(FREQUENCY[:9], gain[::-1])[0] == pytest.approx(FREQUENCY[7], rel=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_peaks_in_both_orders(order):
    low, high = bandpass(1e3, gain=30.0), bandpass(1e5, gain=40.0)
    if order < 0:
        low, high = bandpass(1e3, gain=40.0), bandpass(1e5, gain=30.0)
    found, gain = study.peak(FREQUENCY, np.maximum(low, high))
    assert found == pytest.approx(1e5 if order > 0 else 1e3, rel=0.005)
    assert gain == pytest.approx(40.0, rel=0.005)


@pytest.mark.parametrize("side", ["low", "high"])
def test_peak_must_fall_3db_on_each_side(side):
    gain = np.array([0.5, 0.6, 1.0, 0.6, 0.5])
    k = 0 if side == "low" else 4
    gain[k], gain[1 if side == "low" else 3] = 0.7070, 0.8
    assert study.peak(FREQUENCY[:5], gain)[1] >= 1.0
    gain[k] = 0.7072
    with pytest.raises(study.StudyError, match="3 dB"):
        study.peak(FREQUENCY[:5], gain)


def test_peak_rejects_bad_curves():
    gain = bandpass(1e4)
    for frequency, values in [(FREQUENCY[:2], gain[:2]),
                              (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, gain)),
                              (FREQUENCY[::-1], gain),
                              (FREQUENCY, -gain)]:
        with pytest.raises(study.StudyError):
            study.peak(frequency, values)


# ------------------------------------------------------------------------------
# Eq. (1) evaluation and comparison
# ------------------------------------------------------------------------------

# gm1 gm2 ro1 = 10 uS; Ccap chosen so that f_g is 100 kHz
SYNTHETIC = {"mn1_gm": 1e-7, "mn2_gm": 1e-7, "mn1_gds": 1e-9, "mn1_gmbs": 2e-8,
             "mp1_gds": 1e-10, "cload": 1e-18, "mn2_cgg": 1e-18,
             "ccap": 1e-5 / (2 * math.pi * 1e5)}


def test_eq1_on_synthetic_figures():
    z_y, f_g = study.eq1(SYNTHETIC, 1e5)
    assert z_y == pytest.approx(1e5, rel=1e-6)
    assert f_g == pytest.approx(1e5, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_just_past_the_tolerance(sign):
    _, f_g = study.eq1(SYNTHETIC, 1e5)
    inside = f_g / (1 + sign * (TOLERANCE - 0.002))
    outside = f_g / (1 + sign * (TOLERANCE + 0.002))
    assert study.holds(f_g, inside)
    assert not study.holds(f_g, outside)


@pytest.mark.parametrize("name", ["mn1_gm", "mn2_gm", "mn1_gds", "cload", "mn2_cgg", "ccap"])
def test_eq1_needs_positive_figures(name):
    assert study.eq1(dict(SYNTHETIC, **{name: 1e-30}), 1e5)[1] > 0
    for value in (0.0, -1e-12, float("nan")):
        with pytest.raises(study.StudyError, match=name):
            study.eq1(dict(SYNTHETIC, **{name: value}), 1e5)
    missing = dict(SYNTHETIC)
    del missing[name]
    with pytest.raises(study.StudyError, match=name):
        study.eq1(missing, 1e5)


def test_comparison_rejects_bad_frequencies():
    for model, simulated in [(0.0, 1e3), (1e3, -1e3), (float("nan"), 1e3)]:
        with pytest.raises(study.StudyError):
            study.holds(model, simulated)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_in_both_orders(order):
    found = [{"corner": "a", "ratio": 1.5}, {"corner": "b", "ratio": 0.5}][::order]
    assert study.worst(found, "ratio")["corner"] == "b"
    found = [{"corner": "a", "ratio": 1.2}, {"corner": "b", "ratio": 1.3}][::order]
    assert study.worst(found, "ratio")["corner"] == "b"


def test_worst_rejects_empty_and_bad_ratios():
    with pytest.raises(study.StudyError):
        study.worst([], "ratio")
    with pytest.raises(study.StudyError):
        study.worst([{"corner": "a", "ratio": 0.0}], "ratio")


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------


def printed(**changes):
    values = {name: 1.0 for name in study.FIGURES}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None)


def test_parse_reads_every_figure():
    found = study.parse("Doing analysis\n" + printed(mn1_gm="5.66145E-08"))
    assert found["mn1_gm"] == 5.66145e-08
    assert set(found) == set(study.FIGURES)


@pytest.mark.parametrize("text, message", [
    (printed(f_peak=None), "no f_peak"),
    ("", "no mn1_gm"),
    (printed(f_peak=""), "not a number"),
    (printed(mn2_gds="9.07e-09x"), "not a number"),
    (printed(ccap="$&ccap"), "not a number"),
    (printed(gain_peak="nan"), "nan"),
    (printed() + "\nmn1_gm = 2.0", "twice"),
    ("Error: no such device or model name m.xdut\n" + printed(), "no such device"),
])
def test_parse_fails_on_missing_or_garbled_output(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.parse(text)


def test_curve_fails_when_missing_or_garbled(tmp_path):
    with pytest.raises(study.StudyError, match="unreadable"):
        study.read_curve(str(tmp_path / "ac.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e+01 5.6e-03\n 1.1e+01 five\n")
    with pytest.raises(study.StudyError, match="unreadable"):
        study.read_curve(str(garbled))
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("1\n2\n3\n")
    with pytest.raises(study.StudyError, match="shape"):
        study.read_curve(str(narrow))


def test_run_fails_on_missing_or_empty_netlist(tmp_path):
    with pytest.raises(study.StudyError, match="make parts"):
        study.study(["tt"], runs=str(tmp_path), netlist=str(tmp_path / "none.spice"))
    empty = tmp_path / "fvf.spice"
    empty.write_text(".subckt fvf SENSE C VBN VBP VIN VSS\n.ends fvf\n")
    with pytest.raises(study.StudyError):
        study.study(["tt"], runs=str(tmp_path / "runs"), netlist=str(empty))


def test_corners_fail_on_missing_limits(tmp_path):
    with pytest.raises(study.StudyError):
        study.corners(str(tmp_path / "none.toml"))
    with pytest.raises(study.StudyError, match="workers"):
        study.study(["tt"], runs=str(tmp_path), workers=3)
