# ==============================================================================
# test_loop.py : loop and psrr benches, loop study measurements
# ==============================================================================

import importlib.util
import math
import os

import numpy as np
import pytest

from adaptivetiles.blocks.ldo_fvf import ldo
from conftest import ROOT, bench_deck, figures, run_ngspice

PATH = os.path.join(ROOT, "studies", "loop", "study.py")
SPEC = importlib.util.spec_from_file_location("loop_study", PATH)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

CASES = os.path.join(ROOT, "tests", "cases")


def two_pole(gain, pole1, pole2):
    """Phase margin (deg) and crossover (Hz) of gain / ((1 + s/p1)(1 + s/p2))."""
    low, high = pole1, gain * pole1 * 10
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / math.hypot(1, middle / pole1) / math.hypot(1, middle / pole2)
        low, high = (middle, high) if size > 1 else (low, middle)
    return 180 - math.degrees(math.atan(middle / pole1) + math.atan(middle / pole2)), middle


def second_pole(gain, pole1, margin):
    low, high = pole1, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (low, middle) if two_pole(gain, pole1, middle)[0] > margin else (middle, high)
    return middle


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    path = tmp_path_factory.mktemp("loop_block") / "ldo_fvf.spice"
    path.write_text(ldo.ldo_fvf().spice())
    return str(path)


def stand_in(folder, gain, pole1, pole2):
    params = folder / "params.spice"
    params.write_text(f".param gain={gain} pole1={pole1} pole2={pole2}\n")
    return [str(params), os.path.join(CASES, "loop_standin.spice")]


def loop_bench(folder, dut, iload="1m", boost=0, models=True):
    deck = bench_deck("loop.sp", dut, models=models)
    deck = deck.replace(".param iload = 1m", f".param iload = {iload}")
    deck = deck.replace(".param boost = 0", f".param boost = {boost}")
    return run_ngspice(deck, str(folder))


# ------------------------------------------------------------------------------
# Margin of the loop bench on a two-pole stand-in
# ------------------------------------------------------------------------------


# 39.5 and 40.5 deg either side of the 40 deg row
@pytest.mark.parametrize("margin", [39.5, 40.5])
def test_loop_bench_margin_just_past_40(tmp_path, margin):
    pole2 = second_pole(1000, 1.0, margin)
    expected, crossover = two_pole(1000, 1.0, pole2)
    result = loop_bench(tmp_path, stand_in(tmp_path, 1000, 1.0, pole2), models=False)
    found = figures(result.stdout)
    assert found["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert (found["pm_deg"] < 40) == (margin < 40)
    assert found["ugf_khz"] * 1e3 == pytest.approx(crossover, rel=0.02)


def test_loop_bench_fails_where_vout_does_not_regulate(tmp_path):
    # a gain of 9 leaves VOUT 10% below 1.2 V at the operating point
    result = loop_bench(tmp_path, stand_in(tmp_path, 9, 1.0, 1e4), models=False)
    assert "pm_deg" not in figures(result.stdout)
    assert "does not regulate" in result.stdout


def test_loop_bench_fails_on_positive_feedback(tmp_path):
    result = loop_bench(tmp_path, stand_in(tmp_path, -1000, 1.0, 1e4), models=False)
    assert "pm_deg" not in figures(result.stdout)


@pytest.mark.parametrize("text", ["* nothing here\n", ".subckt ldo_fvf vin vss\nx1 vin\n.ends\n"])
def test_loop_bench_without_a_good_cell_gives_no_margin(tmp_path, text):
    cell = tmp_path / "cell.spice"
    cell.write_text(text)
    result = loop_bench(tmp_path, str(cell), models=False)
    assert "pm_deg" not in figures(result.stdout)


# ------------------------------------------------------------------------------
# Margin of the block against a second method and a hand figure
# ------------------------------------------------------------------------------


def test_block_margin_against_an_inductor_break(tmp_path, block):
    bench = figures(loop_bench(tmp_path, block, iload="1m").stdout)
    deck = bench_deck(os.path.join("..", "tests", "cases", "loop_inductor.sp"), block)
    result = run_ngspice(deck, str(tmp_path))
    assert result.returncode == 0, result.stdout[-2000:]
    second = study.margins_file(str(tmp_path / "loop.txt"))
    assert bench["pm_deg"] == pytest.approx(second["pm_deg"], abs=5)
    assert bench["ugf_khz"] == pytest.approx(second["ugf_khz"], rel=0.1)


# Above the output pole the loop gain is the divider's and the amplifier's
# gain times gm of the pass device over the reactance of Cout.
def test_block_crossover_against_pass_gm_and_cout(tmp_path, block):
    bench = figures(loop_bench(tmp_path, block, iload="100u").stdout)
    gm = " + ".join(f"@m.xdut.xpass.xa_{k}.msky130_fd_pr__pfet_01v8[gm]" for k in range(150))
    deck = bench_deck(os.path.join("..", "tests", "cases", "loop_parts.sp"), block)
    result = run_ngspice(deck.replace("PASS_GM", gm), str(tmp_path))
    pass_gm = figures(result.stdout)["pass_gm"]
    data = np.loadtxt(tmp_path / "parts.txt")
    frequency, loop, divider, amplifier = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    k = int(np.argmin(np.abs(np.log(frequency / (bench["ugf_khz"] * 1e3)))))
    hand = divider[k] * amplifier[k] * pass_gm / (2 * math.pi * 1e-6)
    assert hand == pytest.approx(bench["ugf_khz"] * 1e3, rel=0.25)


# ------------------------------------------------------------------------------
# Study measurements
# ------------------------------------------------------------------------------


def test_margins_of_a_two_pole_loop():
    pole2 = second_pole(1000, 1.0, 40.5)
    expected, crossover = two_pole(1000, 1.0, pole2)
    frequency = np.logspace(-2, 7, 900)
    loop = 1000 / ((1 + 1j * frequency / 1.0) * (1 + 1j * frequency / pole2))
    pm, ugf, gm = study.margins(frequency, loop)
    assert pm == pytest.approx(expected, abs=0.2)
    assert ugf == pytest.approx(crossover, rel=0.01)
    assert gm > 0


def test_margins_refuse_a_loop_that_starts_inverted():
    frequency = np.logspace(0, 6, 100)
    with pytest.raises(study.StudyError):
        study.margins(frequency, -1000 / (1 + 1j * frequency / 10.0))


def test_margins_refuse_a_loop_without_a_crossover():
    frequency = np.logspace(0, 6, 100)
    with pytest.raises(study.StudyError):
        study.margins(frequency, 0.5 / (1 + 1j * frequency / 10.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_least_margin_in_both_orders(order):
    rows = [{"where": "a", "pm_deg": 52.0}, {"where": "b", "pm_deg": 39.9}][::order]
    assert study.worst(rows)["where"] == "b"


@pytest.mark.parametrize("rows", [[], [{"where": "a"}], [{"where": "a", "pm_deg": float("nan")}]])
def test_worst_refuses_missing_margins(rows):
    with pytest.raises(study.StudyError):
        study.worst(rows)


def test_summary_counts_a_margin_just_past_40():
    rows = [{"scheme": "C", "bench": "loop", "boost": 0, "corner": "tt", "iload": "1m",
             "pm_deg": 39.9}, {"scheme": "C", "bench": "loop", "boost": 0, "corner": "tt",
                               "iload": "5m", "pm_deg": 40.1}]
    line = study.summary(rows)[0]
    assert "39.9 deg at tt 1m" in line and "1 below 40 deg" in line


@pytest.mark.parametrize("text", ["", "1 2\n3 4\n", "1 x 3\n"])
def test_garbled_loop_file_fails(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.margins_file(str(path))


def test_missing_figure_fails(tmp_path, block):
    (tmp_path / "run").mkdir()
    corner = study.corners()["tt"]
    deck_path = tmp_path / "short.sp"
    deck_path.write_text("* short\n.control\necho \"pm_deg = 45\"\n.endc\n.end\n")
    saved = study.BENCHES["loop"]
    study.BENCHES["loop"] = (str(deck_path), saved[1])
    try:
        with pytest.raises(study.StudyError):
            study.run("loop", "tt", corner, {}, block, str(tmp_path / "run"))
    finally:
        study.BENCHES["loop"] = saved
