# ==============================================================================
# test_rings.py : substrate, n-well and deep n-well rings
# ==============================================================================

import copy
import os
import shutil

import klayout.db as kdb
import pytest

from adaptivetiles import PlanError, Tile, mirror, pair, pdk, ring
from adaptivetiles import Unit, array
from conftest import USER_MIRROR, all_files, assert_round_trip, run_cli

R = pdk.RULES
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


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


# ------------------------------------------------------------------------------
# Nested rings
# ------------------------------------------------------------------------------

CONDUCTORS = ("licon", "li1", "mcon", "met1", "via", "met2")


def inverter_pair():
    units = {
        "A": Unit("nfet_01v8", 1.0, 0.15, "Y1", "A1", "VSS", "VSS"),
        "B": Unit("nfet_01v8", 1.0, 0.15, "Y2", "A2", "VSS", "VSS"),
        "C": Unit("pfet_01v8", 2.0, 0.15, "Y1", "A1", "VDD", "VDD"),
        "D": Unit("pfet_01v8", 2.0, 0.15, "Y2", "A2", "VDD", "VDD"),
    }
    return array(units, "AB/CD", name="inverter_pair")


def array_lvt():
    units = {
        "A": Unit("nfet_01v8_lvt", 0.42, 0.15, "Y", "GA", "VSS", "VSS"),
        "B": Unit("nfet_01v8_lvt", 0.42, 0.15, "Y", "GB", "VSS", "VSS"),
    }
    return array(units, "ABBA", dummies=2, name="array_lvt")


def layer_index(top, name):
    found = top.layout().find_layer(*pdk.LAYERS[name])
    if found is None or top.bbox_per_layer(found).empty():
        raise AssertionError(f"the layout has no {name} shapes")
    return found


def flat(top, name):
    return kdb.Region(top.begin_shapes_rec(layer_index(top, name))).merged()


def deep_well_gap(top):
    """Least distance, nm, from the deep n-well to an n-well that does not touch it."""
    deep = flat(top, "dnwell")
    apart = flat(top, "nwell").not_interacting(deep)
    if apart.is_empty():
        raise AssertionError("no n-well lies apart from the deep n-well")
    reach = 10 * R["dnwell_nwell_space"]
    pairs = deep.separation_check(apart, reach)
    return min((pair.distance() for pair in pairs.each()), default=reach)


def p_well_nets(top):
    """Net of each p-well pocket over the deep n-well that holds p-taps or nfets.

    The pockets are the deep n-well less the n-well, joined to the p-taps and
    up through contacts and metal to met2.
    """
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(top.layout(), top, []))
    deep = {name: l2n.make_layer(layer_index(top, name), name)
            for name in ("dnwell", "nwell", "tap", "psdm") + CONDUCTORS}
    pwell = deep["dnwell"] - deep["nwell"]
    ptap = deep["tap"] & deep["psdm"]
    l2n.register(pwell, "pwell")
    l2n.register(ptap, "ptap")
    chain = [pwell, ptap] + [deep[name] for name in CONDUCTORS]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(chain[-1])
    l2n.extract_netlist()

    pockets = (flat(top, "dnwell") - flat(top, "nwell")).merged()
    held = (flat(top, "tap") & flat(top, "psdm")) + (flat(top, "diff") & flat(top, "nsdm"))
    nets = []
    for pocket in pockets.interacting(held).each():
        point = pocket.decompose_convex()[0].bbox().center()
        net = l2n.probe_net(pwell, point)
        if net is None:
            raise AssertionError(f"no p-well net at {point}")
        nets.append(net.cluster_id)
    if not nets:
        raise AssertionError("no p-well pocket holds a tap or an nfet")
    return nets


NESTED = {
    "ring_mixed_all": lambda: ring(inverter_pair(), "psub+nwell+dnw"),
    "ring_dnw_nwell": lambda: ring(ring(array_lvt(), "psub+dnw"), "nwell"),
}

CUT = {
    "ring_nwell_dnw": lambda: ring(ring(tailmirror(), "psub+nwell"), "dnw"),
    "nwell then dnw": lambda: ring(ring(tailmirror(), "nwell"), "dnw"),
    "psub, nwell, dnw": lambda: ring(ring(ring(tailmirror(), "psub"), "nwell"), "dnw"),
}


@pytest.mark.parametrize("case", sorted(NESTED))
def test_n_well_ring_outside_a_deep_well_keeps_its_space(case):
    tile = NESTED[case]()
    top = tile.drawing().top
    assert deep_well_gap(top) >= R["dnwell_nwell_space"]
    deep = flat(top, "dnwell")
    wells = flat(top, "nwell")
    apart = wells.not_interacting(deep)
    assert apart.separation_check(wells.interacting(deep), R["nwell_space"]).is_empty()


def well_layout(gaps, dnwell=True, nwell=True):
    """Layout of a deep n-well square and an n-well ring at `gaps` (left, bottom, right, top)."""
    lay = kdb.Layout()
    lay.dbu = pdk.DBU
    top = lay.create_cell("wells")
    edge = kdb.Box(0, 0, 10000, 10000)
    if dnwell:
        top.shapes(lay.layer(*pdk.LAYERS["dnwell"])).insert(edge)
    if nwell:
        left, bottom, right, top_gap = gaps
        hole = kdb.Box(edge.left - left, edge.bottom - bottom, edge.right + right,
                       edge.top + top_gap)
        width = R["nwell_width"]
        outer = kdb.Box(hole.left - width, hole.bottom - width, hole.right + width,
                        hole.top + width)
        top.shapes(lay.layer(*pdk.LAYERS["nwell"])).insert(kdb.Region(outer) - kdb.Region(hole))
    return lay


SPACE = R["dnwell_nwell_space"]


@pytest.mark.parametrize("gaps, least", [
    ((SPACE, SPACE, SPACE, SPACE), SPACE),
    ((SPACE - 5, SPACE + 100, SPACE + 100, SPACE + 100), SPACE - 5),
    ((SPACE + 100, SPACE + 100, SPACE - 5, SPACE + 100), SPACE - 5),
    ((SPACE + 100, SPACE - 5, SPACE + 100, SPACE + 200), SPACE - 5),
    ((SPACE + 200, SPACE + 100, SPACE + 100, SPACE - 5), SPACE - 5),
])
def test_deep_well_gap_finds_the_least_side(gaps, least):
    assert deep_well_gap(well_layout(gaps).top_cell()) == least


@pytest.mark.parametrize("missing", ["dnwell", "nwell"])
def test_deep_well_gap_needs_both_wells(missing):
    lay = well_layout((SPACE,) * 4, dnwell=missing != "dnwell", nwell=missing != "nwell")
    with pytest.raises(AssertionError, match=missing):
        deep_well_gap(lay.top_cell())


def test_deep_well_gap_needs_a_well_apart():
    lay = well_layout((-2000,) * 4)
    with pytest.raises(AssertionError, match="apart"):
        deep_well_gap(lay.top_cell())


@pytest.mark.parametrize("case", sorted(CUT))
def test_deep_well_around_a_ringed_tile_has_one_p_well_net(case):
    tile = CUT[case]()
    nets = p_well_nets(tile.drawing().top)
    # the n-well ring inside the deep well leaves two pockets
    assert len(nets) >= 2
    assert len(set(nets)) == 1


def bridgeless(tile):
    """Layout of the tile less every met2 shape outside its content."""
    bare = content(tile)
    inside = bare.drawing().top.bbox()
    lay = tile.layout().dup()
    top = lay.top_cell()
    met2 = top.shapes(layer_index(top, "met2"))
    outside = [shape for shape in met2.each() if not shape.bbox().inside(inside)]
    assert outside
    for shape in outside:
        met2.erase(shape)
    return lay


def test_p_well_nets_finds_a_cut_pocket():
    lay = bridgeless(CUT["ring_nwell_dnw"]())
    nets = p_well_nets(lay.top_cell())
    assert len(set(nets)) == 2


@pytest.mark.parametrize("missing", ["dnwell", "psdm", "via", "met2"])
def test_p_well_nets_needs_every_layer(missing):
    lay = CUT["ring_nwell_dnw"]().layout().dup()
    top = lay.top_cell()
    top.shapes(layer_index(top, missing)).clear()
    with pytest.raises(AssertionError, match=missing):
        p_well_nets(top)


def test_nested_ring_plan_round_trip(tmp_path):
    assert_round_trip(CUT["ring_nwell_dnw"](), tmp_path)


# ------------------------------------------------------------------------------
# Rings around blocks of ringed tiles
# ------------------------------------------------------------------------------


def one_tile_block(tile):
    from adaptivetiles.block import Block, Instance

    return Block("held", list(tile.plan.ports), [Instance("X1", tile, list(tile.plan.ports))])


@pytest.mark.parametrize("kind, message", [
    ("nwell", "cut its p-well"),
    ("psub+dnw", "already sits in a deep n-well"),
])
def test_deep_well_around_a_block_of_ringed_tiles_is_refused(kind, message):
    from adaptivetiles import block as blocks

    held = one_tile_block(ring(tailmirror(), kind))
    with pytest.raises(PlanError, match=message):
        blocks.ring(held, "dnw")
    assert blocks.ring(held, "psub").rings[-1].kind == "psub"


def test_ring_command_refuses_a_deep_well_around_a_block_of_ringed_tiles(workdir):
    assert run_cli(USER_MIRROR, workdir).returncode == 0
    made = run_cli(["ring", "--kind", "nwell", "--around", "build/tailmirror",
                    "-o", "build/tailmirror_nwell"], workdir)
    assert made.returncode == 0, made.stderr
    shutil.copy(os.path.join(CASES, "ringed_block.plan"), workdir / "build")
    before = {name: (workdir / name).read_bytes() for name in all_files(workdir)}
    result = run_cli(["ring", "--kind", "dnw", "--around", "build/ringed_block"], workdir)
    assert result.returncode == 2, result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("adaptivetiles: error:"), result.stderr
    assert "cut its p-well" in lines[0]
    assert {name: (workdir / name).read_bytes() for name in all_files(workdir)} == before


def test_n_well_ring_around_a_block_keeps_the_deep_well_space():
    from adaptivetiles import block as blocks

    made = blocks.ring(one_tile_block(ring(array_lvt(), "psub+dnw")), "nwell")
    lay, top = made.layout()
    assert deep_well_gap(top) >= R["dnwell_nwell_space"]
