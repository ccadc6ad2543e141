# ==============================================================================
# test_rings.py : substrate, n-well and deep n-well rings
# ==============================================================================

import copy

import klayout.db as kdb
import pytest

from adaptivetiles import PlanError, Tile, mirror, pair, pdk, ring
from adaptivetiles import Unit, array
from conftest import USER_MIRROR, all_files, assert_round_trip, run_cli

R = pdk.RULES


def tailmirror():
    return mirror(dev="nfet_01v8", w=2, l=1, ratio=(1, 4), pattern="ABBBBA", dummies=1,
                  name="tailmirror")


def inverters():
    units = {
        "A": Unit("nfet_01v8", 1.0, 0.15, "Y", "A", "VSS", "VSS"),
        "B": Unit("pfet_01v8", 2.0, 0.15, "Y", "A", "VDD", "VDD"),
    }
    return array(units, "A/B", name="inverter")


def region(tile, name):
    top = tile.drawing().top
    layer = top.layout().find_layer(*pdk.LAYERS[name])
    if layer is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(layer)).merged()


def content(tile):
    """The same plan drawn without its rings."""
    bare = copy.deepcopy(tile.plan)
    bare.rings = []
    return Tile(bare)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def test_user_ring_command_writes_beside_the_input(workdir):
    assert run_cli(USER_MIRROR, workdir).returncode == 0
    before = {name: (workdir / name).read_bytes() for name in all_files(workdir)}
    result = run_cli(["ring", "--kind", "psub+dnw", "--around", "build/tailmirror"], workdir)
    assert result.returncode == 0, result.stderr
    after = all_files(workdir)
    for suffix in (".plan", ".gds", ".spice"):
        assert f"build/tailmirror_dnw_psub{suffix}" in after
    for name, data in before.items():
        assert (workdir / name).read_bytes() == data


BAD = {
    "unknown kind": ["--kind", "moat", "--around", "build/tailmirror"],
    "kind twice": ["--kind", "psub+psub", "--around", "build/tailmirror"],
    "empty kind": ["--kind", "", "--around", "build/tailmirror"],
    "missing plan": ["--kind", "psub", "--around", "build/nothing"],
    "not a plan": ["--kind", "psub", "--around", "build/tailmirror.gds"],
    "garbled plan": ["--kind", "psub", "--around", "build/garbled"],
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_ring_input(workdir, case):
    assert run_cli(USER_MIRROR, workdir).returncode == 0
    (workdir / "build" / "garbled.plan").write_text("[tile]\nformat = 1\nname = 3\n")
    before = all_files(workdir)
    result = run_cli(["ring"] + BAD[case], workdir)
    assert result.returncode == 2, result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("adaptivetiles: error:"), result.stderr
    assert all_files(workdir) == before


def test_second_deep_well_is_refused():
    with pytest.raises(PlanError, match="deep n-well"):
        ring(ring(tailmirror(), "dnw"), "dnw")


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------


def test_nfets_in_a_deep_well_take_the_well_net():
    tile = ring(inverters(), "psub+dnw")
    well = [r for r in tile.plan.rings if r.kind == "dnw"][0].well
    for dev in tile.plan.devices:
        polarity = pdk.device(dev.kind).polarity
        assert (dev.b == well) == (polarity == "n"), dev
        if dev.dummy and polarity == "n":
            assert (dev.d, dev.g, dev.s) == (well,) * 3
    # the well net is a port and appears on no other terminal
    assert well in tile.plan.ports
    others = {net for dev in tile.plan.devices if not dev.dummy for net in (dev.d, dev.g, dev.s)}
    assert well not in others
    assert f" {well} sky130_fd_pr__nfet_01v8 " in tile.spice()
    assert f" {well} sky130_fd_pr__pfet_01v8 " not in tile.spice()


def test_every_ring_net_is_a_port():
    tile = ring(ring(tailmirror(), "psub"), "nwell+dnw")
    nets = {net for r in tile.plan.rings for net in (r.net, r.well) if net}
    assert nets <= set(tile.plan.ports)
    header = [line for line in tile.spice().splitlines() if line.startswith(".subckt")][0]
    assert header.split()[2:] == tile.plan.ports


def test_rings_nest_inside_out():
    inner = ring(tailmirror(), "psub")
    outer = ring(inner, "nwell+dnw")
    assert [r.kind for r in outer.plan.rings] == ["psub", "dnw", "nwell"]
    # the inner substrate ring now sits in the isolated p-well
    well = outer.plan.rings[1].well
    assert outer.plan.rings[0].net == well
    # each ring lies outside the one before it
    taps = region(outer, "tap")
    bare = region(content(outer), "tap")
    assert (bare - taps).is_empty()
    # psub, the p-well and n-well taps of the deep well, the n-well ring
    boxes = [piece.bbox() for piece in (taps - bare).each()]
    assert len(boxes) == 4
    boxes.sort(key=lambda b: b.width())
    for small, large in zip(boxes, boxes[1:]):
        assert large.left < small.left and large.right > small.right
        assert large.bottom < small.bottom and large.top > small.top


def test_ring_plan_round_trip_and_identical_gds(tmp_path):
    tile = ring(pair(dev="pfet_01v8", name="eapair"), "nwell+psub")
    assert_round_trip(tile, tmp_path)


# ------------------------------------------------------------------------------
# Drawn clearances
# ------------------------------------------------------------------------------


def side_gaps(inner, outer_hole):
    return (inner.left - outer_hole.left, inner.bottom - outer_hole.bottom,
            outer_hole.right - inner.right, outer_hole.top - inner.top)


@pytest.mark.parametrize("kind, layer, inner_layers, rule", [
    ("psub", "tap", ("diff", "tap"), "diff_space"),
    ("psub", "tap", ("nwell",), "nwell_ptap_space"),
    ("nwell", "nwell", ("nwell",), "nwell_space"),
    ("nwell", "nwell", ("diff",), "nwell_ndiff_space"),
])
def test_ring_clears_the_tile_on_every_side(kind, layer, inner_layers, rule):
    tile = ring(inverters(), kind)
    bare = content(tile)
    ring_shapes = region(tile, layer) - region(bare, layer)
    inside = kdb.Region()
    for name in inner_layers:
        inside += region(bare, name)
    assert not inside.is_empty() and not ring_shapes.is_empty()
    hole = kdb.Region(ring_shapes.bbox()) - ring_shapes
    opening = [piece.bbox() for piece in hole.each()][0]
    for gap in side_gaps(inside.bbox(), opening):
        assert gap >= R[rule]
    assert ring_shapes.separation_check(inside, R[rule]).is_empty()


def test_deep_well_ring_keeps_the_kit_overlaps():
    tile = ring(inverters(), "dnw")
    bare = content(tile)
    deep = region(tile, "dnwell")
    wells = region(tile, "nwell") - region(bare, "nwell")
    edge = deep.bbox()
    outer = wells.bbox()
    # n-well ring 0.4 um outside the deep well edge and 1.03 um inside it
    assert edge.left - outer.left == R["dnwell_nwell_outside"]
    assert outer.top - edge.top == R["dnwell_nwell_outside"]
    opening = [piece.bbox() for piece in (kdb.Region(outer) - wells).each()][0]
    assert opening.left - edge.left == R["dnwell_nwell_inside"]
    assert edge.top - opening.top == R["dnwell_nwell_inside"]
    # the tile's own pfet well clears the ring
    assert wells.separation_check(region(bare, "nwell"), R["nwell_space"]).is_empty()
    # every nfet of the tile lies over the deep well, inside the isolated p-well
    ndiff = region(bare, "diff") & region(bare, "nsdm")
    assert (ndiff - kdb.Region(opening)).is_empty()


def test_rings_around_passive_tiles():
    from adaptivetiles import cap_array, res_string

    resistor = ring(res_string(dev="res_high_po", w=1.41, l=5, segments=6, taps=(2, 4),
                               pattern="ABCCBA", dummies=2, name="res_high"), "psub+dnw")
    well = resistor.plan.rings[0].well
    assert {dev.b for dev in resistor.plan.devices} == {well}
    capacitor = ring(cap_array(ratio=(1, 4), scale=2, name="cap_ratio"), "psub")
    assert capacitor.plan.rings[0].net == "VSUB"
    assert capacitor.plan.ports[-1] == "VSUB"
