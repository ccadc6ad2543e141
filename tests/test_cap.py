# ==============================================================================
# test_cap.py : MIM capacitor arrays and the cap bench
# ==============================================================================

import re

import pytest

from adaptivetiles import PlanError, cap_array, mim
from conftest import all_files, assert_round_trip, bench_deck, figures, run_cli, run_ngspice

CAP_DENSITY = 2.0        # fF/um2, sw_cap_mim_ca of the kit's nominal corner
CAP_GROWTH = 0.15        # um added to W and L, sw_cap_mim_dw


def cap_ratio():
    return cap_array(w=5, l=5, ratio=(1, 4), scale=2, name="cap_ratio")


def units_of(spice):
    found = {}
    for line in spice.splitlines():
        match = re.match(r"^X(\w+?)_\d+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$",
                         line)
        if match:
            found.setdefault(match.group(1), []).append(match.groups()[1:])
    return found


# ------------------------------------------------------------------------------
# Arrangement
# ------------------------------------------------------------------------------


def test_ratio_array_netlist():
    found = units_of(cap_ratio().spice())
    assert len(found["A"]) == 2 and len(found["B"]) == 8
    assert set(found["A"]) == {("TOPA", "BOT", "5", "5")}
    assert set(found["B"]) == {("TOPB", "BOT", "5", "5")}
    # dummies are shorted to the bottom plate, which LVS drops
    assert found["DUMMY"] and set(found["DUMMY"]) == {("BOT", "BOT", "5", "5")}


def test_ratio_array_shares_one_centroid_and_full_rows():
    grid = cap_ratio().plan.passive["grid"]
    middle = mim.centroids(grid)
    assert middle["A"] == middle["B"]
    inner = [row.strip(mim.DUMMY) for row in grid[1:-1]]
    assert {len(row) for row in inner} == {2}


@pytest.mark.parametrize("counts", [{"A": 2, "B": 8}, {"A": 8, "B": 2}])
def test_auto_grid_either_order(counts):
    rows = mim.auto_grid(counts, 5000, 5000)
    assert rows == list(reversed(rows))
    grid = mim.framed(rows, 1)
    middle = mim.centroids(grid)
    assert middle["A"] == middle["B"]
    assert sum(row.count("A") for row in grid) == counts["A"]


def test_two_odd_counts_cannot_share_a_centroid():
    with pytest.raises(PlanError, match="common centroid"):
        mim.auto_grid({"A": 1, "B": 3}, 5000, 5000)


def test_pattern_off_centre_is_refused():
    with pytest.raises(PlanError, match="centroid"):
        cap_array(pattern="AA/BB/BB")


def test_cap_round_trip(tmp_path):
    assert_round_trip(cap_ratio(), tmp_path)


# ------------------------------------------------------------------------------
# Bad input: exit 2, one line, no file
# ------------------------------------------------------------------------------

BAD = {
    "unit below the minimum": ["--w", "2.995"],
    "unit below the kit minimum": ["--l", "0.9"],
    "ratio off centroid": ["--ratio", "1:1:1"],
    "nokit": ["--dev", "nokit"],
    "a MOS device": ["--dev", "nfet_01v8"],
    "two rows in one": ["--pattern", "AB/BA"],
    "ratio and units": ["--ratio", "1:4", "--units", "4"],
    "too many units": ["--units", "300"],
    "scale zero": ["--ratio", "1:4", "--scale", "0"],
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_cap_input(workdir, case):
    result = run_cli(["tile", "cap"] + BAD[case] + ["-o", "build/bad"], workdir)
    assert result.returncode == 2, result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("adaptivetiles: error:"), result.stderr
    assert all_files(workdir) == set()


# ------------------------------------------------------------------------------
# Bench against hand figures
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cap")
    path = folder / "cap_ratio.spice"
    path.write_text(cap_ratio().spice())
    return path


def measure(path, folder):
    result = run_ngspice(bench_deck("cap.sp", str(path)), str(folder))
    return result, figures(result.stdout)


def with_units(reference, letter, count, folder):
    lines = reference.read_text().splitlines()
    units = [line for line in lines if line.startswith(f"X{letter}_")]
    kept = [line for line in lines if not line.startswith(f"X{letter}_")]
    grown = [units[0].replace(f"X{letter}_0 ", f"X{letter}_{k} ") for k in range(count)]
    at = next(k for k, line in enumerate(kept) if line.startswith(".subckt")) + 1
    path = folder / f"cap_{letter}{count}.spice"
    path.write_text("\n".join(kept[:at] + grown + kept[at:]) + "\n")
    return path


# Total: density times the grown unit area, ten units; 530.45 fF by hand.
def test_total_against_hand_figure(reference, tmp_path):
    result, found = measure(reference, tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    hand = 10 * CAP_DENSITY * (5 + CAP_GROWTH) ** 2 / 1000
    assert found["ctot_pf"] == pytest.approx(hand, rel=0.02)
    assert abs(found["cap_ratio_err_pct"]) < 0.01


# Identical units: a lost B unit reads 7/8 - 1 and an added A unit 8/12 - 1.
@pytest.mark.parametrize("letter, count, expected", [("B", 7, -12.5), ("A", 3, -33.333),
                                                     ("B", 9, 12.5)])
def test_ratio_error_against_hand_figure(reference, letter, count, expected, tmp_path):
    result, found = measure(with_units(reference, letter, count, tmp_path), tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert found["cap_ratio_err_pct"] == pytest.approx(expected, abs=0.05)


def test_bench_without_its_cell_gives_no_figure(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    assert "cap_ratio_err_pct" not in measure(empty, tmp_path)[1]


def test_bench_with_garbled_cell_gives_no_figure(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt cap_ratio TOPA TOPB BOT\nXA_0 TOPA\n.ends\n")
    assert "cap_ratio_err_pct" not in measure(garbled, tmp_path)[1]
