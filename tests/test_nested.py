# ==============================================================================
# test_nested.py : nested blocks and the routing check of drawn nets
# ==============================================================================

import klayout.db as kdb
import pytest

from adaptivetiles import block, pdk
from adaptivetiles.blocks.ldo_fvf import catalog
from adaptivetiles.devices import box

BLOCKS = ["bias", "ea", "gate_driver", "tails", "divider", "comp", "fvf", "detector", "ldo_fvf"]


def sheet(*shapes):
    lay = kdb.Layout()
    lay.dbu = pdk.DBU
    top = lay.create_cell("sheet")
    for layer, x1, y1, x2, y2 in shapes:
        box(top, layer, x1, y1, x2, y2)
    return lay, top


def mark(net, layer, x, y):
    return (net, layer, kdb.Point(x, y))


def layer_boxes(top, name):
    index = top.layout().find_layer(*pdk.LAYERS[name])
    return [] if index is None else [shape.bbox() for shape in top.shapes(index).each()]


# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("name", BLOCKS)
def test_block_nets_are_apart(name):
    marks = []
    lay, top = catalog.build(name).layout(marks)
    assert block.crowding(lay, top, marks) == []


def test_ea_marks_reach_into_the_driver():
    marks = []
    catalog.build("ea").layout(marks)
    nets = {net for net, _, _ in marks}
    assert {"AMP", "OUT", "driver/DG", "driver/Y", "driver/PD"} <= nets
    assert "driver/GATE" not in nets and "driver/IN" not in nets


def test_port_pins_sit_in_rows_under_the_content():
    made = catalog.build("gate_driver")
    lay, top = made.layout()
    pins = sorted(layer_boxes(top, "met3.pin"), key=lambda pin: -pin.top)
    assert len(pins) == len(made.ports)
    content = min(shape.bottom for shape in layer_boxes(top, "met2"))
    assert pins[0].top <= content - block.BAND_GAP
    for upper, lower in zip(pins, pins[1:]):
        assert upper.bottom - lower.top == block.ROW_PITCH - block.PIN


# ------------------------------------------------------------------------------
# Shorts and opens
# ------------------------------------------------------------------------------


def test_overlap_of_two_nets_is_a_short():
    # the two met2 wires of issue 19, 85 nm off pitch
    lay, top = sheet(("met2", 0, 74635, 6000, 74935), ("met2", 3000, 74720, 9000, 75020))
    found = block.crowding(lay, top, [mark("OUT", "met2", 1000, 74785),
                                      mark("AMP", "met2", 8000, 74870)])
    assert len(found) == 1 and found[0].startswith("short: AMP and OUT")


def test_via_joins_two_nets_into_a_short():
    lay, top = sheet(("met2", 0, 0, 1000, 300), ("via2", 400, 50, 600, 250),
                     ("met3", 350, -500, 650, 1000))
    found = block.crowding(lay, top, [mark("A", "met2", 100, 150), mark("B", "met3", 500, 900)])
    assert len(found) == 1 and found[0].startswith("short: A and B")


def test_net_in_two_pieces_is_an_open():
    lay, top = sheet(("met2", 0, 0, 1000, 300), ("met2", 0, 1000, 1000, 1300))
    found = block.crowding(lay, top, [mark("A", "met2", 100, 150), mark("A", "met2", 100, 1150)])
    assert len(found) == 1 and found[0].startswith("open: A is in 2 pieces")


def test_via3_on_a_mim_plate_does_not_join_the_met3_under_it():
    plate = [("met3", 0, 0, 6000, 6000), ("capm", 500, 500, 5500, 5500),
             ("met4", 1000, 1000, 5000, 5000)]
    marks = [mark("TOP", "met4", 3000, 3000), mark("BOT", "met3", 200, 200)]
    lay, top = sheet(*plate, ("via3", 2900, 2900, 3100, 3100))
    assert block.crowding(lay, top, marks) == []
    lay, top = sheet(*plate, ("met4", 5000, 1000, 5900, 1600), ("via3", 5600, 1200, 5800, 1400))
    found = block.crowding(lay, top, marks)
    assert len(found) == 1 and found[0].startswith("short: BOT and TOP")


# ------------------------------------------------------------------------------
# Spacing
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("layer", ["met2", "met3"])
def test_spacing_just_under_the_rule_is_reported(layer):
    rule = block.SPACING[layer]
    width = 300
    lay, top = sheet((layer, 0, 0, 2000, width), (layer, 0, width + rule - 5, 2000, 2 * width + rule))
    found = block.crowding(lay, top, [mark("A", layer, 100, 100),
                                      mark("B", layer, 100, width + rule + 100)])
    middle = (2 * width + rule - 5) // 2
    assert found == [f"{layer} spacing: A and B {(rule - 5) / 1000:.3f} um apart, under "
                     f"{rule / 1000:.3f} um, at (1.000, {middle / 1000:.3f})"]


@pytest.mark.parametrize("layer", ["met2", "met3"])
def test_spacing_at_the_rule_passes(layer):
    rule = block.SPACING[layer]
    lay, top = sheet((layer, 0, 0, 2000, 300), (layer, 0, 300 + rule, 2000, 600 + rule))
    assert block.crowding(lay, top, [mark("A", layer, 100, 100),
                                     mark("B", layer, 100, 400 + rule)]) == []


def test_diagonal_spacing_is_euclidian():
    lay, top = sheet(("met2", 0, 0, 1000, 300), ("met2", 1090, 390, 2000, 700))
    found = block.crowding(lay, top, [mark("A", "met2", 100, 100), mark("B", "met2", 1900, 600)])
    assert len(found) == 1 and "0.127 um apart" in found[0]


@pytest.mark.parametrize("gaps", [(100, 120), (120, 100)])
def test_spacing_reports_the_closest_pair(gaps):
    left, right = gaps
    lay, top = sheet(("met2", 0, 0, 2000, 300),
                     ("met2", 0, 300 + left, 900, 600 + left),
                     ("met2", 1100, 300 + right, 2000, 600 + right),
                     ("met2", 0, 650, 2000, 950))
    found = block.crowding(lay, top, [mark("A", "met2", 100, 100), mark("B", "met2", 100, 800)])
    assert len(found) == 1 and "0.100 um apart" in found[0]


def test_unmarked_net_too_close_is_reported():
    lay, top = sheet(("met2", 0, 0, 2000, 300), ("met2", 0, 400, 2000, 700))
    found = block.crowding(lay, top, [mark("A", "met2", 100, 100)])
    assert len(found) == 1 and found[0].startswith("met2 spacing: A and an unmarked net 0.100")


def test_same_net_twice_is_no_spacing_finding():
    lay, top = sheet(("met2", 0, 0, 2000, 300), ("met2", 0, 400, 2000, 700))
    found = block.crowding(lay, top, [mark("A", "met2", 100, 100), mark("A", "met2", 100, 500)])
    assert len(found) == 1 and found[0].startswith("open: A")


# ------------------------------------------------------------------------------
# Inputs the check refuses
# ------------------------------------------------------------------------------


def test_no_marks_fails():
    lay, top = sheet(("met2", 0, 0, 2000, 300))
    with pytest.raises(block.PlanError, match="no marked nets"):
        block.crowding(lay, top, [])


def test_empty_layout_fails():
    lay, top = sheet()
    with pytest.raises(block.PlanError, match="no met2 or met3"):
        block.crowding(lay, top, [mark("A", "met2", 100, 100)])


@pytest.mark.parametrize("garbled", [("A", "poly", kdb.Point(100, 100)),
                                     ("A", "met2"),
                                     ("", "met2", kdb.Point(100, 100)),
                                     ("A", "met2", kdb.Vector(100, 100)),
                                     ["A", "met2", kdb.Point(100, 100)]])
def test_garbled_mark_fails(garbled):
    lay, top = sheet(("met2", 0, 0, 2000, 300))
    with pytest.raises(block.PlanError, match="is not a net, a metal and a point"):
        block.crowding(lay, top, [mark("B", "met2", 100, 100), garbled])


def test_mark_off_every_shape_fails():
    lay, top = sheet(("met2", 0, 0, 2000, 300))
    with pytest.raises(block.PlanError, match="where no met3 is drawn"):
        block.crowding(lay, top, [mark("A", "met2", 100, 100), mark("B", "met3", 100, 100)])
