# ==============================================================================
# test_transient.py : loadstep, linestep and startup benches
# ==============================================================================

import math
import os

import numpy as np
import pytest

from adaptivetiles.blocks.ldo_fvf import ldo
from conftest import ROOT, bench_deck, figures, run_ngspice, transient_standin

CASES = os.path.join(ROOT, "tests", "cases")
EDGE = 10e-6                 # s, start of the load step in benches/loadstep.sp
STOP = 71e-6                 # s, end of its run



def bench(folder, name, dut, vdd=1.8):
    result = run_ngspice(bench_deck(name, dut, vdd=vdd, models=False), str(folder))
    return figures(result.stdout), result


# ------------------------------------------------------------------------------
# loadstep
# ------------------------------------------------------------------------------


# 80 mV recovering with 100 us stays outside the 36 mV band until 82 us after
# the step, past the run's end at 61 us
def test_settling_of_a_slow_recovery_is_long(tmp_path):
    found, _ = bench(tmp_path, "loadstep.sp",
                     transient_standin(tmp_path, "1.2 - (time > 10u ? 0.08 * exp(-(time - 10u) / 100u) : 0)"))
    assert found["settling_us"] > 50
    assert found["undershoot_mv"] == pytest.approx(80, abs=0.5)


# a linear recovery from 80 mV over 36.36 us enters the band 20 us after the edge
def test_settling_of_20_us(tmp_path):
    dip = "(time > 10u ? 0.08 * max(0, 1 - (time - 10u) / 36.36u) : 0)"
    found, _ = bench(tmp_path, "loadstep.sp", transient_standin(tmp_path, f"1.2 - {dip}"))
    assert found["settling_us"] == pytest.approx(20, abs=1)


def test_settling_outside_at_the_end_reports_the_run(tmp_path):
    found, _ = bench(tmp_path, "loadstep.sp", transient_standin(tmp_path, "1.2 - (time > 10u ? 0.05 : 0)"))
    assert found["settling_us"] == pytest.approx((STOP - EDGE) * 1e6, abs=0.5)


# just past each limit: 101 mV of undershoot, and the band entered at 51 us
def test_loadstep_just_past_its_limits(tmp_path):
    dip = "(time > 10u ? 0.101 * max(0, 1 - (time - 10u) / 5u) : 0)"
    found, _ = bench(tmp_path, "loadstep.sp", transient_standin(tmp_path, f"1.2 - {dip}"))
    assert found["undershoot_mv"] > 100
    dip = "(time > 10u ? 0.08 * max(0, 1 - (time - 10u) / 92.73u) : 0)"
    found, _ = bench(tmp_path, "loadstep.sp", transient_standin(tmp_path, f"1.2 - {dip}"))
    assert 50 < found["settling_us"] < 52


# A regulator that does not respond: the 4.9 mA step discharges 1 uF for
# 60.5 us past the middle of the edge, 296.45 mV as a hand figure.
def test_undershoot_against_a_hand_figure(tmp_path):
    found, _ = bench(tmp_path, "loadstep.sp", os.path.join(CASES, "openloop_standin.spice"))
    hand = 4.9e-3 * (STOP - EDGE - 0.5e-6) / 1e-6 * 1e3
    assert found["undershoot_mv"] == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("name", ["loadstep.sp", "linestep.sp", "startup.sp"])
@pytest.mark.parametrize("text", ["* nothing here\n", ".subckt ldo_fvf vin vss\nx1 vin\n.ends\n"])
def test_transient_bench_without_a_good_cell_gives_no_figure(tmp_path, name, text):
    cell = tmp_path / "cell.spice"
    cell.write_text(text)
    found, _ = bench(tmp_path, name, str(cell))
    assert not {"undershoot_mv", "settling_us", "deviation_pct", "startup_us",
                "overshoot_pct"} & set(found)


# ------------------------------------------------------------------------------
# linestep
# ------------------------------------------------------------------------------


# 0.1046 per volt over 0.35 V is 3.05% of 1.2 V, rising or falling, with the
# steps starting from either end of the line range
@pytest.mark.parametrize("vdd", [1.6, 1.95])
@pytest.mark.parametrize("slope", [0.1046, -0.1046])
def test_line_deviation_just_past_the_limit_in_both_senses(tmp_path, slope, vdd):
    found, _ = bench(tmp_path, "linestep.sp", transient_standin(tmp_path, f"1.2 + {slope} * (v(vin) - 1.6)"),
                     vdd=vdd)
    assert found["deviation_pct"] == pytest.approx(3.05, abs=0.01)


# 1% up and 2% down, in both orders
@pytest.mark.parametrize("up, down", [(0.012, 0.024), (0.024, 0.012)])
def test_line_deviation_takes_the_larger_side(tmp_path, up, down):
    expression = (f"1.2 + ((time > 20u) && (time < 30u) ? {up} : 0)"
                  f" - ((time > 70u) && (time < 80u) ? {down} : 0)")
    found, _ = bench(tmp_path, "linestep.sp", transient_standin(tmp_path, expression))
    assert found["deviation_pct"] == pytest.approx(2.0, abs=0.01)


# ------------------------------------------------------------------------------
# startup
# ------------------------------------------------------------------------------


RING = "1.2 * (1 - exp(-time / 100u) * cos(6.2832e4 * time))"


def last_outside(times, values, low=1.164, high=1.236):
    outside = np.nonzero((values < low) | (values > high))[0]
    return times[outside[-1]] if len(outside) else 0.0


# A ringing rise leaves the band for the last time near 340 us, well after it
# first enters it, so a swapped edge reads far short.
def test_startup_of_a_ringing_rise(tmp_path):
    found, _ = bench(tmp_path, "startup.sp", transient_standin(tmp_path, RING))
    times = np.linspace(0, 2.05e-3, 2_050_001)
    values = 1.2 * (1 - np.exp(-times / 100e-6) * np.cos(6.2832e4 * times))
    assert found["startup_us"] == pytest.approx(last_outside(times, values) * 1e6, abs=2)
    first = times[np.nonzero(np.abs(values - 1.2) <= 0.036)[0][0]] * 1e6
    assert found["startup_us"] > first + 100


def test_startup_just_past_its_limits(tmp_path):
    found, _ = bench(tmp_path, "startup.sp", transient_standin(tmp_path, "1.2 * (1 - exp(-time / 573.5u))"))
    assert 2000 < found["startup_us"] < 2020
    found, _ = bench(tmp_path, "startup.sp",
                     transient_standin(tmp_path, "1.2 * (1 + ((time > 500u) && (time < 600u) ? 0.051 : 0))"))
    assert found["overshoot_pct"] == pytest.approx(5.1, abs=0.01)


# The block's start-up time read again from the written waveform
def test_block_startup_against_its_waveform(tmp_path):
    netlist = tmp_path / "ldo_fvf.spice"
    netlist.write_text(ldo.ldo_fvf().spice())
    deck = bench_deck("startup.sp", str(netlist))
    deck = deck.replace("tran 1u 2.05m\n", "tran 1u 2.05m\nwrdata vout.txt v(vout)\n")
    result = run_ngspice(deck, str(tmp_path))
    found = figures(result.stdout)
    data = np.loadtxt(tmp_path / "vout.txt")
    assert found["startup_us"] == pytest.approx(last_outside(data[:, 0], data[:, 1]) * 1e6, abs=1)
    assert found["startup_us"] < 2000
