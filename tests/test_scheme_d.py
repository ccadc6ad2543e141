# ==============================================================================
# test_scheme_d.py : scheme D attempts, coupling and supply rejection checks
# ==============================================================================

import importlib.util
import math
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from adaptivetiles.blocks.ldo_fvf import ldo
from conftest import ROOT, bench_deck, figures, run_ngspice

PATH = os.path.join(ROOT, "studies", "loop", "scheme_d.py")
SPEC = importlib.util.spec_from_file_location("scheme_d", PATH)
scheme_d = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(scheme_d)

CASES = os.path.join("..", "tests", "cases")
CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.6, -40), "ss_hot": ("ss", 1.6, 85),
           "ff_cold": ("ff", 1.95, -40), "ff_hot": ("ff", 1.95, 85), "sf": ("sf", 1.6, 27),
           "fs": ("fs", 1.95, 27)}


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    path = tmp_path_factory.mktemp("scheme_d_block") / "ldo_fvf.spice"
    path.write_text(ldo.ldo_fvf().spice())
    return str(path)


# ------------------------------------------------------------------------------
# Attempt table
# ------------------------------------------------------------------------------


def attempt_rows(pm_off=(50.0, 45.0), pm_on=(70.0, 60.0), psrr=(42.0, 41.0)):
    rows = []
    for boost, values in ((0, pm_off), (1, pm_on)):
        for corner, value in zip(("tt", "ss_cold"), values):
            rows.append({"bench": "loop", "corner": corner, "iload": "1m", "boost": boost,
                         "pm_deg": value})
    for corner, value in zip(("tt", "ss_cold"), psrr):
        rows.append({"bench": "psrr", "corner": corner, "iload": "5m", "psrr_100k_db": value,
                     "psrr_1m_db": 55.0})
    return rows


def figures_of(rows):
    return scheme_d.attempt_figures(rows, ("tt", "ss_cold"), loads=("1m",))


@pytest.mark.parametrize("order", [1, -1])
def test_attempt_picks_the_least_margin_and_worst_psrr_in_both_orders(order):
    found = figures_of(attempt_rows((50.0, 45.0)[::order], (70.0, 60.0)[::order],
                                    (42.0, 41.0)[::order]))
    assert found["pm0_deg"] == 45.0
    assert found["pm1_deg"] == 60.0
    assert found["psrr_db"] == 41.0
    assert found["psrr_at"] == ("ss_cold", "tt")[order == -1]
    assert found["meets"]


@pytest.mark.parametrize("psrr, meets", [(39.99, False), (40.01, True)])
def test_attempt_psrr_just_past_40_db(psrr, meets):
    assert figures_of(attempt_rows(psrr=(45.0, psrr)))["meets"] is meets


@pytest.mark.parametrize("margin, meets", [(39.99, False), (40.01, True)])
def test_attempt_margin_just_past_40_deg(margin, meets):
    assert figures_of(attempt_rows(pm_off=(margin, 50.0)))["meets"] is meets


@pytest.mark.parametrize("change", [
    lambda rows: rows[1].pop("pm_deg"),
    lambda rows: rows[1].update(pm_deg="n/a"),
    lambda rows: rows[2].update(pm_deg=float("nan")),
    lambda rows: rows[4].update(error="ngspice ran past 30 minutes"),
    lambda rows: rows.pop(5),
    lambda rows: [rows.pop(4), rows.pop(4)],
])
def test_attempt_with_a_missing_or_garbled_result_fails(change):
    rows = attempt_rows()
    change(rows)
    with pytest.raises(scheme_d.AttemptError):
        figures_of(rows)


# ------------------------------------------------------------------------------
# Headroom and coupling paths
# ------------------------------------------------------------------------------


def headroom_row(value):
    row = {name: 0.3 for name in scheme_d.HEADROOM}
    row["ota_tail_v"] = value
    return row


def test_headroom_limit_is_80_mv_at_minus_40():
    assert scheme_d.headroom_limit(-40) == pytest.approx(0.0804, abs=0.0005)


@pytest.mark.parametrize("offset, failing", [(-0.001, ["ota_tail_v"]), (0.001, [])])
def test_headroom_of_a_tail_either_side_of_4_vt(offset, failing):
    limit = scheme_d.headroom_limit(-40)
    assert scheme_d.headroom(headroom_row(limit + offset), -40) == failing


def test_headroom_without_a_figure_fails():
    row = headroom_row(0.2)
    row.pop("cascode_b_v")
    with pytest.raises(scheme_d.AttemptError):
        scheme_d.headroom(row, -40)


def coupling_row(amp, gate=1.0):
    return {"amp_re": amp.real, "amp_im": amp.imag, "gate_re": gate.real, "gate_im": gate.imag,
            "vout_re": 0.01, "vout_im": 0.0}


@pytest.mark.parametrize("free, held, gate, dominant", [
    (0.9, 0.6, 0.9, "ota_output"),
    (0.9, 0.85, 0.6, "driver"),
    (0.4, 0.9, 0.4, "fb"),
])
def test_coupling_names_the_largest_path(free, held, gate, dominant):
    found = scheme_d.paths(coupling_row(complex(free), complex(gate)), coupling_row(complex(held)))
    assert found["dominant"] == dominant


def test_coupling_without_a_figure_fails():
    row = coupling_row(0.9)
    row["amp_im"] = ""
    with pytest.raises(scheme_d.AttemptError):
        scheme_d.paths(row, coupling_row(0.8))


def test_open_loop_coupling_of_a_capacitor_into_fb(tmp_path):
    deck = bench_deck(os.path.join("..", "studies", "loop", "coupling.sp"),
                      os.path.join(ROOT, "tests", "cases", "coupling_standin.spice"), models=False)
    result = run_ngspice(deck, str(tmp_path))
    found = figures(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    omega = 2 * math.pi * 100e3 * 1e6 * 1e-12
    expected = 1j * omega / (1 + 1j * omega)
    measured = complex(found["fb_re"], found["fb_im"])
    assert abs(measured - expected) < 0.1 * abs(expected)
    assert abs(measured) == pytest.approx(0.532, rel=0.01)


def test_open_loop_coupling_fails_where_vout_does_not_regulate(tmp_path):
    standin = (tmp_path / "standin.spice")
    with open(os.path.join(ROOT, "tests", "cases", "coupling_standin.spice")) as stream:
        standin.write_text(stream.read().replace("vhold  vout vss 1.2", "vhold  vout vss 1.0"))
    deck = bench_deck(os.path.join("..", "studies", "loop", "coupling.sp"), str(standin),
                      models=False)
    result = run_ngspice(deck, str(tmp_path))
    assert result.returncode != 0
    assert "fb_re" not in figures(result.stdout)


# ------------------------------------------------------------------------------
# The block
# ------------------------------------------------------------------------------


def amplitude(times, wave, frequency):
    """Amplitude of the sine at `frequency`, fitted with an offset and a drift."""
    basis = np.column_stack([np.sin(2 * np.pi * frequency * times),
                             np.cos(2 * np.pi * frequency * times), np.ones_like(times), times])
    weights, *_ = np.linalg.lstsq(basis, wave, rcond=None)
    return math.hypot(weights[0], weights[1])


def test_psrr_against_a_sine_on_vin(tmp_path, block):
    small = tmp_path / "ac"
    small.mkdir()
    result = run_ngspice(bench_deck("psrr.sp", block), str(small))
    assert result.returncode == 0, result.stdout[-2000:]
    reference = figures(result.stdout)["psrr_100k_db"]

    sine = tmp_path / "tran"
    sine.mkdir()
    result = run_ngspice(bench_deck(os.path.join(CASES, "psrr_sine.sp"), block), str(sine))
    assert result.returncode == 0, result.stdout[-2000:]
    data = np.loadtxt(sine / "sine.txt", ndmin=2)
    assert data.shape[0] > 500
    times, vin, vout = data[:, 0], data[:, 1], data[:, 2]
    measured = 20 * math.log10(amplitude(times, vin, 100e3) / amplitude(times, vout, 100e3))
    assert measured == pytest.approx(reference, abs=1.0)


def twice_deck(block, corner):
    process, vdd, temp = CORNERS[corner]
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined",
                       "sky130.lib.spice")
    return "\n".join([
        f"* ldo_fvf operating point from VOUT at 0 and at VIN, {corner}",
        f".lib {lib} {process}", f".temp {temp}", f".include {block}",
        f"vin vin 0 {vdd}", "vss vss 0 0", "vref vref 0 0.6", "vfast fast 0 0",
        "clow low vss 1u", "chigh high vss 1u",
        "xlow vin vss vref low low fast ldo_fvf", "xhigh vin vss vref high high fast ldo_fvf",
        f".nodeset v(low)=0 v(high)={vdd}",
        ".control", "op", "let from_low = v(low)", "let from_high = v(high)",
        'echo "from_low = $&from_low"', 'echo "from_high = $&from_high"', ".endc", ".end", ""])


def test_one_operating_point_at_every_corner(tmp_path, block):
    def one(corner):
        folder = tmp_path / corner
        folder.mkdir()
        return corner, run_ngspice(twice_deck(block, corner), str(folder))

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(one, CORNERS))
    for corner, result in results:
        found = figures(result.stdout)
        assert result.returncode == 0 and {"from_low", "from_high"} <= set(found), corner
        assert abs(found["from_low"] - 1.2) < 0.036, (corner, found)
        assert abs(found["from_low"] - found["from_high"]) < 1e-3, (corner, found)


# ------------------------------------------------------------------------------
# Scheme D itself
# ------------------------------------------------------------------------------


def test_scheme_d_ties_the_pair_well_to_its_common_source():
    text = ldo.ldo_fvf(scheme="D").spice()
    pair = text.split(".subckt ldo_fvf_ea_pair ")[1].split(".ends")[0]
    header = pair.splitlines()[0].split()
    assert header == ["DA", "DB", "GA", "GB", "S"]
    devices = [line.split() for line in pair.splitlines()[1:] if line.startswith("X")]
    assert devices and all(device[4] == "S" for device in devices)


def test_scheme_c_is_unchanged_by_scheme_d():
    text = ldo.ldo_fvf(scheme="C").spice()
    assert "ldo_fvf_ea_rcas" not in text and "ldo_fvf_ea_boost" not in text
    pair = text.split(".subckt ldo_fvf_ea_pair ")[1].split(".ends")[0]
    assert pair.splitlines()[0].split() == ["DA", "DB", "GA", "GB", "S", "VDD"]


def test_sized_restores_scheme_d():
    before = dict(ldo.SCHEMES["D"])
    with scheme_d.sized({"pass_fingers": 200}):
        assert ldo.SCHEMES["D"]["pass_fingers"] == 200
    assert ldo.SCHEMES["D"] == before


@pytest.mark.parametrize("key", ["no_such_entry", "r_segments_typo"])
def test_sized_refuses_an_unknown_entry(key):
    with pytest.raises(scheme_d.AttemptError):
        with scheme_d.sized({key: 1}):
            pass
