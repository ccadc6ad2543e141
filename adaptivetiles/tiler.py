# ==============================================================================
# tiler.py : plan to layout, rows, wells, tracks and labels
# ==============================================================================

import importlib
from dataclasses import dataclass, field

import klayout.db as kdb

from . import devices, pdk, plan as planfile, rings
from .devices import DrawError, box, label, strip, via
from .plan import PlanError

R = pdk.RULES
END_STRAP_CENTER = devices.END_STRAP_GAP + devices.STRIP // 2
ROW_GAP = 300                          # channel top to the next row's tap implant
NWELL_TAP_INSET = 300                  # tile edge to an n-tap strip
NWELL_EDGE = NWELL_TAP_INSET - R["nwell_ntap_enc"]
STRIP_REACH = R["latchup_distance"] - devices.TAP_GAP - devices.TAP_HEIGHT // 2
COLUMN_GAP = 2 * R["diff_space"] + devices.TAP_COLUMN
COLUMN_MARGIN = NWELL_TAP_INSET + devices.TAP_COLUMN + R["diff_space"]
RISER_WIDTH = 400                      # met3 column over a via2
RISER_PITCH = 800
PIN_LENGTH = 600


def finger_nets(dev, flip):
    """Left and right diffusion nets of one finger."""
    return (dev.d, dev.s) if flip else (dev.s, dev.d)


def islands(row, breaks=None):
    breaks = sorted(row.breaks if breaks is None else breaks)
    starts = [0] + breaks
    stops = breaks + [len(row.fingers)]
    return list(zip(starts, stops))


def row_nodes(plan, row, breaks=None):
    """Nets of every diffusion node, as [(island, [net, ...]), ...]."""
    result = []
    for start, stop in islands(row, breaks):
        nets = []
        for index in range(start, stop):
            dev = plan.device(row.fingers[index])
            left, right = finger_nets(dev, row.flips[index])
            if index == start:
                nets.append(left)
            elif nets[-1] != left:
                raise PlanError(
                    f"finger {index} ({dev.name}) shares diffusion with a node of net "
                    f"'{nets[-1]}' but its side there is '{left}'")
            nets.append(right)
        result.append(((start, stop), nets))
    return result


def row_kind(plan, row, number=None):
    """Device kind, finger width and length (nm) and body net of one row."""
    found = [plan.device(name) for name in row.fingers]
    where = f"row {number}" if number is not None else "a row"
    kinds = sorted({dev.kind for dev in found})
    polarities = {pdk.device(kind).polarity for kind in kinds}
    if len(polarities) > 1:
        raise PlanError(f"{where} mixes nfet and pfet devices, which cannot share one diffusion row")
    if len(kinds) != 1:
        raise PlanError(f"{where} holds more than one device kind: {', '.join(kinds)}")
    widths = {dev.w for dev in found}
    lengths = {dev.l for dev in found}
    bodies = sorted({dev.b for dev in found})
    if len(widths) != 1 or len(lengths) != 1:
        raise PlanError(f"every finger of {where} must have one width and one length")
    if len(bodies) != 1:
        raise PlanError(f"{where} holds more than one body net: {', '.join(bodies)}")
    return pdk.device(kinds[0]), pdk.to_nm(widths.pop()), pdk.to_nm(lengths.pop()), bodies[0]


def _strap_targets(row, nodes):
    """Map each strap to ('node', island, node) or ('gate', finger) or ('tap', side)."""
    node_of = {}
    for number, ((start, stop), nets) in enumerate(nodes):
        for index in range(start, stop):
            flip = row.flips[index]
            left, right = index - start, index - start + 1
            node_of[(index, "s")] = (number, right if flip else left)
            node_of[(index, "d")] = (number, left if flip else right)
    targets = []
    for strap in row.straps:
        if strap in ("tap.left", "tap.right"):
            targets.append(("tap", strap[4:]))
            continue
        finger, _, terminal = strap.partition(".")
        if not finger.isdigit() or terminal not in ("d", "g", "s"):
            raise PlanError(f"strap '{strap}' is not FINGER.d, .g, .s or tap.left/right")
        index = int(finger)
        if index >= len(row.fingers):
            raise PlanError(f"strap '{strap}' names a finger outside the row")
        if terminal == "g":
            targets.append(("gate", index))
        else:
            targets.append(("node",) + node_of[(index, terminal)])
    return targets


# ------------------------------------------------------------------------------
# Row geometry, before drawing
# ------------------------------------------------------------------------------


@dataclass
class RowShape:
    number: int
    kind: object
    body: str
    geometry: object
    nodes: list
    island_x: list = field(default_factory=list)    # (left, right) of each island
    node_x: list = field(default_factory=list)      # contact centres, per island
    gate_x: list = field(default_factory=list)      # left edge of every gate
    left: int = devices.SIDE_MARGIN
    right: int = 0
    margin: int = devices.SIDE_MARGIN               # row end to the tile edge
    columns: list = field(default_factory=list)     # centres of the tap columns
    splits: list = field(default_factory=list)      # fingers that start an island the plan joins
    groups: list = field(default_factory=list)      # (left, right) of the islands between columns
    spans: list = field(default_factory=list)       # (left, right) of source and drain diffusion

    @property
    def well(self):
        return self.kind.polarity == "p"


def _place(shape, count, breaks, columns):
    """Lay islands, gates and tap columns along the row from its left margin.

    `columns` holds the finger indices with a tap column before them, where 0
    and `count` stand for the two row ends.
    """
    geometry = shape.geometry
    length = geometry.length
    shape.island_x, shape.node_x, shape.gate_x = [], [], []
    shape.columns, shape.spans, shape.groups = [], [], []
    x = shape.margin
    group = x
    if 0 in columns:
        shape.columns.append(x - R["diff_space"] - devices.TAP_COLUMN // 2)
    start = 0
    for stop in sorted(set(breaks) | {count}):
        extent = devices.island_length(geometry, stop - start)
        shape.island_x.append((x, x + extent))
        contact = x + R["diff_licon_enc_end"] + R["licon"] // 2
        xs = [contact]
        edge = x
        gate_left = x + geometry.end
        for k in range(stop - start):
            shape.gate_x.append(gate_left)
            shape.spans.append((edge, gate_left))
            edge = gate_left + length
            gate_left += length + geometry.sd
            xs.append(contact + (k + 1) * (length + geometry.sd))
        shape.spans.append((edge, x + extent))
        shape.node_x.append(xs)
        x += extent
        if stop in columns:
            shape.groups.append((group, x))
            shape.columns.append(x + R["diff_space"] + devices.TAP_COLUMN // 2)
            group = x + COLUMN_GAP
            x += COLUMN_GAP
        else:
            x += R["diff_space"]
        start = stop
    shape.left = shape.margin
    shape.right = shape.island_x[-1][1]
    if not shape.groups or shape.groups[-1][1] != shape.right:
        shape.groups.append((group, shape.right))


def _first_gap(shape, before=None):
    """Leftmost source or drain point beyond the latch-up distance of every
    tap column, or None; `before` limits the search to points left of it."""
    reach = R["latchup_distance"]
    for left, right in shape.spans:
        if before is not None:
            right = min(right, before)
        if right <= left:
            continue
        edge = left
        for center in shape.columns:
            if center - reach <= edge <= center + reach:
                edge = center + reach
        if edge < right:
            return edge
    return None


def _column_breaks(shape, row):
    """Place tap columns at both row ends and at enough breaks between them.

    Each new column goes to the farthest break past the first diffusion out of
    reach that leaves nothing behind it uncovered. A break of the plan wins
    over a new one, which splits a node in two; the split breaks are returned.
    """
    count = len(row.fingers)
    planned = set(row.breaks)
    columns = {0, count}
    splits = set()
    _place(shape, count, planned, columns)
    gap = _first_gap(shape)
    while gap is not None:
        first = sum(1 for left in shape.gate_x if left < gap)
        found = {}
        for k in range(first, count):
            _place(shape, count, planned | splits | {k}, columns | {k})
            if _first_gap(shape, shape.columns[sorted(columns | {k}).index(k)]) is not None:
                break
            found["plan" if k in planned else "split"] = k
        if not found:
            raise PlanError(f"row {shape.number}: no break brings the diffusion within "
                            f"{R['latchup_distance'] / 1000:g} um of a tap")
        choice = found.get("plan", found.get("split"))
        columns.add(choice)
        if choice not in planned:
            splits.add(choice)
        _place(shape, count, planned | splits, columns)
        gap = _first_gap(shape)
    return sorted(splits)


def shape_row(plan, row, number):
    kind, width, length, body = row_kind(plan, row, number)
    try:
        geometry = devices.RowGeometry.make(width, length)
    except DrawError as error:
        raise PlanError(f"row {number}: {error}") from None
    shape = RowShape(number, kind, body, geometry, row_nodes(plan, row))
    if width <= STRIP_REACH:
        _place(shape, len(row.fingers), row.breaks, set())
        return shape

    # fingers taller than the strip's reach get tap columns
    shape.margin = COLUMN_MARGIN
    shape.splits = _column_breaks(shape, row)
    shape.nodes = row_nodes(plan, row, set(row.breaks) | set(shape.splits))
    return shape


# ------------------------------------------------------------------------------
# One row
# ------------------------------------------------------------------------------


def draw_row(plan, row, shape, cell, y0, tile_right, fingers):
    """Draw one MOS row with its tap strip below and channel above.

    Returns the row top and the track centre of each net, in tile coordinates.
    """
    geometry = shape.geometry
    width, length = geometry.width, geometry.length
    targets = _strap_targets(row, shape.nodes)

    track_center = {}
    channel = y0 + width + devices.CHANNEL_RISE
    for k, net in enumerate(row.tracks):
        if net in track_center:
            raise PlanError(f"row {shape.number}: net '{net}' has two tracks")
        track_center[net] = channel + k * devices.TRACK_PITCH + devices.TRACK_PITCH // 2
    top = channel + len(row.tracks) * devices.TRACK_PITCH + 100

    def track_of(net):
        if net not in track_center:
            raise PlanError(f"row {shape.number}: net '{net}' is strapped but has no track")
        return track_center[net] - y0

    sub = cell.layout().create_cell(f"{cell.name}_row{shape.number}")

    # diffusion, implants and wells
    for left, right in shape.island_x:
        box(sub, "diff", left, 0, right, width)
    for left, right in shape.groups:
        enc = R["implant_diff_enc"]
        box(sub, shape.kind.implant, left - enc, -enc, right + enc, width + enc)
        if shape.kind.threshold:
            enc = R["lvtn_gate_enc"]
            box(sub, shape.kind.threshold, left - enc, -enc, right + enc, width + enc)
    devices.npc_band(sub, shape.gate_x[0] - 200, shape.gate_x[-1] + length + 200, geometry)

    # gates
    contacts = [devices.gate(sub, gx, geometry) for gx in shape.gate_x]
    for index, gx in enumerate(shape.gate_x):
        fingers.append((row.fingers[index], gx + length // 2, y0 + width // 2))

    # tap strip, in its own n-well for a pfet row
    tap_top = -devices.TAP_GAP
    if shape.well:
        tap_met = devices.tap_strip(sub, NWELL_TAP_INSET, tile_right - NWELL_TAP_INSET, tap_top, "n")
        box(sub, "nwell", NWELL_EDGE, tap_top - devices.TAP_HEIGHT - R["nwell_ntap_enc"],
            tile_right - NWELL_EDGE, width + R["nwell_pdiff_enc"])
    else:
        tap_met = devices.tap_strip(sub, 100, tile_right - 100, tap_top, "p")

    # tap columns beside the islands, for fingers the strip cannot reach
    tap_kind = "n" if shape.well else "p"
    for cx in shape.columns:
        devices.tap_column(sub, cx, tap_top, width, tap_kind)

    # node contacts and their straps, on both halves of a split node
    strapped_nodes = {(t[1], t[2]) for t in targets if t[0] == "node"}
    starts = [start for (start, _stop), _nets in shape.nodes]
    for split in shape.splits:
        after = starts.index(split)
        halves = {(after - 1, len(shape.nodes[after - 1][1]) - 1), (after, 0)}
        if halves & strapped_nodes:
            strapped_nodes |= halves
    strapped_gates = {t[1] for t in targets if t[0] == "gate"}
    for number, (_island, nets) in enumerate(shape.nodes):
        for position, net in enumerate(nets):
            cx = shape.node_x[number][position]
            low, high = devices.sd_contacts(sub, cx, width)
            bottom, upper = low - R["met1_mcon_enc_end"], high + R["met1_mcon_enc_end"]
            if (number, position) in strapped_nodes:
                if net == shape.body:
                    bottom = tap_met[3] - 100
                else:
                    center = track_of(net)
                    via(sub, cx, center)
                    upper = center + R["via"] // 2 + R["met1_via_enc_end"]
            strip(sub, cx, bottom, upper)

    for index, contact in enumerate(contacts):
        cx = (contact[0] + contact[2]) // 2
        bottom = contact[1] - R["met1_mcon_enc_end"]
        upper = contact[3] + R["met1_mcon_enc_end"]
        if index in strapped_gates:
            center = track_of(plan.device(row.fingers[index]).g)
            via(sub, cx, center)
            upper = center + R["via"] // 2 + R["met1_via_enc_end"]
        strip(sub, cx, bottom, upper)

    # body straps from the tap strip to the body track
    for target in targets:
        if target[0] != "tap":
            continue
        if shape.columns:
            cx = shape.columns[0] if target[1] == "left" else shape.columns[-1]
        elif target[1] == "left":
            cx = shape.left - END_STRAP_CENTER
        else:
            cx = shape.right + END_STRAP_CENTER
        center = track_of(shape.body)
        via(sub, cx, center)
        strip(sub, cx, tap_met[1], center + R["via"] // 2 + R["met1_via_enc_end"])

    # met2 tracks
    half = devices.TRACK_WIDTH // 2
    for net in track_center:
        c = track_of(net)
        box(sub, "met2", 100, c - half, tile_right - 100, c + half)

    cell.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(0, y0)))
    return top, track_center


def _row_bottom(shape):
    """Lowest drawn edge of a row below its diffusion, relative to the row origin."""
    tap_bottom = -devices.TAP_GAP - devices.TAP_HEIGHT
    if shape.well:
        return tap_bottom - R["nwell_ntap_enc"]
    return tap_bottom - R["implant_diff_enc"]


# ------------------------------------------------------------------------------
# Risers joining the tracks of one net across rows
# ------------------------------------------------------------------------------


def draw_risers(plan, top, rows_tracks, tile_right):
    half = RISER_WIDTH // 2
    via_half = R["via2"] // 2
    for k, net in enumerate(plan.risers):
        centers = [tracks[net] for tracks in rows_tracks if net in tracks]
        if len(centers) < 2:
            raise PlanError(f"riser '{net}' joins fewer than two row tracks")
        x = tile_right - 100 - RISER_PITCH // 2 - k * RISER_PITCH
        for y in centers:
            box(top, "via2", x - via_half, y - via_half, x + via_half, y + via_half)
        reach = via_half + R["met3_via2_enc_end"]
        box(top, "met3", x - half, min(centers) - reach, x + half, max(centers) + reach)


def riser_room(count):
    """Tile width that leaves the pins clear of `count` riser columns."""
    return 100 + PIN_LENGTH + 200 + count * RISER_PITCH + 100


# ------------------------------------------------------------------------------
# Whole tile
# ------------------------------------------------------------------------------


@dataclass
class Drawing:
    layout: object
    top: object
    fingers: list      # (device, x, y) of every gate centre, nm


def draw(plan):
    """Build the layout of a plan."""
    lay = kdb.Layout()
    lay.dbu = pdk.DBU
    top = lay.create_cell(plan.name)
    try:
        return _draw(plan, lay, top)
    except DrawError as error:
        raise PlanError(str(error)) from None


# The passive drawers import this module's neighbours, so they load on first use.
PASSIVE_DRAWERS = {"mim": "adaptivetiles.mim", "res": "adaptivetiles.resistors"}


def _draw_passive(plan, lay, top):
    kind = plan.passive.get("kind")
    if kind not in PASSIVE_DRAWERS:
        raise PlanError(f"passive placement of kind '{kind}' is not one of "
                        f"{', '.join(PASSIVE_DRAWERS)}")
    importlib.import_module(PASSIVE_DRAWERS[kind]).draw(plan, top)
    if plan.rings:
        outer = rings.draw(top, top.bbox(), plan.rings)
    else:
        outer = top.bbox()
    box(top, "boundary", outer.left, outer.bottom, outer.right, outer.top)
    lay.flatten(top.cell_index(), -1, True)
    return Drawing(lay, top, [])


def _draw(plan, lay, top):
    if plan.passive:
        return _draw_passive(plan, lay, top)
    shapes = [shape_row(plan, row, number + 1) for number, row in enumerate(plan.rows)]
    substrate = sorted({shape.body for shape in shapes if not shape.well})
    if len(substrate) > 1:
        raise PlanError(f"nfet rows of one tile share the substrate, so they need one body net, "
                        f"not {', '.join(substrate)}")
    tile_right = max(shape.right + shape.margin for shape in shapes)
    tile_right = max(tile_right, riser_room(len(plan.risers)) if plan.risers else 0)

    fingers = []
    rows_tracks = []
    y = 0
    bottom = _row_bottom(shapes[0]) - 175
    row_top = 0
    previous = None
    for row, shape in zip(plan.rows, shapes):
        if previous is not None:
            y = row_top + ROW_GAP - _row_bottom(shape)
            if previous.well and shape.well:
                well_top = previous_y + previous.geometry.width + R["nwell_pdiff_enc"]
                gap = (y + _row_bottom(shape)) - well_top
                y += max(0, R["nwell_space"] - gap)
        row_top, centers = draw_row(plan, row, shape, top, y, tile_right, fingers)
        rows_tracks.append(centers)
        previous, previous_y = shape, y

    draw_risers(plan, top, rows_tracks, tile_right)

    # ports on their tracks
    for port in plan.ports:
        net = plan.labels.get(port)
        if net is None:
            continue
        found = [tracks[net] for tracks in rows_tracks if net in tracks]
        if not found:
            raise PlanError(f"port '{port}' has no track to carry its label")
        center = found[0]
        half = devices.TRACK_WIDTH // 2
        box(top, "met2.pin", 100, center - half, 100 + PIN_LENGTH, center + half)
        label(top, "met2.label", port, 100 + PIN_LENGTH // 2, center)

    if plan.rings:
        outer = rings.draw(top, top.bbox(), plan.rings)
        box(top, "boundary", outer.left, outer.bottom, outer.right, outer.top)
    else:
        box(top, "boundary", 0, bottom, tile_right, row_top + 100)
    lay.flatten(top.cell_index(), -1, True)
    return Drawing(lay, top, fingers)


def layout(plan):
    """Build the layout of a plan; returns (Layout, top Cell)."""
    drawing = draw(plan)
    return drawing.layout, drawing.top


def gds_writer(lay):
    """A function that writes the layout as GDS, without timestamps, to the path it gets."""
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False

    def write(path):
        try:
            lay.write(path, options)
        except RuntimeError as error:
            raise OSError(0, str(error).split("\n")[0], path) from None

    return write


def save_gds(lay, path, source=None):
    """Write a layout through a temporary file; see plan.write_views for `source`."""
    planfile.write_views({path: gds_writer(lay)}, source)
    return path


def write_gds(plan, path):
    return save_gds(layout(plan)[0], path)
