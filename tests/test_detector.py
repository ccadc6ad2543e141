# ==============================================================================
# test_detector.py : trip-delay runner and rest-margin bench
# ==============================================================================

import importlib.util
import math
import os
import re

import pytest

from adaptivetiles.blocks.ldo_fvf import catalog, subblocks
from conftest import ROOT, bench_deck, figures, run_ngspice

PATH = os.path.join(ROOT, "studies", "detector", "trip.py")
SPEC = importlib.util.spec_from_file_location("detector_trip", PATH)
trip = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trip)

START = trip.START


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------


def wave_text(case, cross=None, stop=None, step=0.25e-6):
    """wrdata text of a run whose BOOST steps from VSS to VIN across cross."""
    stop = case.stop if stop is None else stop
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    if cross is not None:
        times = sorted(set(times) | {cross - 1e-9, cross + 1e-9})
    lines = [" ".join(trip.COLUMNS)]
    for t in times:
        vin = case.vin
        boost = vin if cross is not None and t > cross else 0.0
        lines.append(f"{t:.9e} 1.2 {vin:.6e} 0.01 {boost:.9e} 0.5")
    return "\n".join(lines) + "\n"


def judged(case, tmp_path, **shape):
    path = tmp_path / "trip.dat"
    path.write_text(wave_text(case, **shape))
    return trip.judge("tt", case, trip.read_wave(str(path)))


def outcome(kind, delay, corner="tt", vin=1.6):
    return trip.Outcome(corner, trip.Case(kind, vin), None if delay is None else START + delay,
                        delay, 0.0, 0.0, True, "")


# ------------------------------------------------------------------------------
# Trip delay against its limit
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("kind", ["ramp_1", "ramp_4p9"])
def test_delay_just_inside_the_limit_passes(kind, tmp_path):
    limit = trip.DELAY_LIMIT[kind]
    found = judged(trip.Case(kind, 1.6), tmp_path, cross=START + limit - 0.05e-6)
    assert found.passed
    assert found.delay == pytest.approx(limit - 0.05e-6, abs=1e-9)


@pytest.mark.parametrize("kind", ["ramp_1", "ramp_4p9"])
def test_delay_just_past_the_limit_fails(kind, tmp_path):
    limit = trip.DELAY_LIMIT[kind]
    found = judged(trip.Case(kind, 1.95), tmp_path, cross=START + limit + 0.05e-6)
    assert not found.passed
    assert found.delay == pytest.approx(limit + 0.05e-6, abs=1e-9)


def test_ramp_that_never_asserts_fails(tmp_path):
    found = judged(trip.Case("ramp_4p9", 1.6), tmp_path)
    assert not found.passed and found.delay is None


def test_assertion_before_the_ramp_fails(tmp_path):
    found = judged(trip.Case("ramp_1", 1.6), tmp_path, cross=START / 2)
    assert not found.passed and found.delay is None


@pytest.mark.parametrize("kind", ["flat", "line"])
def test_no_trip_cases(kind, tmp_path):
    case = trip.Case(kind, 1.6)
    assert judged(case, tmp_path).passed
    assert not judged(case, tmp_path, cross=trip.HOLD).passed


def test_run_that_ends_early_is_an_error(tmp_path):
    case = trip.Case("ramp_1", 1.6)
    with pytest.raises(trip.StudyError, match="before"):
        judged(case, tmp_path, stop=case.stop / 2)


# ------------------------------------------------------------------------------
# Worst delay
# ------------------------------------------------------------------------------


def test_worst_picks_the_longest_delay_in_either_order():
    short, long = outcome("ramp_4p9", 8e-6, vin=1.6), outcome("ramp_4p9", 9e-6, vin=1.95)
    assert trip.worst([short, long]) is long
    assert trip.worst([long, short]) is long


def test_worst_counts_a_missing_trip_as_longest_in_either_order():
    tripped, missing = outcome("ramp_1", 20e-6), outcome("ramp_1", None, corner="ss_cold")
    assert trip.worst([tripped, missing]) is missing
    assert trip.worst([missing, tripped]) is missing


def test_worst_needs_a_ramp():
    with pytest.raises(trip.StudyError):
        trip.worst([outcome("flat", None)])


# ------------------------------------------------------------------------------
# Missing or garbled ngspice output
# ------------------------------------------------------------------------------


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(trip.StudyError, match="no waveform"):
        trip.read_wave(str(tmp_path / "trip.dat"))


GOOD = wave_text(trip.Case("flat", 1.6))
GARBLED = {
    "empty": "",
    "header": GOOD.replace("v(boost)", "v(x)", 1),
    "number": GOOD.replace("0.01", "0.0l", 1),
    "columns": GOOD.replace(" 0.5\n", "\n", 1),
    "infinite": GOOD.replace("0.01", "inf", 1),
    "time": "\n".join(GOOD.splitlines()[:3] + GOOD.splitlines()[1:]) + "\n",
    "short": "\n".join(GOOD.splitlines()[:5]) + "\n",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_waveform_fails(name, tmp_path):
    path = tmp_path / "trip.dat"
    path.write_text(GARBLED[name])
    with pytest.raises(trip.StudyError):
        trip.read_wave(str(path))


def test_failed_ngspice_run_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt detector C VBP SNK SRC READY FAST BOOST VIN VSS\nXA C\n.ends\n")
    corner = trip.Corner("tt", "tt", 27.0)
    loads = {"out": 60e-15, "c": 50e-15}
    with pytest.raises(trip.StudyError, match="ngspice failed"):
        trip.simulate(corner, trip.Case("flat", 1.6), [str(broken)], loads, str(tmp_path / "run"))


def test_unknown_process_fails():
    with pytest.raises(trip.StudyError, match="nokit"):
        trip.model_header(trip.Corner("tt", "nokit", 27.0))


def test_wiring_sums_the_named_nets(tmp_path):
    path = tmp_path / "detector.spice"
    path.write_text("* extracted\n.subckt detector C SNK SRC VSS\nCw0 SNK VSS 1e-15\n"
                    "Cw1 SRC C 2e-15\nCw2 C VSS 4e-15\nX0 SNK C VSS VSS nfet\n.ends\n")
    assert trip.net_wiring(str(path), {"SNK", "SRC"}) * 1e15 == pytest.approx(3.0)
    assert trip.net_wiring(str(path), {"C"}) * 1e15 == pytest.approx(6.0)


@pytest.mark.parametrize("text", ["Cw0 SNK VSS\n", "Cw0 SNK VSS 1e-l5\n", "Cw0 SNK VSS 1e-15 x\n",
                                  "Cw0 VIN VSS 1e-15\n"])
def test_garbled_or_empty_wiring_fails(text, tmp_path):
    path = tmp_path / "detector.spice"
    path.write_text(text)
    with pytest.raises(trip.StudyError):
        trip.net_wiring(str(path), {"SNK", "SRC"})


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(trip.StudyError, match="no extracted netlist"):
        trip.net_wiring(str(tmp_path / "detector.spice"), {"SNK"})


# ------------------------------------------------------------------------------
# Trip delay against a hand figure
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("detector_cells")
    paths = {}
    for name in ("fvf", "detector"):
        paths[name] = str(folder / f"{name}.spice")
        with open(paths[name], "w") as stream:
            stream.write(catalog.build(name).spice())
    return paths


# With 1 pF on the comparator output the sink has let go long before the
# output reaches the gate threshold, so the delay is the source current of
# its MP1 fingers at tt (1 nA each, 20 nA for twenty) charging 1 pF to half of
# VIN (0.9 V): 45 us by hand. 25% catches a factor of 2.
def test_delay_against_hand_figure(cells, tmp_path, monkeypatch):
    monkeypatch.setattr(trip, "FALL", 0.6)
    corner = trip.Corner("tt", "tt", 27.0)
    loads = {"out": 1e-12, "c": 1e-18}
    found = trip.simulate(corner, trip.Case("ramp_4p9", 1.8), [cells["fvf"], cells["detector"]],
                          loads, str(tmp_path / "run"))
    source = subblocks.DETECTOR["source"][3] * 1e-9
    assert found.delay * 1e6 == pytest.approx(1e-12 * 0.9 / source * 1e6, rel=0.25)


# ------------------------------------------------------------------------------
# Rest-margin bench
# ------------------------------------------------------------------------------


def detector_with(reference, sink, source, folder):
    """The reference detector redrawn with sink MN2 copies and source pfet fingers."""
    lines = open(reference).read().splitlines()
    first = {letter: next(line for line in lines if line.startswith(f"X{letter}_0 "))
             for letter in "AB"}
    kept = [line for line in lines if not re.match(r"X[AB]_\d+ ", line)]
    at = next(k for k, line in enumerate(kept) if line.startswith(".subckt detector_mos")) + 1
    extra = [first["A"].replace("XA_0 ", f"XA_{k} ") for k in range(sink)]
    extra += [first["B"].replace("XB_0 ", f"XB_{k} ") for k in range(source)]
    path = os.path.join(folder, f"detector_{sink}_{source}.spice")
    with open(path, "w") as stream:
        stream.write("\n".join(kept[:at] + extra + kept[at:]) + "\n")
    return path


def rest(cells, detector, folder):
    result = run_ngspice(bench_deck("rest.sp", [cells["fvf"], detector]), str(folder))
    return result, figures(result.stdout)


@pytest.fixture(scope="module")
def reference(cells, tmp_path_factory):
    result, found = rest(cells, cells["detector"], tmp_path_factory.mktemp("rest"))
    assert result.returncode == 0, result.stdout[-2000:]
    return found


SINK, SOURCE = subblocks.DETECTOR["sink"][3], subblocks.DETECTOR["source"][3]


def test_reference_rests_low(reference):
    ratio = reference["sink_na"] / reference["source_na"]
    assert reference["rest_margin"] == pytest.approx(math.log(ratio), abs=1e-4)
    assert reference["rest_margin"] > 0
    assert reference["boost_rest_v"] < 0.01


# Identical fingers at equal voltages share exactly, so with s sink and p
# source fingers the margin is the reference's plus ln(s/SINK) - ln(p/SOURCE).
# Three sink fingers against one source finger too many fall just under 0.
def test_margin_just_either_side_of_zero(cells, reference, tmp_path):
    sink = 3
    per_finger = reference["rest_margin"] - math.log(SINK / SOURCE)
    past = math.floor(sink * math.exp(per_finger)) + 1
    for source in (past - 1, past):
        expected = per_finger + math.log(sink / source)
        assert abs(expected) < 0.2
        folder = tmp_path / f"p{source}"
        folder.mkdir()
        result, found = rest(cells, detector_with(cells["detector"], sink, source, str(folder)),
                             folder)
        assert result.returncode == 0, result.stdout[-2000:]
        assert found["rest_margin"] == pytest.approx(expected, abs=0.01)
        assert (found["rest_margin"] < 0) == (source == past)


def test_boost_rests_high_when_the_source_wins(cells, tmp_path):
    result, found = rest(cells, detector_with(cells["detector"], 1, 10, str(tmp_path)), tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert found["rest_margin"] < 0
    assert found["boost_rest_v"] > 1.7


def test_bench_fails_without_its_cells(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no fvf or detector here\n")
    result = run_ngspice(bench_deck("rest.sp", [str(empty)]), str(tmp_path))
    found = figures(result.stdout)
    assert "rest_margin" not in found and "boost_rest_v" not in found


def test_bench_fails_on_garbled_detector(cells, tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt detector C VBP SNK SRC READY FAST BOOST VIN VSS\n"
                       "XA_0 SNK C\n.ends\n")
    result, found = rest(cells, str(garbled), tmp_path)
    assert "rest_margin" not in found


def test_bench_prints_no_margin_without_a_sink(cells, tmp_path):
    result, found = rest(cells, detector_with(cells["detector"], 0, 10, str(tmp_path)), tmp_path)
    assert "rest_margin" not in found
    assert re.search(r"^rest_margin = -?(inf|nan)", result.stdout, re.M | re.I)
