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
    # the pass device's fingers are one instance, whose gm counts every finger
    gm = "@m.xdut.xpass.xa.msky130_fd_pr__pfet_01v8[gm]"
    deck = bench_deck(os.path.join("..", "tests", "cases", "loop_parts.sp"), block)
    result = run_ngspice(deck.replace("PASS_GM", gm), str(tmp_path))
    pass_gm = figures(result.stdout)["pass_gm"]
    data = np.loadtxt(tmp_path / "parts.txt")
    frequency, loop, divider, amplifier = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    k = int(np.argmin(np.abs(np.log(frequency / (bench["ugf_khz"] * 1e3)))))
    hand = divider[k] * amplifier[k] * pass_gm / (2 * math.pi * 1e-6)
    assert hand == pytest.approx(bench["ugf_khz"] * 1e3, rel=0.25)


# With FAST forced at ff_hot and no load the boost adds no current that the
# driver's own loop does not carry, so the gate stays where the loop puts it.
def test_forced_boost_leaves_the_gate_at_ff_hot_without_load(tmp_path, block):
    corner = study.corners()["ff_hot"]
    found = {boost: study.run("loop", "ff_hot", corner, {"iload": "0", "boost": boost}, block,
                              str(tmp_path / f"boost{boost}"))
             for boost in (0, 1)}
    assert abs(found[1]["vout_err_pct"]) < 3
    assert found[1]["gate_v"] == pytest.approx(found[0]["gate_v"], abs=0.1)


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


# ------------------------------------------------------------------------------
# Study measurements of the load steps
# ------------------------------------------------------------------------------

TIMES = np.arange(0, 250e-6, 50e-9)


def dips(first, second):
    """VOUT at 1.2 V with two dips leaving the 36 mV band, at 20 us and 60 us."""
    vout = np.full_like(TIMES, 1.2)
    vout[(TIMES > 20e-6) & (TIMES < 25e-6)] -= first
    vout[(TIMES > 60e-6) & (TIMES < 65e-6)] -= second
    return vout


# the last time outside the band counts, whichever dip is deeper
@pytest.mark.parametrize("first, second", [(0.08, 0.04), (0.04, 0.08)])
def test_settling_takes_the_last_excursion(first, second):
    found = study.settling(TIMES, dips(first, second), 1.2)
    assert found == pytest.approx(65e-6 - study.EDGE, abs=0.1e-6)


def test_settling_inside_the_band_is_zero():
    assert study.settling(TIMES, dips(0.035, 0.035), 1.2) == 0


def test_settling_of_a_wave_ending_outside_the_band_fails():
    vout = np.full_like(TIMES, 1.2)
    vout[TIMES > 20e-6] -= 0.037
    with pytest.raises(study.StudyError):
        study.settling(TIMES, vout, 1.2)


def boost(*spans, vdd=1.8):
    wave = np.zeros_like(TIMES)
    for start, stop in spans:
        wave[(TIMES >= start) & (TIMES < stop)] = vdd
    return wave


# a gate that rises by `first` after the first assertion and `second` after the late one
def gate(first, second):
    wave = np.full_like(TIMES, 1.0)
    wave[(TIMES >= 17e-6) & (TIMES < 17.5e-6)] += first
    wave[(TIMES >= 150e-6) & (TIMES < 150.5e-6)] += second
    return wave


@pytest.mark.parametrize("first, second", [(0.030, 0.010), (0.010, 0.030)])
def test_step_figures_find_the_first_and_the_late_assertion(first, second):
    found = study.step_figures(TIMES, dips(0.02, 0.0), gate(first, second),
                               boost((16.9e-6, 70e-6), (149.9e-6, 180e-6)), 1.8, 1.2)
    assert found["assertions"] == 2
    assert found["assert_us"] == pytest.approx(6.9, abs=0.06)
    assert found["kick_mv"] == pytest.approx(1e3 * first, abs=0.01)
    assert found["late_us"] == pytest.approx(139.9, abs=0.06)
    assert found["late_kick_mv"] == pytest.approx(1e3 * second, abs=0.01)
    assert found["late_span_mv"] == pytest.approx(0, abs=1e-9)


def test_step_figures_of_a_wave_ending_outside_the_band_give_no_settling():
    vout = np.full_like(TIMES, 1.2)
    vout[TIMES > 20e-6] -= 0.037
    found = study.step_figures(TIMES, vout, gate(0, 0), boost(), 1.8, 1.2)
    assert "settling_us" not in found
    assert found["end_mv"] == pytest.approx(-37, abs=0.01)


def test_step_figures_without_an_assertion():
    found = study.step_figures(TIMES, dips(0.02, 0.0), gate(0, 0), boost(), 1.8, 1.2)
    assert found["assertions"] == 0 and "assert_us" not in found and "late_us" not in found


@pytest.mark.parametrize("text", ["", "time v(vout)\n0 1.2\n", "time v(vout) v(xdut.gate) v(xdut.boost)\n0 1.2 x 0\n"])
def test_missing_or_garbled_step_wave_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.step_file(str(path), 1.8, 1.2)


def idle_rows(off, on, settling_off=30.0, settling_on=0.0):
    return [{"corner": "tt", "ready": 0, "undershoot_mv": off, "settling_us": settling_off},
            {"corner": "tt", "ready": 1, "undershoot_mv": on, "settling_us": settling_on}]


# just past 100 mV and 50 us either way, with and without the boost
@pytest.mark.parametrize("rows, found", [
    (idle_rows(100.1, 99.9), ["tt"]), (idle_rows(99.9, 99.9), []), (idle_rows(100.1, 100.1), []),
    (idle_rows(90, 40, settling_off=50.1), ["tt"]), (idle_rows(120, 40, settling_on=50.1), [])])
def test_design_figure_just_past_the_idle_rows(rows, found):
    assert study.design_figure(rows) == found


# a held-off run that ends outside the band has missed the settling row
def test_design_figure_counts_a_wave_ending_outside_the_band():
    rows = idle_rows(90, 40)
    del rows[0]["settling_us"]
    rows[0]["end_mv"] = -37.0
    assert study.design_figure(rows) == ["tt"]
    del rows[0]["end_mv"]
    with pytest.raises(study.StudyError):
        study.design_figure(rows)


def test_design_figure_needs_both_runs():
    with pytest.raises(study.StudyError):
        study.design_figure(idle_rows(120, 40)[1:])


# ------------------------------------------------------------------------------
# Gate driver with the boost on
# ------------------------------------------------------------------------------


# With the boost on, the driver's own loop crosses over where the gm of one
# side of its pair meets Cm, as in a Miller-compensated two-stage amplifier.
# Cm is measured alone in the same run.
def test_driver_crossover_with_the_boost_against_pair_gm_and_cm(tmp_path):
    paths = study.netlists(str(tmp_path / "nets"))
    corner = study.corners()["tt"]
    params = {"load": "1u", "excess": "0", "boost": 1}
    found = study.run("driver", "tt", corner, params, paths["driver"], str(tmp_path / "loop"))
    deck = study.deck(study.BENCHES["driver"][0], corner, params, paths["driver"])
    side = " + ".join(f"@m.xpair.xa_{k}.msky130_fd_pr__pfet_01v8_lvt[gm]" for k in range(2))
    deck = deck.replace("xcm    y gate ldo_fvf_ea_driver_cm\n",
                        "xcm    y gate ldo_fvf_ea_driver_cm\nxcmtest ct 0 ldo_fvf_ea_driver_cm\n"
                        "vct    ct 0 dc 0 ac 1\n")
    deck = deck.replace("op\n", f"op\nlet side = {side}\necho \"pair_gm = $&side\"\n", 1)
    deck = deck.replace("ac dec 20 1 100meg\n", "ac dec 20 1 100meg\nlet cmv = -imag(i(vct)) / "
                        "(2 * pi * real(frequency))\nmeas ac cm_f find cmv at=1e6\n"
                        "echo \"cm_f = $&cm_f\"\n")
    result = run_ngspice(deck, str(tmp_path))
    parts = figures(result.stdout)
    hand = parts["pair_gm"] / (2 * math.pi * parts["cm_f"])
    assert parts["cm_f"] == pytest.approx(2e-12, rel=0.2)
    assert found["ugf_khz"] * 1e3 == pytest.approx(hand, rel=0.25)
