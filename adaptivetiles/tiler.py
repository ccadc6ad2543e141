# ==============================================================================
# tiler.py : plan to layout, placement, tracks and labels
# ==============================================================================

import os
import tempfile

import klayout.db as kdb

from . import devices, pdk
from .devices import DrawError, box, label, strip, via
from .plan import PlanError

R = pdk.RULES
END_STRAP_CENTER = devices.END_STRAP_GAP + devices.STRIP // 2


def finger_nets(dev, flip):
    """Left and right diffusion nets of one finger."""
    return (dev.d, dev.s) if flip else (dev.s, dev.d)


def islands(row):
    starts = [0] + sorted(row.breaks)
    stops = sorted(row.breaks) + [len(row.fingers)]
    return list(zip(starts, stops))


def row_nodes(plan, row):
    """Nets of every diffusion node, as [(island, [net, ...]), ...]."""
    result = []
    for start, stop in islands(row):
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


def _row_devices(plan, row):
    found = [plan.device(name) for name in row.fingers]
    kinds = {dev.kind for dev in found}
    widths = {dev.w for dev in found}
    lengths = {dev.l for dev in found}
    bodies = {dev.b for dev in found}
    if len(kinds) != 1:
        raise PlanError(f"a row holds more than one device kind: {sorted(kinds)}")
    if len(widths) != 1 or len(lengths) != 1:
        raise PlanError("every finger of a row must have one width and one length")
    if len(bodies) != 1:
        raise PlanError(f"a row holds more than one body net: {sorted(bodies)}")
    kind = pdk.device(kinds.pop())
    return found, kind, pdk.to_nm(widths.pop()), pdk.to_nm(lengths.pop()), bodies.pop()


def _strap_targets(plan, row, nodes):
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
# One row
# ------------------------------------------------------------------------------


def draw_row(plan, row, cell, y0):
    """Draw one MOS row with its tap strip below and channel above; returns its top."""
    found, kind, width, length, body = _row_devices(plan, row)
    geometry = devices.RowGeometry.make(width, length)
    nodes = row_nodes(plan, row)
    targets = _strap_targets(plan, row, nodes)

    # track positions
    track_center = {}
    channel = y0 + width + devices.CHANNEL_RISE
    for k, net in enumerate(row.tracks):
        if net in track_center:
            raise PlanError(f"net '{net}' has two tracks in one row")
        track_center[net] = channel + k * devices.TRACK_PITCH + devices.TRACK_PITCH // 2
    top = channel + len(row.tracks) * devices.TRACK_PITCH + 100

    def track_of(net):
        if net not in track_center:
            raise PlanError(f"net '{net}' is strapped but has no track in its row")
        return track_center[net]

    # islands and gates
    sub = cell.layout().create_cell(f"{cell.name}_row{y0}")
    x = devices.SIDE_MARGIN
    node_x = []
    gate_x = []
    for (start, stop), _nets in nodes:
        count = stop - start
        length_nm = devices.island_length(geometry, count)
        box(sub, "diff", x, 0, x + length_nm, width)
        xs = []
        gate_left = x + geometry.end
        contact = x + R["diff_licon_enc_end"] + R["licon"] // 2
        xs.append(contact)
        for k in range(count):
            gate_x.append(gate_left)
            gate_left += length + geometry.sd
            xs.append(contact + (k + 1) * (length + geometry.sd))
        node_x.append(xs)
        x += length_nm + R["diff_space"]
    row_right = x - R["diff_space"]
    row_left = devices.SIDE_MARGIN
    tile_right = row_right + devices.SIDE_MARGIN

    # implants
    enc = R["implant_diff_enc"]
    box(sub, kind.implant, row_left - enc, -enc, row_right + enc, width + enc)
    if kind.threshold:
        box(sub, kind.threshold, row_left - enc, -enc, row_right + enc, width + enc)
    devices.npc_band(sub, gate_x[0] - 200, gate_x[-1] + length + 200, geometry)

    # gates
    contacts = [devices.gate(sub, gx, geometry) for gx in gate_x]

    # tap strip
    tap_top = -devices.TAP_GAP
    tap_met = devices.tap_strip(sub, 100, tile_right - 100, tap_top,
                                "p" if kind.polarity == "n" else "n")

    # node contacts and their straps
    strapped_nodes = {(t[1], t[2]) for t in targets if t[0] == "node"}
    strapped_gates = {t[1] for t in targets if t[0] == "gate"}
    for number, ((start, stop), nets) in enumerate(nodes):
        for position, net in enumerate(nets):
            cx = node_x[number][position]
            low, high = devices.sd_contacts(sub, cx, width)
            bottom, upper = low - R["met1_mcon_enc_end"], high + R["met1_mcon_enc_end"]
            if (number, position) in strapped_nodes:
                if net == body:
                    bottom = tap_met[3] - 100
                else:
                    center = track_of(net) - y0
                    via(sub, cx, center)
                    upper = center + R["via"] // 2 + R["met1_via_enc_end"]
            strip(sub, cx, bottom, upper)

    for index, contact in enumerate(contacts):
        cx = (contact[0] + contact[2]) // 2
        bottom = contact[1] - R["met1_mcon_enc_end"]
        upper = contact[3] + R["met1_mcon_enc_end"]
        if index in strapped_gates:
            dev = found[index]
            center = track_of(dev.g) - y0
            via(sub, cx, center)
            upper = center + R["via"] // 2 + R["met1_via_enc_end"]
        strip(sub, cx, bottom, upper)

    # body straps from the tap strip to the body track
    for target in targets:
        if target[0] != "tap":
            continue
        if target[1] == "left":
            cx = row_left - END_STRAP_CENTER
        else:
            cx = row_right + END_STRAP_CENTER
        center = track_of(body) - y0
        via(sub, cx, center)
        strip(sub, cx, tap_met[1], center + R["via"] // 2 + R["met1_via_enc_end"])

    # met2 tracks
    for net, center in track_center.items():
        c = center - y0
        box(sub, "met2", 100, c - devices.TRACK_WIDTH // 2, tile_right - 100, c + devices.TRACK_WIDTH // 2)

    cell.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(0, y0)))
    return top, tile_right, track_center


# ------------------------------------------------------------------------------
# Whole tile
# ------------------------------------------------------------------------------


def layout(plan):
    """Build the layout of a plan; returns (Layout, top Cell)."""
    lay = kdb.Layout()
    lay.dbu = pdk.DBU
    top = lay.create_cell(plan.name)
    row_pitch = devices.TAP_GAP + devices.TAP_HEIGHT + 300
    y = 0
    row_top = 0
    right = 0
    tracks = {}
    try:
        for row in plan.rows:
            row_top, row_right, centers = draw_row(plan, row, top, y)
            right = max(right, row_right)
            for net, center in centers.items():
                tracks.setdefault(net, center)
            y = row_top + row_pitch
    except DrawError as error:
        raise PlanError(str(error)) from None

    # ports on their tracks
    for port in plan.ports:
        net = plan.labels.get(port)
        if net is None:
            continue
        if net not in tracks:
            raise PlanError(f"port '{port}' has no track to carry its label")
        center = tracks[net]
        half = devices.TRACK_WIDTH // 2
        box(top, "met2.pin", 100, center - half, 100 + 600, center + half)
        label(top, "met2.label", port, 100 + 300, center)

    box(top, "boundary", 0, -row_pitch, right, row_top + 100)
    lay.flatten(top.cell_index(), -1, True)
    return lay, top


def save_gds(lay, path):
    """Write a layout through a temporary file, without timestamps."""
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".tmp-", suffix=".gds")
    os.close(handle)
    try:
        lay.write(temporary, options)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    return path


def write_gds(plan, path):
    return save_gds(layout(plan)[0], path)
