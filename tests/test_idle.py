# ==============================================================================
# test_idle.py : loadstep_idle bench on stand-in regulators
# ==============================================================================

import os

import pytest

from conftest import ROOT, bench_deck, figures, run_ngspice, transient_standin

CASES = os.path.join(ROOT, "tests", "cases")
EDGE = 10e-6                 # s, start of the load step in benches/loadstep_idle.sp
STEP = 5e-3 - 1e-6           # A
COUT = 1e-6                  # F
NAMES = {"undershoot_mv", "settling_us"}


def idle(folder, dut):
    result = run_ngspice(bench_deck("loadstep_idle.sp", dut, models=False), str(folder))
    return figures(result.stdout), result



def late(folder, delay):
    params = folder / "params.spice"
    params.write_text(f".param delay={delay}\n")
    return [str(params), os.path.join(CASES, "idle_standin.spice")]


# ------------------------------------------------------------------------------
# Undershoot and settling
# ------------------------------------------------------------------------------


# A source that copies the load step a response time later leaves Cout short
# of the step times that time.
@pytest.mark.parametrize("delay", [3e-6, 6e-6])
def test_undershoot_is_the_step_times_the_response_over_cout(tmp_path, delay):
    found, _ = idle(tmp_path, late(tmp_path, f"{delay:g}"))
    assert found["undershoot_mv"] == pytest.approx(STEP * delay / COUT * 1e3, rel=0.05)
    assert found["settling_us"] == 0


def test_undershoot_just_past_100_mv(tmp_path):
    found, _ = idle(tmp_path, transient_standin(tmp_path, "1.2 - (time > 10u ? 0.101 * max(0, 1 - (time - 10u) / 5u) : 0)"))
    assert 100 < found["undershoot_mv"] < 101.5


# a linear recovery from 80 mV over 92.73 us enters the 36 mV band 51 us after the edge
def test_settling_just_past_50_us(tmp_path):
    dip = "(time > 10u ? 0.08 * max(0, 1 - (time - 10u) / 92.73u) : 0)"
    found, _ = idle(tmp_path, transient_standin(tmp_path, f"1.2 - {dip}"))
    assert 50 < found["settling_us"] < 52


# ------------------------------------------------------------------------------
# Runs that must give no figure
# ------------------------------------------------------------------------------


def test_vout_ending_outside_the_band_fails(tmp_path):
    found, result = idle(tmp_path, transient_standin(tmp_path, "1.2 - (time > 10u ? 0.037 : 0)"))
    assert not NAMES & set(found)
    assert "outside the 3% band" in result.stdout


def test_a_transient_cut_short_fails(tmp_path):
    found, result = idle(tmp_path, os.path.join(CASES, "stall_standin.spice"))
    assert not NAMES & set(found)
    assert "the transient stopped" in result.stdout


@pytest.mark.parametrize("text", ["* nothing here\n", ".subckt ldo_fvf vin vss\nx1 vin\n.ends\n"])
def test_a_missing_or_garbled_cell_fails(tmp_path, text):
    cell = tmp_path / "cell.spice"
    cell.write_text(text)
    found, result = idle(tmp_path, str(cell))
    assert not NAMES & set(found)
    assert result.returncode != 0
