# ==============================================================================
# test_pair_bench.py : the pair bench against hand figures
# ==============================================================================

import pytest

from adaptivetiles import pair
from conftest import bench_deck, figures, run_ngspice

CELLS = {"eapair": "pfet_01v8", "eapair_lvt": "pfet_01v8_lvt"}
FIGURE = {"eapair": "offset_mv", "eapair_lvt": "offset_lvt_mv"}


def pair_text(name, dev, a=4, b=4):
    """The pair tile's reference netlist, with device A or B grown to a or b fingers."""
    lines = pair(dev=dev, w=4, l=0.5, centroid="ABBA/BAAB", name=name).spice().splitlines()
    at = next(k for k, line in enumerate(lines) if line.startswith(".subckt")) + 1
    for letter, count in (("A", a), ("B", b)):
        first = next(line for line in lines if line.startswith(f"X{letter}_0 "))
        assert sum(line.startswith(f"X{letter}_") for line in lines) == 4
        extra = [first.replace(f"X{letter}_0 ", f"X{letter}_{k} ") for k in range(4, count)]
        lines[at:at] = extra
    return "\n".join(lines) + "\n"


def write_pairs(folder, a=4, b=4):
    paths = []
    for name, dev in CELLS.items():
        path = folder / f"{name}_a{a}_b{b}.spice"
        path.write_text(pair_text(name, dev, a=a, b=b))
        paths.append(str(path))
    return paths


def measure(duts, folder):
    result = run_ngspice(bench_deck("pair.sp", duts), str(folder))
    return result, figures(result.stdout)


# Identical devices at equal drain voltages: the systematic limit is +-1 mV.
def test_reference_pair_has_no_offset(tmp_path):
    result, found = measure(write_pairs(tmp_path), tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    for name in CELLS:
        assert abs(found[FIGURE[name]]) < 0.05


# One extra finger at 30 nA a side: offset = +-ln(5/4)/(gm/ID) in moderate
# inversion, the corrected hand figure of doc/eapair.rst section 3.3: 10.0 to
# 10.4 mV for pfet_01v8 and 8.6 to 8.7 mV for pfet_01v8_lvt at tt. An extra B
# finger makes B stronger, so its gate rises (positive); an extra A finger
# gives the same magnitude, negative. 20% catches a factor of 2.
HAND_MV = {"eapair": 10.2, "eapair_lvt": 8.7}


@pytest.mark.parametrize("a, b, sign", [(4, 5, 1), (5, 4, -1)])
def test_offset_of_one_extra_finger_against_hand_figure(a, b, sign, tmp_path):
    result, found = measure(write_pairs(tmp_path, a=a, b=b), tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    for name in CELLS:
        assert found[FIGURE[name]] == pytest.approx(sign * HAND_MV[name], rel=0.2)


def test_bench_fails_without_its_cells(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no pair here\n")
    result, found = measure([str(empty)], tmp_path)
    assert not set(FIGURE.values()) & set(found)


def test_bench_fails_without_the_lvt_cell(tmp_path):
    only = tmp_path / "eapair.spice"
    only.write_text(pair_text("eapair", "pfet_01v8"))
    result, found = measure([str(only)], tmp_path)
    assert not set(FIGURE.values()) & set(found)


def test_bench_fails_on_garbled_cell(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt eapair DA DB GA GB S VDD\nXA_0 DA GA\n.ends\n")
    lvt = tmp_path / "eapair_lvt.spice"
    lvt.write_text(pair_text("eapair_lvt", "pfet_01v8_lvt"))
    result, found = measure([str(garbled), str(lvt)], tmp_path)
    assert not set(FIGURE.values()) & set(found)
