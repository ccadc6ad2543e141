# ==============================================================================
# test_plan.py : plan files, arrangement and drawing
# ==============================================================================

import os

import klayout.db as kdb
import pytest

from adaptivetiles import PlanError, mirror, pdk, plan as planfile, tiler
from adaptivetiles.primitives import arrange, spread


def user_tile():
    return mirror(dev="nfet_01v8", w=2, l=1, ratio=(1, 4), pattern="ABBBBA", dummies=1,
                  name="tailmirror")


# ------------------------------------------------------------------------------
# Round trip and repeatability
# ------------------------------------------------------------------------------


def test_plan_round_trip(tmp_path):
    tile = user_tile()
    path = tmp_path / "t.plan"
    planfile.write(tile.plan, str(path))
    again = planfile.read(str(path))
    assert again == tile.plan
    assert planfile.dumps(again) == path.read_text()


def test_gds_is_byte_identical(tmp_path):
    tile = user_tile()
    first = tile.gds(str(tmp_path / "a.gds"))
    second = user_tile().gds(str(tmp_path / "b.gds"))
    with open(first, "rb") as a, open(second, "rb") as b:
        assert a.read() == b.read()


def test_python_defaults(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    p = mirror(dev="nfet_01v8", ratio=(1, 4))
    assert ".subckt mirror IN OUT VSS" in p.spice()
    path = p.gds()
    assert os.path.isfile(path)
    assert p.plan.params["pattern"] == "ABBBBA"


# ------------------------------------------------------------------------------
# Slots and units
# ------------------------------------------------------------------------------


def test_ratio_spreads_units_over_slots():
    finger, per_slot, totals = spread("ABBBBA", 2.0, (1, 4))
    assert finger == pytest.approx(1.0)
    assert per_slot == {"A": 1, "B": 2}
    assert totals == {"A": 2.0, "B": 8.0}


def test_without_ratio_each_slot_is_a_unit():
    finger, per_slot, _ = spread("ABBA", 4.0, None)
    assert finger == pytest.approx(4.0)
    assert per_slot == {"A": 1, "B": 1}


def test_uneven_ratio_takes_common_finger():
    finger, per_slot, _ = spread("ABBBBA", 2.0, (1, 3))
    assert finger == pytest.approx(0.5)
    assert per_slot == {"A": 2, "B": 3}


def test_finger_just_below_minimum_fails():
    # 1:1 over ABBA with w 0.82 gives 0.41 um fingers, 10 nm under the minimum
    with pytest.raises(PlanError):
        mirror(w=0.82, ratio=(1, 1), pattern="ABBA")
    mirror(w=0.84, ratio=(1, 1), pattern="ABBA")


def test_length_just_below_minimum_fails():
    with pytest.raises(PlanError):
        mirror(l=0.145, ratio=(1, 4))
    mirror(l=0.15, ratio=(1, 4))


# ------------------------------------------------------------------------------
# Shared diffusion
# ------------------------------------------------------------------------------


def test_arrangement_is_symmetric():
    tile = user_tile()
    row = tile.plan.rows[0]
    count = len(row.fingers)
    assert row.breaks == [2, 10]
    for index in range(count):
        assert row.flips[index] == 1 - row.flips[count - 1 - index]


def test_arrangement_prefers_fewer_breaks_in_both_orders():
    # X-S-Y-S shares every node; the T finger shares none, so one break is the least
    sides = [("S", "X"), ("S", "Y"), ("T", "Z")]
    flips, breaks = arrange(sides)
    assert flips[:2] == [1, 0] and breaks == [2]
    mirrored, mirrored_breaks = arrange(list(reversed(sides)))
    assert mirrored_breaks == [1]
    assert mirrored == [1 - f for f in reversed(flips)]


def test_drawing_that_contradicts_diffusion_fails():
    tile = user_tile()
    tile.plan.rows[0].breaks = [10]
    with pytest.raises(PlanError):
        tiler.layout(tile.plan)


def test_finger_counts_must_agree():
    tile = user_tile()
    text = planfile.dumps(tile.plan).replace("fingers = 8", "fingers = 7")
    with pytest.raises(PlanError):
        planfile.loads(text)


# ------------------------------------------------------------------------------
# Drawn shapes
# ------------------------------------------------------------------------------


def _region(top, name):
    layer = top.layout().find_layer(*pdk.LAYERS[name])
    return kdb.Region(top.begin_shapes_rec(layer))


def test_ports_are_labelled_on_metal():
    lay, top = tiler.layout(user_tile().plan)
    layer = lay.find_layer(*pdk.LAYERS["met2.label"])
    texts = {shape.text.string for shape in top.shapes(layer).each() if shape.is_text()}
    assert texts == {"IN", "OUT", "VSS"}
    metal = _region(top, "met2")
    for shape in top.shapes(layer).each():
        point = shape.text.trans.disp
        assert metal.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1,
                                                    point.x + 1, point.y + 1))).count() == 1


def test_taps_within_latchup_distance():
    lay, top = tiler.layout(user_tile().plan)
    diff = _region(top, "diff")
    tap = _region(top, "tap")
    limit = pdk.RULES["latchup_distance"]
    far = diff - tap.sized(limit)
    assert far.is_empty()


def test_every_coordinate_on_grid():
    lay, top = tiler.layout(user_tile().plan)
    for name in pdk.LAYERS:
        layer = lay.find_layer(*pdk.LAYERS[name])
        if layer is None:
            continue
        for shape in top.shapes(layer).each():
            if shape.is_box():
                box = shape.box
                for value in (box.left, box.bottom, box.right, box.top):
                    assert value % pdk.GRID == 0, name


# ------------------------------------------------------------------------------
# Netlist of many-finger devices
# ------------------------------------------------------------------------------


def test_many_fingers_make_one_instance_with_the_kits_multiplier():
    from adaptivetiles import Unit, array, netlist

    def lines(fingers):
        tile = array({"A": Unit("pfet_01v8", 1.0, 0.5, "D", "G", "S", "VDD")}, "A" * fingers,
                      dummies=0)
        return [line for line in tile.spice().splitlines() if line.startswith("X")]

    below = lines(netlist.MERGED_FINGERS - 1)
    assert len(below) == netlist.MERGED_FINGERS - 1
    assert all(" m=" not in line for line in below)
    at = lines(netlist.MERGED_FINGERS)
    count = netlist.MERGED_FINGERS
    assert at == [f"XA D G S VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m={count} mult={count}"]
