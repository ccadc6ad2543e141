# ==============================================================================
# test_res.py : resistor strings, the res command and the divider bench
# ==============================================================================

import os
import re
import tomllib

import pytest

from adaptivetiles import PlanError, Tile, pdk
from adaptivetiles.cli import main
from adaptivetiles.resistors import HEAD, L_MIN, MARKERS, SLOT_LENGTH, SLOT_WIDTH, SLOTS, res_string
from conftest import ROOT, all_files, assert_round_trip, bench_deck, figures, run_cli, run_ngspice

DIVIDER = dict(dev="res_xhigh_po", w=0.69, l=39.625, segments=32, taps=[16], pattern="ABBA",
               dummies=1, name="res_divider")
USER_DIVIDER = ["tile", "res", "--dev", "res_xhigh_po", "--w", "0.69", "--l", "39.625",
                "--segments", "32", "--taps", "16", "--pattern", "ABBA", "--dummies", "1",
                "-o", "build/res_divider"]
HIGH = dict(dev="res_high_po", w=1.41, l=5, segments=6, taps=[2, 4], pattern="ABCCBA",
            dummies=2, name="res_high")
MODELS = {"res_divider": "sky130_fd_pr__res_xhigh_po_0p69",
          "res_high": "sky130_fd_pr__res_high_po_1p41"}
LINE = re.compile(r"^X(\w+)_(\d+) (\S+) (\S+) (\S+) (\S+) l=(\S+)$")


def instances(spice):
    found = []
    for line in spice.splitlines():
        match = LINE.match(line)
        if match:
            found.append((match.group(1), match.group(3), match.group(4), match.group(5),
                          match.group(6), float(match.group(7))))
    return found


def shapes(tile, layer):
    lay = tile.layout()
    top = lay.top_cell()
    index = lay.find_layer(*layer)
    if index is None:
        return []
    return [shape.bbox() for shape in top.shapes(index).each()]


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("cell", [DIVIDER, HIGH], ids=["res_divider", "res_high"])
def test_netlist_lists_the_units_and_shorted_dummies(cell):
    spice = res_string(**cell).spice()
    ports = ["HI"] + [f"T{k}" for k in range(1, len(cell["taps"]) + 1)] + ["LO", "VSS"]
    assert f".subckt {cell['name']} {' '.join(ports)}" in spice
    found = instances(spice)
    active = [item for item in found if item[0] != "DUMMY"]
    dummies = [item for item in found if item[0] == "DUMMY"]
    assert len(active) == cell["segments"] and len(dummies) == 2 * cell["dummies"]
    for _name, _r0, _r1, body, model, length in found:
        assert model == MODELS[cell["name"]]
        assert length == cell["l"] and body == "VSS"
    for item in dummies:
        assert item[1:4] == ("VSS", "VSS", "VSS")

    # one chain from HI to LO, through each tap after its segment count
    links = {r0: r1 for _name, r0, r1, *_rest in active}
    node, walked = "HI", []
    while node in links:
        walked.append(node)
        node = links[node]
    assert node == "LO" and len(walked) == cell["segments"]
    for number, tap in enumerate(cell["taps"], 1):
        assert walked.index(f"T{number}") == tap


def test_pattern_puts_both_halves_on_one_centroid():
    columns = res_string(**DIVIDER).plan.passive["columns"]
    middle = {}
    for half, names in (("A", range(16)), ("B", range(16, 32))):
        places = [columns.index(f"R{k}") for k in names]
        middle[half] = sum(places) / len(places)
    assert middle["A"] == middle["B"] == (len(columns) - 1) / 2


def test_plain_string_keeps_sections_in_order():
    tile = res_string(dev="res_high_po", w=0.35, l=2, segments=6, taps=[2, 4], dummies=0,
                      name="plain")
    assert tile.plan.passive["columns"] == [f"R{k}" for k in range(6)]
    assert tile.plan.ports == ["HI", "T1", "T2", "LO", "VSS"]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------


def test_segments_carry_the_model_length_and_heads():
    tile = res_string(**DIVIDER)
    bodies = shapes(tile, MARKERS["poly.res"])
    assert len(bodies) == 34
    assert {(box.width(), box.height()) for box in bodies} == {(690, 39625)}
    polys = shapes(tile, pdk.LAYERS["poly"])
    assert {box.height() for box in polys} == {39625 + 2 * HEAD}
    assert shapes(tile, MARKERS["urpm"]) and not shapes(tile, MARKERS["rpm"])


@pytest.mark.parametrize("width, slots", sorted(SLOTS.items()))
def test_heads_hold_the_kit_count_of_slots(width, slots):
    tile = res_string(dev="res_high_po", w=width / 1000, l=1, segments=2, dummies=0, name="slots")
    licons = [box for box in shapes(tile, pdk.LAYERS["licon"])
              if (box.width(), box.height()) == (SLOT_WIDTH, SLOT_LENGTH)]
    assert len(licons) == 2 * 2 * slots
    assert shapes(tile, MARKERS["rpm"]) and not shapes(tile, MARKERS["urpm"])


def test_every_port_is_labelled_on_metal():
    tile = res_string(**DIVIDER)
    lay = tile.layout()
    top = lay.top_cell()
    labels = set()
    for layer in ("met1.label", "met2.label"):
        index = lay.find_layer(*pdk.LAYERS[layer])
        labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == {"HI", "T1", "LO", "VSS"}


def test_plan_round_trip(tmp_path):
    assert_round_trip(res_string(**DIVIDER), tmp_path)


def test_plan_with_a_bad_placement_is_refused():
    plan = res_string(**DIVIDER).plan
    plan.passive["flips"] = plan.passive["flips"][:-1]
    with pytest.raises(PlanError, match="one length"):
        Tile(plan).layout()


def test_plan_with_a_net_at_both_ends_is_refused():
    plan = res_string(**DIVIDER).plan
    plan.passive["flips"][1] = 1 - plan.passive["flips"][1]
    with pytest.raises(PlanError, match="both ends"):
        Tile(plan).layout()


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def test_user_divider_command(workdir):
    built = run_cli(USER_DIVIDER, workdir)
    assert built.returncode == 0, built.stderr
    for suffix in (".plan", ".gds", ".spice"):
        assert os.path.isfile(workdir / "build" / f"res_divider{suffix}")
    listed = run_cli(["netlist", "build/res_divider.plan"], workdir)
    assert listed.returncode == 0, listed.stderr
    assert listed.stdout == (workdir / "build" / "res_divider.spice").read_text()
    assert listed.stdout == res_string(**DIVIDER).spice()


BAD = {
    "narrow": ["--w", "0.3"],
    "off_kit_width": ["--w", "0.5"],
    "short": ["--l", f"{(L_MIN - 5) / 1000:g}"],
    "nokit": ["--dev", "nokit"],
    "not_a_resistor": ["--dev", "cap_mim_m3_1"],
    "tap_past_the_end": ["--taps", "40"],
    "tap_at_the_end": ["--taps", "32"],
    "tap_at_the_start": ["--taps", "0"],
    "taps_repeat": ["--taps", "8", "8"],
    "pattern_letter": ["--taps", "16", "--pattern", "ABC"],
    "pattern_counts": ["--taps", "16", "--pattern", "AAAB"],
    "no_segments": ["--segments", "0"],
    "body_is_a_node": ["--taps", "16", "--body", "T1"],
    "garbled_number": ["--l", "long"],
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_exits_2_and_writes_nothing(case, workdir):
    result = run_cli(["tile", "res", *BAD[case], "-o", "build/bad"], workdir)
    assert result.returncode == 2, result.stdout
    assert len(result.stderr.strip().splitlines()) == 1
    assert all_files(workdir) == set()


def test_bad_input_in_process_exits_2(capsys):
    assert main(["tile", "res", "--dev", "nokit", "-o", "build/never"]) == 2
    assert "nokit" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Bench against hand figures
# ------------------------------------------------------------------------------

# The kit's res_xhigh_po at tt: 2000 Ohm/sq over (l - 0.0592) by (w - 0.056),
# and two heads of 188.2/(w - 0.056 + 1.41) Ohm.
SHEET, DL, DW, HEAD_OHM = 2000.0, 0.0592, 0.056, 188.2


def hand_segment(w, l):
    weff = w - DW
    return SHEET * (l - DL) / weff + 2 * HEAD_OHM / (weff + 1.41)


def limits(row):
    with open(os.path.join(ROOT, "signoff", "tiles.toml"), "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    found = next(entry for entry in rows if entry.get("name") == row)
    return found["min"], found["max"]


def reference(folder, lengths=None):
    """The divider's reference netlist with segment k given lengths[k] um."""
    lines = res_string(**DIVIDER).spice().splitlines()
    for k, length in (lengths or {}).items():
        at = next(n for n, line in enumerate(lines) if line.startswith(f"XR{k}_0 "))
        lines[at] = re.sub(r"l=\S+$", f"l={length}", lines[at])
    path = folder / "res_divider.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def measure(dut, folder):
    result = run_ngspice(bench_deck("res.sp", dut), str(folder))
    assert result.returncode == 0, result.stdout[-2000:]
    return figures(result.stdout)


def test_reference_divider_against_hand_figures(tmp_path):
    found = measure(reference(tmp_path), tmp_path)
    assert abs(found["ratio_err_pct"]) < 0.05
    total = 32 * hand_segment(0.69, 39.625) / 1e6
    assert found["r_total_mohm"] == pytest.approx(total, rel=0.01)


def lengthened(error_pct):
    """Length of one segment that gives the ratio error error_pct on 16 + 16 by hand.

    A positive error lengthens a segment of B, below the tap, by dR = 2 R e/(1 - e);
    a negative one lengthens a segment of A by dR = -2 R e/(1 + e), with R one half.
    """
    e = error_pct / 100
    half = 16 * hand_segment(0.69, 39.625)
    extra = 2 * half * e / (1 - e) if e > 0 else -2 * half * e / (1 + e)
    segment = 16 if e > 0 else 0
    return segment, round(39.625 + extra * (0.69 - DW) / SHEET, 3)


@pytest.mark.parametrize("side", [0, 1])
def test_ratio_error_just_past_each_limit(side, tmp_path):
    bound = limits("div_ratio_err")[side]
    target = 1.25 * bound
    segment, length = lengthened(target)
    found = measure(reference(tmp_path, {segment: length}), tmp_path)
    assert found["ratio_err_pct"] == pytest.approx(target, abs=0.03)
    assert found["ratio_err_pct"] > bound if side else found["ratio_err_pct"] < bound


@pytest.mark.parametrize("side", [0, 1])
def test_total_just_past_each_limit(side, tmp_path):
    bound = limits("div_r_total")[side]
    target = bound * (1.03 if side else 0.97)
    per_segment = target * 1e6 / 32 - 2 * HEAD_OHM / (0.69 - DW + 1.41)
    length = round(per_segment * (0.69 - DW) / SHEET + DL, 3)
    found = measure(reference(tmp_path, {k: length for k in range(32)}), tmp_path)
    assert found["r_total_mohm"] == pytest.approx(target, rel=0.01)
    assert found["r_total_mohm"] > bound if side else found["r_total_mohm"] < bound


def test_bench_fails_without_its_cell(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no res_divider here\n")
    result = run_ngspice(bench_deck("res.sp", str(empty)), str(tmp_path))
    assert not {"ratio_err_pct", "r_total_mohm"} & set(figures(result.stdout))


def test_bench_fails_on_garbled_cell(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt res_divider HI T1 LO VSS\nXR0_0 HI T1\n.ends\n")
    result = run_ngspice(bench_deck("res.sp", str(garbled)), str(tmp_path))
    assert not {"ratio_err_pct", "r_total_mohm"} & set(figures(result.stdout))
