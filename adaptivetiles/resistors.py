# ==============================================================================
# resistors.py : poly resistor strings, taps and dividers
# ==============================================================================

import string

import klayout.db as kdb

from . import pdk, plan as planfile, rings
from .devices import STRIP, TRACK_PITCH, TRACK_WIDTH, box, label
from .plan import Device, Plan, PlanError
from .primitives import Tile, check_net, check_size

R = pdk.RULES

# ------------------------------------------------------------------------------
# Layers and rule values, nm
# ------------------------------------------------------------------------------

MARKERS = {
    "poly.res": (66, 13),      # resistor id; its length is the model's l
    "rpm":      (86, 20),      # res_high_po implant
    "urpm":     (79, 20),      # res_xhigh_po implant
}
IMPLANT = {"res_high_po": "rpm", "res_xhigh_po": "urpm"}
SLOTS = {350: 1, 690: 1, 1410: 2, 2850: 4, 5730: 8}   # rpm.1b to rpm.1k

SLOT_WIDTH    = 190     # licon.1b
SLOT_LENGTH   = 2000    # licon.1c
SLOT_SPACE    = 520     # licon.2c is 510; Magic's own slots keep 520
SLOT_ENC      = 80      # licon.8a, poly beyond the slot
IMPLANT_ENC   = 200     # rpm.3; psdm with it holds rpm.4 (110)
IMPLANT_WIDTH = 1270    # rpm.1a, urpm.1a
NPC_ENC       = 95      # rpm.5
SEGMENT_SPACE = 480     # poly.9, as in the kit's own resistor arrays
MAX_SEGMENTS  = 256

# Magic ends the body 80 nm inside poly.res and wants the contact to run
# 2.16 um past it (licon.1c and li.5), so poly reaches 2.08 um past poly.res.
HEAD = SLOT_LENGTH + SLOT_ENC

# Magic's body is 0.16 um shorter than poly.res and must be 0.35 um long
# (P+ poly.1a), so the kit cells' own 0.5 um is refused there.
L_MIN = 510

MCON_INSET   = 80       # head end to its mcon
CHANNEL_RISE = 450      # poly end to the first track centre
RING_GAP     = 600      # implant or track to the substrate ring
PIN_LENGTH   = 600
TRACK_REACH  = R["via"] // 2 + R["met2_via_enc_end"]
STUB_REACH   = R["via"] // 2 + R["met1_via_enc_end"]

ENDS = ("bottom", "top")


def mark(cell, layer, x1, y1, x2, y2):
    """A box on a layer that pdk.LAYERS does not hold."""
    if x2 <= x1 or y2 <= y1:
        raise PlanError(f"empty box on {layer}: {x1},{y1} {x2},{y2}")
    cell.shapes(cell.layout().layer(*MARKERS[layer])).insert(kdb.Box(x1, y1, x2, y2))


# ------------------------------------------------------------------------------
# Reading the placement
# ------------------------------------------------------------------------------


def _placement(plan):
    placed = plan.passive
    columns, flips = placed.get("columns"), placed.get("flips")
    if (not isinstance(columns, list) or not isinstance(flips, list) or not columns
            or len(columns) != len(flips)
            or not all(isinstance(name, str) for name in columns)
            or any(flip not in (0, 1) or isinstance(flip, bool) for flip in flips)):
        raise PlanError(f"{plan.name}: a resistor placement needs columns (device names) "
                        f"and flips (0 or 1) of one length")
    devices = [plan.device(name) for name in columns]
    for dev in plan.devices:
        count = columns.count(dev.name)
        if count != dev.fingers:
            raise PlanError(f"{plan.name}: device '{dev.name}' has {dev.fingers} segments in "
                            f"the circuit and {count} in the placement")
    sizes = {(dev.kind, dev.w, dev.l, dev.b) for dev in devices}
    if len(sizes) != 1:
        raise PlanError(f"{plan.name}: every segment of a string needs one device, size and body")
    kind, w, l, body = sizes.pop()
    if kind not in IMPLANT:
        raise PlanError(f"{plan.name}: device '{kind}' is not a poly resistor")
    width, length = pdk.to_nm(w), pdk.to_nm(l)
    if width not in SLOTS or length < L_MIN or not pdk.on_grid(l):
        raise PlanError(f"{plan.name}: a {kind} segment must be one of the kit's widths "
                        f"and at least {L_MIN / 1000:g} um long on the grid")
    return devices, flips, kind, width, length, body


def check_device(dev, placement):
    """One segment or the dummies of a string, as a plan file gives them."""
    if dev.kind not in IMPLANT:
        raise PlanError(f"'{dev.kind}' is not one of the kit's poly resistors "
                        f"({', '.join(IMPLANT)})")
    kind = pdk.passive(dev.kind)
    check_size("w", dev.w, max(kind.widths))
    if pdk.to_nm(dev.w) not in SLOTS:
        raise PlanError(f"w {dev.w:g} um is not one of the kit's widths for {dev.kind} "
                        f"({', '.join(f'{width:g}' for width in kind.widths)} um)")
    check_size("l", dev.l, pdk.L_MAX)
    if pdk.to_nm(dev.l) < L_MIN:
        raise PlanError(f"l {dev.l:g} um is below the kit's minimum of {L_MIN / 1000:g} um")
    if not (dev.d and dev.s and dev.b) or dev.g:
        raise PlanError(f"a {dev.kind} segment has nets on d, s and b, and none on g")


def check_placement(plan):
    """Columns and flips of the string against the segments of the circuit."""
    devices, flips, _kind, _width, _length, body = _placement(plan)
    _heads(devices, flips, body)
    if len(devices) > MAX_SEGMENTS + 2 * pdk.MAX_DUMMIES:
        raise PlanError(f"a string holds at most {MAX_SEGMENTS} segments and "
                        f"{pdk.MAX_DUMMIES} dummies at each end")


def _heads(devices, flips, body):
    """Columns of every net at each end, as {net: {end: [column, ...]}}."""
    found = {}
    for column, (dev, flip) in enumerate(zip(devices, flips)):
        nets = (dev.s, dev.d) if flip else (dev.d, dev.s)
        for end, net in zip(ENDS, nets):
            found.setdefault(net, {}).setdefault(end, []).append(column)
    for net, ends in found.items():
        if net != body and len(ends) > 1:
            raise PlanError(f"net '{net}' has heads at both ends of the string; "
                            f"its segments must alternate ends")
    return found


def _assign_tracks(wires):
    """Lowest met2 track for each (net, x1, x2) in turn, clear of those already placed."""
    taken = []
    result = {}
    for net, x1, x2 in wires:
        track = 0
        while any(x1 < right + R["met2_space"] and left < x2 + R["met2_space"]
                  for left, right in (taken[track] if track < len(taken) else [])):
            track += 1
        while len(taken) <= track:
            taken.append([])
        taken[track].append((x1, x2))
        result[net] = track
    return result, len(taken)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------


def _segment(cell, x, width, length):
    mark(cell, "poly.res", x, 0, x + width, length)
    box(cell, "poly", x, -HEAD, x + width, length + HEAD)
    count = SLOTS[width]
    span = count * SLOT_WIDTH + (count - 1) * SLOT_SPACE
    first = x + (width - span) // 2
    for k in range(count):
        left = first + k * (SLOT_WIDTH + SLOT_SPACE)
        box(cell, "licon", left, -SLOT_LENGTH, left + SLOT_WIDTH, 0)
        box(cell, "licon", left, length, left + SLOT_WIDTH, length + SLOT_LENGTH)


def draw(plan, top):
    devices, flips, kind, width, length, body = _placement(plan)
    pitch = width + SEGMENT_SPACE
    count = len(devices)
    right = (count - 1) * pitch + width
    implant = IMPLANT[kind]
    ports = set(plan.ports)

    # segments, implant, psdm and npc
    for column in range(count):
        _segment(top, column * pitch, width, length)
    grow = max(IMPLANT_ENC, pdk.snap_up((IMPLANT_WIDTH - right + 1) // 2))
    area = kdb.Box(-grow, -HEAD - IMPLANT_ENC, right + grow, length + HEAD + IMPLANT_ENC)
    mark(top, implant, area.left, area.bottom, area.right, area.top)
    box(top, "psdm", area.left, area.bottom, area.right, area.top)
    box(top, "npc", -NPC_ENC, -HEAD - NPC_ENC, right + NPC_ENC, length + HEAD + NPC_ENC)

    # li1 over every head
    head_y = {"bottom": (-HEAD, 0), "top": (length, length + HEAD)}
    for column in range(count):
        x = column * pitch
        for end in ENDS:
            box(top, "li1", x, head_y[end][0], x + width, head_y[end][1])

    # li1 joins of neighbours, and the heads that need a track
    heads = _heads(devices, flips, body)
    inner_left = area.left - RING_GAP
    pin_left = inner_left - rings.TAP_RING
    stubs = {end: [] for end in ENDS}
    wires = {end: [] for end in ENDS}
    named = [net for net in plan.ports if net in heads]
    for net in named + sorted(set(heads) - set(named)):
        if net == body:
            continue
        (end, columns), = heads[net].items()
        columns = sorted(columns)
        joined = columns == list(range(columns[0], columns[-1] + 1))
        if len(columns) > 1 and joined:
            low, high = head_y[end]
            box(top, "li1", columns[0] * pitch, low, columns[-1] * pitch + width, high)
        if len(columns) > 1 and not joined:
            stubbed = columns
        elif net in ports:
            stubbed = columns[:1]
        else:
            continue
        centres = [column * pitch + width // 2 for column in stubbed]
        x1 = pin_left if net in ports else min(centres) - TRACK_REACH
        stubs[end] += [(net, centre) for centre in centres]
        wires[end].append((net, x1, max(centres) + TRACK_REACH))

    # met2 tracks, with the port pins at the left edge
    track_y = {}
    extent = {"bottom": area.bottom, "top": area.top}
    for end in ENDS:
        tracks, used = _assign_tracks(wires[end])
        sign = 1 if end == "top" else -1
        base = length + HEAD if end == "top" else -HEAD
        for net, x1, x2 in wires[end]:
            y = base + sign * (CHANNEL_RISE + tracks[net] * TRACK_PITCH)
            track_y[net] = y
            low, high = y - TRACK_WIDTH // 2, y + TRACK_WIDTH // 2
            box(top, "met2", x1, low, x2, high)
            if net in ports:
                box(top, "met2.pin", x1, low, x1 + PIN_LENGTH, high)
                label(top, "met2.label", net, x1 + PIN_LENGTH // 2, y)
        if used:
            outer = base + sign * (CHANNEL_RISE + (used - 1) * TRACK_PITCH + TRACK_WIDTH // 2)
            extent[end] = max(outer, area.top) if end == "top" else min(outer, area.bottom)

    # met1 stubs from the heads up to their tracks
    half, via = R["mcon"] // 2, R["via"] // 2
    for end in ENDS:
        for net, x in stubs[end]:
            y = track_y[net]
            if end == "top":
                mcon = length + HEAD - MCON_INSET - R["mcon"]
                low, high = mcon - R["met1_mcon_enc_end"], y + STUB_REACH
            else:
                mcon = -HEAD + MCON_INSET
                low, high = y - STUB_REACH, mcon + R["mcon"] + R["met1_mcon_enc_end"]
            box(top, "mcon", x - half, mcon, x + half, mcon + R["mcon"])
            box(top, "met1", x - STRIP // 2, low, x + STRIP // 2, high)
            box(top, "via", x - via, y - via, x + via, y + via)

    # substrate ring, with the body's heads strapped to it on li1
    inner = kdb.Box(inner_left, extent["bottom"] - RING_GAP, area.right + RING_GAP,
                    extent["top"] + RING_GAP)
    rings.tap_ring(top, inner, rings.TAP_RING, "p", body)
    reach = rings.TAP_RING // 2
    for end, columns in heads.get(body, {}).items():
        for column in columns:
            x = column * pitch
            if end == "top":
                box(top, "li1", x, length, x + width, inner.top + reach)
            else:
                box(top, "li1", x, inner.bottom - reach, x + width, 0)


# ------------------------------------------------------------------------------
# String plan
# ------------------------------------------------------------------------------


def _whole(what, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise PlanError(f"{what} must be a whole number from {low} to {high}")
    return value


def _sections(segments, taps):
    taps = list(taps or ())
    for tap in taps:
        if isinstance(tap, bool) or not isinstance(tap, int):
            raise PlanError("taps must be whole segment boundaries")
        if not 0 < tap < segments:
            raise PlanError(f"tap {tap} is not a boundary between two of the {segments} "
                            f"segments (1 to {segments - 1})")
    if sorted(set(taps)) != taps:
        raise PlanError("taps must rise from the HI end and name each boundary once")
    if len(taps) >= len(string.ascii_uppercase):
        raise PlanError(f"a string holds at most {len(string.ascii_uppercase) - 1} taps")
    bounds = [0] + taps + [segments]
    return taps, [high - low for low, high in zip(bounds, bounds[1:])]


def _columns(pattern, sizes):
    """Section letter of every active column, left to right."""
    letters = string.ascii_uppercase[:len(sizes)]
    total = sum(sizes)
    if pattern is None:
        return "".join(letter * size for letter, size in zip(letters, sizes))
    if not isinstance(pattern, str) or not pattern or any(ch not in letters for ch in pattern):
        raise PlanError(f"pattern '{pattern}' must hold the section letters {letters} only")
    if total % len(pattern):
        raise PlanError(f"pattern '{pattern}' of {len(pattern)} columns does not repeat evenly "
                        f"over {total} segments")
    full = pattern * (total // len(pattern))
    for letter, size in zip(letters, sizes):
        if full.count(letter) != size:
            raise PlanError(f"pattern '{pattern}' gives section {letter} {full.count(letter)} "
                            f"segments, but the taps give it {size}")
    return full


def res_string(dev="res_xhigh_po", w=0.69, l=39.625, segments=32, taps=(), pattern=None,
               dummies=1, body="VSS", name="res"):
    """Series string of equal poly segments from HI to LO, tapped at segment boundaries.

    Tap k is the boundary after segment k, counted from HI, and is the port Tk
    in order. The sections between taps are A, B, ... from HI, and `pattern`
    spreads their segments over the columns, repeated across the string.
    """
    if dev not in IMPLANT:
        raise PlanError(f"device '{dev}' is not one of the kit's poly resistors "
                        f"({', '.join(IMPLANT)})")
    kind = pdk.passive(dev)
    check_net(name)
    check_net(body)
    check_size("segment W", w, max(kind.widths))
    if pdk.to_nm(w) not in SLOTS:
        raise PlanError(f"segment W {w:g} um is not one of the kit's widths for {dev} "
                        f"({', '.join(f'{width:g}' for width in kind.widths)} um)")
    check_size("segment L", l, pdk.L_MAX)
    if pdk.to_nm(l) < L_MIN:
        raise PlanError(f"segment L {l:g} um is below the kit's minimum of {L_MIN / 1000:g} um")
    _whole("segments", segments, 1, MAX_SEGMENTS)
    _whole("dummy segments at each end", dummies, 0, pdk.MAX_DUMMIES)
    taps, sizes = _sections(segments, taps)
    letters = _columns(pattern, sizes)

    # nets along the string
    nodes = ["HI"] + [f"N{k}" for k in range(1, segments)] + ["LO"]
    for number, tap in enumerate(taps, 1):
        nodes[tap] = f"T{number}"
    if body in nodes:
        raise PlanError(f"body net '{body}' is also a node of the string")

    # string order: the sections in turn, each over its columns from the left
    order = []
    for letter in string.ascii_uppercase[:len(sizes)]:
        order += [column for column, found in enumerate(letters) if found == letter]
    segment_of = {column: index for index, column in enumerate(order)}

    devices = [Device(name=f"R{k}", kind=dev, w=float(w), l=float(l), fingers=1,
                      d=nodes[k], g="", s=nodes[k + 1], b=body) for k in range(segments)]
    if dummies:
        devices.append(Device(name="DUMMY", kind=dev, w=float(w), l=float(l),
                              fingers=2 * dummies, d=body, g="", s=body, b=body, dummy=True))
    ends = ["DUMMY"] * dummies
    columns = ends + [f"R{segment_of[c]}" for c in range(segments)] + ends
    flips = [0] * dummies + [segment_of[c] % 2 for c in range(segments)] + [0] * dummies

    params = {"dev": dev, "w": float(w), "l": float(l), "segments": segments, "taps": taps,
              "dummies": dummies, "body": body}
    if pattern is not None:
        params["pattern"] = pattern
    plan = Plan(name=name, generator="res", params=params,
                ports=["HI"] + [nodes[tap] for tap in taps] + ["LO", body],
                devices=devices, rows=[],
                passive={"kind": "res", "columns": columns, "flips": flips})
    planfile.check(plan)
    tile = Tile(plan)
    tile.layout()
    return tile


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def add_cli(kinds):
    res = kinds.add_parser("res", help="poly resistor string or divider")
    res.add_argument("--dev", default="res_xhigh_po")
    res.add_argument("--w", type=float, default=0.69, help="segment width, um (a kit width)")
    res.add_argument("--l", type=float, default=39.625, help="segment body length, um")
    res.add_argument("--segments", type=int, default=32)
    res.add_argument("--taps", type=int, nargs="+", default=[],
                     help="segment boundaries counted from HI, ports T1, T2, ...")
    res.add_argument("--pattern", help="section letters over the columns, repeated")
    res.add_argument("--dummies", type=int, default=1, help="dummy segments at each end")
    res.add_argument("--body", default="VSS", help="substrate net of the ring and dummies")
    res.add_argument("-o", "--output", required=True)


def cli_tile(args, name):
    return res_string(dev=args.dev, w=args.w, l=args.l, segments=args.segments, taps=args.taps,
                      pattern=args.pattern, dummies=args.dummies, body=args.body, name=name)
