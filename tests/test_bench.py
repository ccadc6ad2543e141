# ==============================================================================
# test_bench.py : the mirror bench against hand figures
# ==============================================================================

import os

import pytest

from adaptivetiles import mirror
from conftest import bench_deck, figures, run_ngspice


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    path = folder / "tailmirror.spice"
    tile = mirror(dev="nfet_01v8", w=2, l=1, ratio=(1, 4), pattern="ABBBBA", dummies=1,
                  name="tailmirror")
    path.write_text(tile.spice())
    return str(path)


def measure(dut, folder):
    result = run_ngspice(bench_deck("mirror.sp", dut), str(folder))
    return result, figures(result.stdout)


def test_reference_mirror_is_exact(reference, tmp_path):
    result, found = measure(reference, tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert abs(found["ratio_err_pct"]) < 0.05


def with_outputs(reference, count, folder):
    """The reference tailmirror with `count` output fingers in place of eight."""
    lines = open(reference).read().splitlines()
    outputs = [line for line in lines if line.startswith("XB_")]
    kept = [line for line in lines if not line.startswith("XB_")]
    extra = [outputs[0].replace("XB_0", f"XB_{k}") for k in range(count)]
    at = kept.index(".subckt tailmirror IN OUT VSS") + 1
    path = os.path.join(folder, f"tailmirror_b{count}.spice")
    with open(path, "w") as stream:
        stream.write("\n".join(kept[:at] + extra + kept[at:]) + "\n")
    return path


# Identical fingers at equal drain voltages share the current exactly, so nine
# output fingers against eight give +12.5% and seven give -12.5% by hand.
@pytest.mark.parametrize("count, expected", [(9, 12.5), (7, -12.5)])
def test_ratio_error_against_hand_figure(reference, count, expected, tmp_path):
    result, found = measure(with_outputs(reference, count, str(tmp_path)), tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert found["ratio_err_pct"] == pytest.approx(expected, abs=0.1)


def test_bench_fails_without_its_cell(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no tailmirror here\n")
    result, found = measure(str(empty), tmp_path)
    assert "ratio_err_pct" not in found


def test_bench_fails_on_garbled_cell(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt tailmirror IN OUT VSS\nXA IN IN\n.ends\n")
    result, found = measure(str(garbled), tmp_path)
    assert "ratio_err_pct" not in found
