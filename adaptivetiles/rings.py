# ==============================================================================
# rings.py : substrate tap, n-well and deep n-well rings
# ==============================================================================

import klayout.db as kdb

from . import pdk
from .devices import box, column, label

R = pdk.RULES

KINDS = ("dnw", "nwell", "psub")        # drawn from the inside out in this order
TAP_RING = R["licon"] + 2 * R["tap_licon_enc_end"]
NTAP_RING = R["nwell_width"] - 2 * R["nwell_ntap_enc"]
DNW_WELL = R["dnwell_nwell_inside"] + R["dnwell_nwell_outside"]
PSUB_GAP = 1000          # content to a p-tap ring
NWELL_GAP = 1300         # content to an n-well ring, above nwell.2a
PWELL_GAP = 600          # isolated p-tap ring to the n-well ring over the dnwell edge
BRIDGE = R["via"] + 2 * R["met2_via_enc_end"]
PIN = 600


def grow(area, by):
    return kdb.Box(area.left - by, area.bottom - by, area.right + by, area.top + by)


def annulus(cell, layer, inner, width):
    """Closed ring of `width` around the box `inner` on one layer."""
    outer = grow(inner, width)
    box(cell, layer, outer.left, outer.bottom, outer.right, inner.bottom)
    box(cell, layer, outer.left, inner.top, outer.right, outer.top)
    box(cell, layer, outer.left, inner.bottom, inner.left, inner.top)
    box(cell, layer, inner.right, inner.bottom, outer.right, inner.top)
    return outer


def _cuts(cell, layer, inner, width, size, space):
    """Square cuts along the middle of a ring, clear of each other at the corners."""
    offset = (width - size) // 2
    offset -= offset % pdk.GRID
    outer = grow(inner, width)
    for y in (outer.bottom + offset, inner.top + offset):
        for x in column(outer.left + offset, outer.right - offset, size, space):
            box(cell, layer, x, y, x + size, y + size)
    low = inner.bottom + space - offset
    high = inner.top - space + offset
    for x in (outer.left + offset, inner.right + offset):
        for y in column(low, high, size, space):
            box(cell, layer, x, y, x + size, y + size)


def tap_ring(cell, inner, width, kind, net, pin=True):
    """Tap, implant, contacts, li1 and met1 ring; returns its outer box.

    `kind` is "p" for a substrate or p-well tap and "n" for an n-well tap.
    """
    annulus(cell, "tap", inner, width)
    enc = R["implant_diff_enc"]
    annulus(cell, "psdm" if kind == "p" else "nsdm", grow(inner, -enc), width + 2 * enc)
    annulus(cell, "li1", inner, width)
    annulus(cell, "met1", inner, width)
    _cuts(cell, "licon", inner, width, R["licon"], R["licon_space"])
    _cuts(cell, "mcon", inner, width, R["mcon"], R["mcon_space"])
    outer = grow(inner, width)
    if pin:
        x, y = outer.left, outer.bottom
        box(cell, "met1.pin", x, y, x + PIN, y + width)
        label(cell, "met1.label", net, x + PIN // 2, y + width // 2)
    return outer


# ------------------------------------------------------------------------------
# Ring kinds
# ------------------------------------------------------------------------------


def deep_edge(cell):
    """Bounding box of the deep n-well drawn in the cell so far, or None."""
    layer = cell.layout().find_layer(*pdk.LAYERS["dnwell"])
    if layer is None:
        return None
    found = kdb.Region(cell.begin_shapes_rec(layer))
    return None if found.is_empty() else found.bbox()


def psub(cell, content, net):
    return tap_ring(cell, grow(content, PSUB_GAP), TAP_RING, "p", net)


def nwell(cell, content, net):
    # The deep n-well is read from the cell, not from the rings, so that the
    # one a tile of a block brought along is cleared as well.
    inner = grow(content, NWELL_GAP)
    edge = deep_edge(cell)
    if edge is not None:
        inner += grow(edge, R["dnwell_nwell_space"])
    outer = annulus(cell, "nwell", inner, R["nwell_width"])
    tap_ring(cell, grow(inner, R["nwell_ntap_enc"]), NTAP_RING, "n", net)
    return outer


def dnw(cell, content, net, well):
    """Deep n-well under the content, its n-well ring and the isolated p-well taps."""
    taps = tap_ring(cell, grow(content, PSUB_GAP), TAP_RING, "p", well)
    inner = grow(taps, PWELL_GAP)
    edge = grow(inner, R["dnwell_nwell_inside"])
    box(cell, "dnwell", edge.left, edge.bottom, edge.right, edge.top)
    outer = annulus(cell, "nwell", inner, DNW_WELL)
    tap_inset = (DNW_WELL - NTAP_RING) // 2
    tap_inset -= tap_inset % pdk.GRID
    tap_ring(cell, grow(inner, tap_inset), NTAP_RING, "n", net)
    return outer


def bridge(cell, taps):
    """Met2 strap across the rings from the innermost well tap ring to the outermost.

    `taps` holds the inner boxes of p-tap rings of one p-well net, inside out,
    and each gets a via where the strap crosses it.
    """
    first, last = taps[0], taps[-1]
    middle = pdk.snap_down((first.bottom + first.top) // 2)
    bottom = middle - BRIDGE // 2
    box(cell, "met2", first.right, bottom, last.right + TAP_RING, bottom + BRIDGE)
    inset = (TAP_RING - R["via"]) // 2
    for inner in taps:
        x, y = inner.right + inset, middle - R["via"] // 2
        box(cell, "via", x, y, x + R["via"], y + R["via"])


def draw(cell, content, rings):
    """Draw every ring of a plan around `content`, inside out; returns the outer box.

    An n-well ring inside the deep n-well reaches down to it and cuts the
    p-well in two, so the p-well inside such a ring gets a tap ring of its own
    and a met2 bridge joins it to the deep n-well's p-well taps.
    """
    deep = [ring.well for ring in rings if ring.kind == "dnw"]
    well = deep[0] if deep else None
    taps = []
    cut = False
    previous = None
    for ring in rings:
        if ring.kind == "psub":
            content = psub(cell, content, ring.net)
            if ring.net == well:
                taps.append(grow(content, -TAP_RING))
        elif ring.kind == "nwell":
            if well is not None:
                cut = True
                if previous is None or (previous.kind, previous.net) != ("psub", well):
                    inner = grow(content, PSUB_GAP)
                    content = tap_ring(cell, inner, TAP_RING, "p", well, pin=False)
                    taps.append(inner)
            content = nwell(cell, content, ring.net)
        else:
            inner = grow(content, PSUB_GAP)
            content = dnw(cell, content, ring.net, ring.well)
            taps.append(inner)
            if cut:
                bridge(cell, taps)
            well = None
        previous = ring
    return content
