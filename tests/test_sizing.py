# ==============================================================================
# test_sizing.py : worst-corner budgets of ldo_fvf
# ==============================================================================

import math
import os
import subprocess
import sys

import pytest

from adaptivetiles import gmid
from adaptivetiles.blocks.ldo_fvf import sizing
from conftest import ROOT

IMPEDANCE = 1 / (2 * math.pi * 100e3 * 1e-6)
AVAILABLE = math.hypot(1, 2.3)


class FakeTables:
    """Drain current linear in VGS (id_w = slope VGS) for every device and length."""

    path = "fake.npz"
    vgs = (0.0, 1.95)

    def __init__(self, slopes, gain=1e6):
        self.slopes = slopes
        self.gain = gain
        self.corners = list(slopes)

    def point(self, device, corner, l, vds, vgs=None, gm_id=None):
        if corner not in self.slopes:
            raise gmid.GmidError(f"corner '{corner}' was not swept")
        if not 0 <= vgs <= 1.95:
            raise gmid.GmidError(f"VGS {vgs:g} V is outside the sweep")
        if vgs == 0:
            raise gmid.GmidError(f"{device} carries no current at VGS 0 V")
        slope = self.slopes[corner]
        return {"vgs": vgs, "id_w": slope * vgs, "gm_id": 1 / vgs, "gm_gds": self.gain,
                "gm_w": slope}


def corner(vin=1.6, temp=27.0, res="nominal", cap="nominal"):
    return {"vin": vin, "temp": temp, "res": res, "cap": cap}


def ordered(first, second, swap):
    return dict(reversed(list(first.items()) + list(second.items())) if swap
                else list(first.items()) + list(second.items()))


# ------------------------------------------------------------------------------
# Worst corners, unequal values in both orders
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("swap", [False, True])
def test_pass_width_takes_the_weakest_corner(swap):
    corners = ordered({"weak": corner()}, {"strong": corner()}, swap)
    figures = sizing.pass_width(FakeTables({"weak": 1e-5, "strong": 2e-5}), corners)
    assert figures["corner"] == "weak"
    assert figures["width_um"] == pytest.approx(5e-3 / (1e-5 * 1.45))


@pytest.mark.parametrize("swap", [False, True])
def test_leakage_takes_the_leakiest_corner(swap):
    corners = ordered({"low": corner(vin=1.95)}, {"high": corner(vin=1.95)}, swap)
    figures = sizing.pass_leakage(FakeTables({"low": 1e-12, "high": 3e-12}), corners, 500)
    assert figures["corner"] == "high"
    assert figures["leak_na"] == pytest.approx(500 * 3e-12 * 0.1 * 1e9)


@pytest.mark.parametrize("swap", [False, True])
def test_headroom_takes_the_highest_gate_drive(swap):
    corners = ordered({"slow": corner()}, {"fast": corner()}, swap)
    figures = sizing.pair_headroom(FakeTables({"slow": 2e-9, "fast": 4e-9}), corners)
    assert figures["corner"] == "slow"
    assert figures["vsg_v"] == pytest.approx(30e-9 / 16 / 2e-9, abs=1e-9)


def test_headroom_only_at_the_lowest_vin():
    corners = {"low": corner(vin=1.6), "high": corner(vin=1.95)}
    figures = sizing.pair_headroom(FakeTables({"low": 4e-9, "high": 2e-9}), corners)
    assert set(figures["devices"][figures["device"]]["per_corner"]) == {"low"}


@pytest.mark.parametrize("swap", [False, True])
def test_trip_takes_the_highest_bias(swap):
    corners = ordered({"cold": corner(temp=-40)}, {"hot": corner(temp=85)}, swap)
    figures = sizing.detector_trip(corners)
    assert figures["slope_1p4"]["corner"] == "hot"
    assert figures["slope_4p9"]["corner"] == "hot"


@pytest.mark.parametrize("swap", [False, True])
def test_trip_takes_the_smallest_ccap(swap):
    corners = ordered({"thin": corner(cap="low")}, {"thick": corner(cap="high")}, swap)
    assert sizing.detector_trip(corners)["slope_1p4"]["corner"] == "thin"


@pytest.mark.parametrize("swap", [False, True])
def test_psrr_takes_the_highest_pass_gm(swap):
    corners = ordered({"low": corner()}, {"high": corner()}, swap)
    figures = sizing.psrr_bound(FakeTables({"low": 4e-5, "high": 8e-5}), corners, 500)
    assert figures["half_vin"]["corner"] == "high"
    assert figures["per_corner"]["high"]["gm_ms"] == pytest.approx(8e-5 * 500 * 1e3)


@pytest.mark.parametrize("swap", [False, True])
def test_quiescent_takes_the_highest_current(swap):
    corners = ordered({"cold": corner(temp=-40, res="high")},
                      {"hot": corner(temp=85, res="low")}, swap)
    figures = sizing.quiescent(FakeTables({"cold": 1e-12, "hot": 1e-12}), corners, 500)
    assert figures["corner"] == "hot"
    assert figures["per_corner"]["hot"]["divider_ua"] == pytest.approx(1.2 / 3.4)


# ------------------------------------------------------------------------------
# Each limit, just inside and just past
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("scale, verdict", [(1.001, True), (0.999, False)])
def test_pass_width_limit(scale, verdict):
    edge = 5e-3 / (1000 * 1.45)
    figures = sizing.pass_width(FakeTables({"ss_cold": edge * scale}),
                                {"ss_cold": corner(temp=-40, res="high", cap="high")})
    assert figures["pass"] is verdict
    assert figures["drawn_um"] == (1000 if verdict else 1005)


@pytest.mark.parametrize("scale, verdict", [(0.999, True), (1.001, False)])
def test_leakage_limit(scale, verdict):
    edge = 0.5 * 1.2 / 3.4e6 / (500 * 0.1)
    figures = sizing.pass_leakage(FakeTables({"ff_hot": edge * scale}),
                                  {"ff_hot": corner(vin=1.95, temp=85, res="low", cap="low")}, 500)
    assert figures["pass"] is verdict


@pytest.mark.parametrize("scale, verdict", [(1.001, True), (0.999, False)])
def test_headroom_limit(scale, verdict):
    edge = 30e-9 / 16 / (1.6 - 0.6 - 0.2)
    figures = sizing.pair_headroom(FakeTables({"ss_cold": edge * scale}),
                                   {"ss_cold": corner(temp=-40)})
    assert figures["pass"] is verdict


@pytest.mark.parametrize("scale, verdict", [(0.999, True), (1.001, False)])
def test_trip_limit(scale, verdict):
    ff_hot = corner(vin=1.95, temp=85, res="low", cap="low")
    ccap = 94 * 1.78e-15 * 5.055 ** 2
    spread = (85 + 273.15) / (27 + 273.15) * 4.0 / 3.4
    edge = ccap * 1.4e3 / (2 * spread)
    figures = sizing.detector_trip({"ff_hot": ff_hot}, mp1=edge * scale,
                                   slopes={"slope_1p4": 1.4e3})
    assert figures["pass"] is verdict
    assert figures["slope_1p4"]["ccap_pf"] == pytest.approx(4.2755, abs=1e-3)
    assert figures["mp1_max_na"] == pytest.approx(edge * 1e9)


def test_trip_units_needed_close_the_budget():
    ff_hot = corner(vin=1.95, temp=85, res="low", cap="low")
    units = sizing.detector_trip({"ff_hot": ff_hot}, mp1=2e-9)["units_needed"]
    spread = (85 + 273.15) / (27 + 273.15) * 4.0 / 3.4
    assert units * 1.78e-15 * 5.055 ** 2 * 1.4e3 >= 2 * 2e-9 * spread
    assert (units - 1) * 1.78e-15 * 5.055 ** 2 * 1.4e3 < 2 * 2e-9 * spread


@pytest.mark.parametrize("scale, verdict", [(0.999, True), (1.001, False)])
def test_psrr_half_vin_limit(scale, verdict):
    edge = AVAILABLE / (100 * IMPEDANCE * 500 * (0.5 + 1e-6))
    figures = sizing.psrr_bound(FakeTables({"ss_cold": edge * scale}),
                                {"ss_cold": corner(temp=-40)}, 500)
    assert figures["half_vin"]["pass"] is verdict
    assert figures["pass"] is True


@pytest.mark.parametrize("scale, verdict", [(0.999, True), (1.001, False)])
def test_psrr_vin_limit(scale, verdict):
    edge = AVAILABLE / (100 * IMPEDANCE * 500 * (0.05 + 1e-6))
    figures = sizing.psrr_bound(FakeTables({"ss_cold": edge * scale}),
                                {"ss_cold": corner(temp=-40)}, 500)
    assert figures["half_vin"]["pass"] is False
    assert figures["vin_095"]["pass"] is verdict
    assert figures["pass"] is verdict


@pytest.mark.parametrize("scale, verdict", [(0.999, True), (1.001, False)])
def test_quiescent_limit(scale, verdict):
    # tt: branches at their nominal 370 nA and 300 nA of divider leave 830 nA of leakage
    edge = (1.5e-6 - 370e-9 - 1.2 / 4e6) / (500 * 0.1)
    figures = sizing.quiescent(FakeTables({"tt": edge * scale}), {"tt": corner(vin=1.8)}, 500)
    assert figures["pass"] is verdict


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------


def test_conditions_of_the_locked_limits():
    found = sizing.conditions(os.path.join(ROOT, gmid.LIMITS))
    assert len(found) == 7
    assert found["ss_cold"] == {"vin": 1.6, "temp": -40.0, "res": "high", "cap": "high"}
    assert found["sf"]["res"] == "nominal"


@pytest.mark.parametrize("text", [
    None,
    "[[corner]\nname = 'tt'\n",
    "[[corner]]\nname = 'tt'\ntemp = 27\n",
    "[[corner]]\nname = 'tt'\nvdd = 'high'\ntemp = 27\n",
    "[[corner]]\nname = 'tt'\nvdd = 1.8\ntemp = 27\nres = 'extreme'\n",
    "[[corner]]\nname = 'tt'\nvdd = -1.8\ntemp = 27\n",
    "kind = 'analog'\n",
])
def test_conditions_refuse_bad_files(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.conditions(str(path))


def test_drive_outside_the_sweep_fails():
    tables = FakeTables({"tt": 1e-9})
    with pytest.raises(sizing.SizingError):
        sizing.drive(tables, "pfet_01v8", "tt", 0.5, 0.4, 1e-6)


def test_unswept_corner_fails():
    with pytest.raises(gmid.GmidError):
        sizing.report(FakeTables({"tt": 1e-5}), {"nocorner": corner()})


@pytest.mark.parametrize("args", [["--tables", "nofile.npz"], ["--width", "-5"],
                                  ["--width", "nan"]])
def test_main_refuses_bad_input(args, capsys):
    assert sizing.main(args) == 2
    error = capsys.readouterr().err
    assert error.startswith("error:") and error.count("\n") == 1


# ------------------------------------------------------------------------------
# The swept tables, end to end
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def tables():
    before = os.getcwd()
    os.chdir(ROOT)
    try:
        yield gmid.load()
    finally:
        os.chdir(before)


@pytest.fixture(scope="module")
def budgets(tables):
    return sizing.report(tables, sizing.conditions(os.path.join(ROOT, gmid.LIMITS)))


def test_pass_device_on_the_tables(budgets):
    width = budgets["pass_width"]
    assert width["corner"] == "ss_cold"
    assert width["width_near_um"] < width["width_um"] <= width["drawn_um"]
    assert width["drawn_um"] % 5 == 0 and width["pass"]


def test_leakage_on_the_tables(budgets):
    leakage = budgets["pass_leakage"]
    assert leakage["corner"] == "ff_hot" and leakage["pass"]
    assert leakage["limit_na"] == pytest.approx(0.5 * 1.2 / 3.4e6 * 1e9)
    assert leakage["short"]["leak_na"] > 100 * leakage["leak_na"]


def test_headroom_on_the_tables(budgets):
    headroom = budgets["pair_headroom"]
    assert headroom["device"] == "pfet_01v8_lvt" and headroom["corner"] == "ss_cold"
    lvt, plain = (headroom["devices"][name]["vsg_v"] for name in ("pfet_01v8_lvt", "pfet_01v8"))
    assert 0 < lvt < plain < 1.0


def test_trip_and_iq_on_the_tables(budgets):
    trip = budgets["detector_trip"]
    assert trip["slope_1p4"]["corner"] == "ff_hot"
    assert trip["pass"] is (trip["slope_1p4"]["pass"] and trip["slope_4p9"]["pass"])
    assert budgets["quiescent"]["corner"] == "ff_hot"


def test_psrr_on_the_tables(budgets):
    psrr = budgets["psrr_bound"]
    for name in ("ss_cold", "sf"):
        point = psrr["per_corner"][name]
        assert 5 < point["gm_ms"] < 100 and point["need_vin_095"] < point["need_half_vin"]


def test_main_prints_figures_and_the_table_file(tables):
    result = subprocess.run([sys.executable, "-m", "adaptivetiles.blocks.ldo_fvf.sizing"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ", 1) for line in result.stdout.splitlines())
    assert found["tables"] == tables.path
    assert found["pass_width.corner"] == "ss_cold"
    assert found["quiescent.pass"] in ("yes", "no")
