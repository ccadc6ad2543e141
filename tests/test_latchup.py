# ==============================================================================
# test_latchup.py : taps within latch-up distance of every diffusion
# ==============================================================================

import klayout.db as kdb
import pytest

from adaptivetiles import devices, mirror, pdk, tiler

R = pdk.RULES
DISTANCE = R["latchup_distance"]
STRIP_CONTACT = -devices.TAP_GAP - devices.TAP_HEIGHT // 2


# ------------------------------------------------------------------------------
# Checker
# ------------------------------------------------------------------------------


class LatchupError(ValueError):
    pass


def layer(top, name, required=False):
    index = top.layout().find_layer(*pdk.LAYERS[name])
    if index is None:
        if required:
            raise LatchupError(f"layer {name} is missing")
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def latchup_gaps(lay, distance=DISTANCE):
    """Source and drain diffusion of the layout's top cell farther than
    `distance` from every tap contact of its kind, as [(rule, box), ...].

    The distance runs from a contact's centre in x and in y alike, as Magic
    grows the contacts in square steps. An n-tap reaches only inside its own
    n-well, and a p-tap's reach stops at an n-well.
    """
    tops = lay.top_cells()
    if len(tops) != 1:
        raise LatchupError(f"the layout holds {len(tops)} top cells, not one")
    top = tops[0]
    diff = layer(top, "diff", required=True)
    tap = layer(top, "tap", required=True)
    licon = layer(top, "licon", required=True)
    li1 = layer(top, "li1", required=True)
    nsdm, psdm = layer(top, "nsdm"), layer(top, "psdm")
    nwell, poly = layer(top, "nwell"), layer(top, "poly")
    if diff.is_empty():
        raise LatchupError("the layout holds no diffusion")
    if not (diff - nsdm - psdm).is_empty():
        raise LatchupError("diffusion without an implant")
    if not ((diff & psdm) - nwell).is_empty():
        raise LatchupError("p diffusion outside an n-well")

    contacts = licon & tap & li1
    grow = distance - R["licon"] // 2
    p_reach = (contacts & psdm - nwell).sized(grow) - nwell
    n_reach = kdb.Region()
    n_contacts = contacts & nsdm & nwell
    for well in nwell.merged().each():
        inside = kdb.Region(well)
        n_reach += (n_contacts & inside).sized(grow) & inside

    n_diff = (diff & nsdm) - nwell - poly
    p_diff = (diff & psdm & nwell) - poly
    found = []
    for rule, missing in (("LU.2", n_diff - p_reach), ("LU.3", p_diff - n_reach)):
        found += [(rule, polygon.bbox()) for polygon in missing.merged().each()]
    return found


def synthetic(*boxes):
    """Layout of one cell holding the (layer, x1, y1, x2, y2) boxes given."""
    lay = kdb.Layout()
    lay.dbu = pdk.DBU
    top = lay.create_cell("synthetic")
    for name, *corners in boxes:
        top.shapes(lay.layer(*pdk.LAYERS[name])).insert(kdb.Box(*corners))
    return lay


def p_tap(x):
    return [("tap", x - 205, -205, x + 205, 205), ("psdm", x - 330, -330, x + 330, 330),
            ("licon", x - 85, -85, x + 85, 85), ("li1", x - 85, -170, x + 85, 170)]


def n_tap(x):
    return [("tap", x - 205, -205, x + 205, 205), ("nsdm", x - 330, -330, x + 330, 330),
            ("licon", x - 85, -85, x + 85, 85), ("li1", x - 85, -170, x + 85, 170)]


def n_diff(x1, x2):
    return [("diff", x1, -500, x2, 500), ("nsdm", x1 - 125, -625, x2 + 125, 625)]


def p_diff(x1, x2):
    return [("diff", x1, -500, x2, 500), ("psdm", x1 - 125, -625, x2 + 125, 625)]


# ------------------------------------------------------------------------------
# Checker cases
# ------------------------------------------------------------------------------


def test_checker_edge_of_reach():
    assert latchup_gaps(synthetic(*p_tap(0), *n_diff(1000, DISTANCE))) == []
    assert latchup_gaps(synthetic(*p_tap(0), *n_diff(-DISTANCE, -1000))) == []
    found = latchup_gaps(synthetic(*p_tap(0), *n_diff(1000, DISTANCE + 5)))
    assert found == [("LU.2", kdb.Box(DISTANCE, -500, DISTANCE + 5, 500))]
    found = latchup_gaps(synthetic(*p_tap(0), *n_diff(-DISTANCE - 5, -1000)))
    assert found == [("LU.2", kdb.Box(-DISTANCE - 5, -500, -DISTANCE, 500))]

    corner = [("diff", 14000, 14000, DISTANCE, DISTANCE), ("nsdm", 13000, 13000, 16000, 16000)]
    assert latchup_gaps(synthetic(*p_tap(0), *corner)) == []
    corner[0] = ("diff", 14000, 14000, DISTANCE, DISTANCE + 5)
    found = latchup_gaps(synthetic(*p_tap(0), *corner))
    assert found == [("LU.2", kdb.Box(14000, DISTANCE, DISTANCE, DISTANCE + 5))]


def test_checker_takes_the_nearer_tap_in_either_order():
    far = 60000
    for near, away in ((0, far), (far, 0)):
        middle = near + (DISTANCE - 1000 if near < away else -(DISTANCE - 1000))
        boxes = p_tap(near) + p_tap(away) + n_diff(middle - 500, middle + 500)
        assert latchup_gaps(synthetic(*boxes)) == []
    for first, second in ((0, 2 * DISTANCE), (2 * DISTANCE, 0)):
        boxes = p_tap(first) + p_tap(second) + n_diff(DISTANCE - 1000, DISTANCE + 1000)
        assert latchup_gaps(synthetic(*boxes)) == []
    for first, second in ((0, 40000), (40000, 0)):
        boxes = p_tap(first) + p_tap(second) + n_diff(19000, 21000)
        assert latchup_gaps(synthetic(*boxes)) == [("LU.2", kdb.Box(19000, -500, 21000, 500))]


def test_checker_n_tap_counts_in_its_own_well_only():
    well = ("nwell", -2000, -2000, 8000, 2000)
    inside = synthetic(well, *n_tap(0), *p_diff(3000, 6000))
    assert latchup_gaps(inside) == []
    other = ("nwell", 12000, -2000, 20000, 2000)
    apart = synthetic(well, other, *n_tap(15000), *p_diff(3000, 6000))
    assert latchup_gaps(apart) == [("LU.3", kdb.Box(3000, -500, 6000, 500))]


def test_checker_p_tap_and_n_tap_do_not_stand_in_for_each_other():
    assert latchup_gaps(synthetic(*n_tap(0), *n_diff(1000, 2000))) == [
        ("LU.2", kdb.Box(1000, -500, 2000, 500))]
    well = ("nwell", -2000, -2000, 4000, 2000)
    assert latchup_gaps(synthetic(well, *p_tap(0), *p_diff(1000, 2000))) == [
        ("LU.3", kdb.Box(1000, -500, 2000, 500))]


def test_checker_refuses_an_empty_layout():
    taps_only = synthetic(*p_tap(0))
    taps_only.layer(*pdk.LAYERS["diff"])
    with pytest.raises(LatchupError, match="no diffusion"):
        latchup_gaps(taps_only)
    with pytest.raises(LatchupError, match="0 top cells"):
        latchup_gaps(kdb.Layout())
    with pytest.raises(LatchupError, match="layer diff is missing"):
        latchup_gaps(synthetic())


def test_checker_refuses_missing_layers():
    for name in ("licon", "tap", "li1", "diff"):
        boxes = [entry for entry in p_tap(0) + n_diff(1000, 2000) if entry[0] != name]
        with pytest.raises(LatchupError, match=f"layer {name} is missing"):
            latchup_gaps(synthetic(*boxes))
    lay = mirror(dev="nfet_01v8", w=16.0, l=1.0, pattern="ABBA", name="wide16").layout()
    lay.delete_layer(lay.find_layer(*pdk.LAYERS["nsdm"]))
    with pytest.raises(LatchupError, match="without an implant"):
        latchup_gaps(lay)


def test_checker_refuses_p_diffusion_outside_a_well():
    with pytest.raises(LatchupError, match="outside an n-well"):
        latchup_gaps(synthetic(*n_tap(0), *p_diff(1000, 2000)))


# ------------------------------------------------------------------------------
# Tiles
# ------------------------------------------------------------------------------

TALL = [("nfet_01v8", 16.0, 1.0), ("pfet_01v8", 15.0, 1.0),
        ("nfet_01v8", 100.0, 0.15), ("pfet_01v8", 100.0, 0.15),
        ("nfet_01v8_lvt", 20.0, 0.15), ("pfet_01v8_lvt", 20.0, 0.35)]


def tall_mirror(dev, w, l, **options):
    return mirror(dev=dev, w=w, l=l, pattern="ABBA", name="tall", **options)


@pytest.mark.parametrize("dev, w, l", TALL)
def test_tall_fingers_within_reach(dev, w, l):
    assert latchup_gaps(tall_mirror(dev, w, l).layout()) == []


@pytest.mark.parametrize("dev, w, l", TALL)
def test_tall_fingers_out_of_reach_without_columns(dev, w, l, monkeypatch):
    monkeypatch.setattr(devices, "tap_column", lambda *args, **options: None)
    found = latchup_gaps(tall_mirror(dev, w, l).layout())
    rule = "LU.3" if dev.startswith("pfet") else "LU.2"
    assert found and {item[0] for item in found} == {rule}
    for _rule, area in found:
        assert area.bottom == STRIP_CONTACT + DISTANCE
        assert area.top == pdk.to_nm(w)


def test_strip_alone_up_to_its_reach():
    reach = tiler.STRIP_REACH
    assert reach == STRIP_CONTACT + DISTANCE
    for dev in ("nfet_01v8", "pfet_01v8"):
        tile = tall_mirror(dev, reach / 1000, 1.0)
        assert latchup_gaps(tile.layout()) == []
        plan = tile.plan
        assert all(not tiler.shape_row(plan, row, 1).columns for row in plan.rows)
        taller = tall_mirror(dev, (reach + 5) / 1000, 1.0)
        assert all(tiler.shape_row(taller.plan, row, 1).columns for row in taller.plan.rows)
        assert latchup_gaps(taller.layout()) == []


def test_short_fingers_keep_their_drawing():
    tile = mirror(dev="nfet_01v8", w=14.0, l=1.0, pattern="ABBA", name="short")
    shape = tiler.shape_row(tile.plan, tile.plan.rows[0], 1)
    assert shape.columns == [] and shape.splits == []
    assert shape.left == devices.SIDE_MARGIN
    assert latchup_gaps(tile.layout()) == []


def test_long_island_split_and_strapped():
    tile = mirror(dev="nfet_01v8", w=16.0, l=0.15, ratio=(2, 40), name="long")
    plan = tile.plan
    row = plan.rows[0]
    shape = tiler.shape_row(plan, row, 1)
    assert shape.splits
    assert latchup_gaps(tile.layout()) == []

    vias = layer(tile.drawing().top, "via")
    met1 = layer(tile.drawing().top, "met1")
    starts = [start for (start, _stop), _nets in shape.nodes]
    for split in shape.splits:
        after = starts.index(split)
        net = shape.nodes[after][1][0]
        assert shape.nodes[after - 1][1][-1] == net
        for x in (shape.node_x[after - 1][-1], shape.node_x[after][0]):
            if net == shape.body:
                strap = met1 & kdb.Region(kdb.Box(x - 1, STRIP_CONTACT, x + 1, 0))
                assert strap.merged().count() == 1
            else:
                assert not (vias & kdb.Region(kdb.Box(x - 1, 16000, x + 1, 30000))).is_empty()


def test_long_gates_get_a_column_at_each_node():
    tile = mirror(dev="nfet_01v8", w=20.0, l=40.0, pattern="ABBA", dummies=0, name="longl")
    shape = tiler.shape_row(tile.plan, tile.plan.rows[0], 1)
    assert len(shape.columns) == len(tile.plan.rows[0].fingers) + 1
    assert latchup_gaps(tile.layout()) == []
