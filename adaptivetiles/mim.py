# ==============================================================================
# mim.py : cap_mim_m3_1 unit arrays
# ==============================================================================

import string

from . import pdk
from .devices import box, column, label
from .plan import Device, Plan, PlanError, check_size

R = pdk.RULES

UNIT_MIN = 3000          # nm; room for a top-plate strip and a dummy's strap
UNIT_MAX = 30000
GAP = 1000               # capm to capm, holds a dummy's via3 to the bottom plate
STRIP = 1200             # met4 strip over a unit row, holds a via4
BUS_GAP = 2000           # bottom plate edge to the first met5 bus
BUS_PITCH = R["met5_width"] + R["met5_space"]
MAX_UNITS = 256
MAX_WIDTH = 32
DUMMY = "."


# ------------------------------------------------------------------------------
# Common-centroid placement with one device in each row
# ------------------------------------------------------------------------------


def _half_rows(letter, count, width):
    """Rows of one half for `count` units; None where a partial row cannot be centred."""
    rows = [letter * width] * (count // width)
    rest = count % width
    if rest:
        if rest % 2 != width % 2:
            return None
        rows.append(letter * rest)
    return rows


def _arrange(counts, width, centre):
    """Rows from the centre outwards for one width and centre device, or None."""
    middle = []
    halves = dict(counts)
    if centre is not None:
        size = min(width, counts[centre])
        while size > 0 and (size % 2 != width % 2 or (counts[centre] - size) % 2):
            size -= 1
        if size <= 0:
            return None
        middle = [centre * size]
        halves[centre] = counts[centre] - size
    half = []
    order = ([centre] if centre is not None else []) + sorted(l for l in counts if l != centre)
    for letter in order:
        if halves[letter] % 2:
            return None
        rows = _half_rows(letter, halves[letter] // 2, width)
        if rows is None:
            return None
        half += rows
    return list(reversed(half)) + middle + half


def auto_grid(counts, unit_w, unit_l):
    """Common-centroid arrangement as rows bottom up, full rows first, then the squarest.

    Every row carries the same wiring to its bus, so rows that are all full
    keep that wiring in proportion to the units and out of the ratio.
    """
    best = None
    for width in range(1, MAX_WIDTH + 1):
        for centre in [None] + sorted(counts):
            rows = _arrange(counts, width, centre)
            if rows is None or not rows:
                continue
            wide = width * (unit_w + GAP)
            high = len(rows) * (unit_l + GAP)
            partial = sum(len(row) != width for row in rows)
            score = (partial, max(wide, high) / min(wide, high), wide * high, width, centre or "")
            if best is None or score < best[0]:
                best = (score, rows)
    if best is None:
        ratio = ":".join(str(counts[letter]) for letter in sorted(counts))
        raise PlanError(f"units {ratio} cannot be placed on a common centroid with one device "
                        f"in each row (at most one device may have an odd count)")
    return best[1]


def centroids(grid):
    sums = {}
    for y, row in enumerate(grid):
        for x, letter in enumerate(row):
            if letter != DUMMY:
                total = sums.setdefault(letter, [0, 0, 0])
                total[0] += x
                total[1] += y
                total[2] += 1
    return {letter: (sx / n, sy / n) for letter, (sx, sy, n) in sums.items()}


def framed(rows, dummies):
    """Rows centred on one width and ringed by `dummies` rings of dummy units."""
    width = max(len(row) for row in rows)
    grid = []
    for row in rows:
        pad = width - len(row)
        if pad % 2:
            raise PlanError(f"row '{row}' cannot be centred in a width of {width} units")
        grid.append(DUMMY * (pad // 2) + row + DUMMY * (pad // 2))
    full = DUMMY * (width + 2 * dummies)
    grid = [DUMMY * dummies + row + DUMMY * dummies for row in grid]
    return [full] * dummies + grid + [full] * dummies


def check_grid(grid):
    for number, row in enumerate(grid, 1):
        letters = set(row) - {DUMMY}
        if len(letters) > 1:
            raise PlanError(f"unit row {number} holds more than one capacitor: "
                            f"{', '.join(sorted(letters))}")
        if any(ch != DUMMY and ch not in string.ascii_uppercase for ch in row):
            raise PlanError(f"unit row {number} holds a letter that names no capacitor")
    middle = centroids(grid)
    points = set((round(x, 9), round(y, 9)) for x, y in middle.values())
    if len(points) > 1:
        raise PlanError("the capacitors do not share one centroid")


# ------------------------------------------------------------------------------
# Plan checks
# ------------------------------------------------------------------------------


def check_device(dev, placement):
    """One capacitor or its dummies, as a plan file gives them."""
    if dev.kind != "cap_mim_m3_1":
        raise PlanError(f"'{dev.kind}' is not the MIM capacitor of a MIM placement")
    for what, value in (("w", dev.w), ("l", dev.l)):
        check_size(what, value, UNIT_MAX / 1000)
        if pdk.to_nm(value) < UNIT_MIN:
            raise PlanError(f"{what} {value:g} um is below the {UNIT_MIN / 1000:g} um unit "
                            f"that the array draws")
    if (dev.w, dev.l) != (placement.get("w"), placement.get("l")):
        raise PlanError(f"unit {dev.w:g} by {dev.l:g} um differs from the placement's "
                        f"{placement.get('w')!r} by {placement.get('l')!r}")
    if not dev.d or not dev.s or dev.g or dev.b:
        raise PlanError("a MIM capacitor has its top plate on d and its bottom plate on s, "
                        "and no g or b net")


def check_placement(plan):
    """The unit grid against the capacitors of the circuit."""
    grid, buses = plan.passive.get("grid"), plan.passive.get("buses")
    if (not isinstance(grid, list) or not grid or not isinstance(buses, list)
            or any(not isinstance(row, str) or not row or len(row) != len(grid[0])
                   for row in grid)):
        raise PlanError("the MIM placement needs a grid of rows of one length and its buses")
    check_grid(grid)
    counts = {}
    for row in grid:
        for letter in row:
            counts[letter] = counts.get(letter, 0) + 1
    if sum(count for letter, count in counts.items() if letter != DUMMY) > MAX_UNITS:
        raise PlanError(f"an array holds at most {MAX_UNITS} units")
    bottoms = {dev.s for dev in plan.devices}
    if len(bottoms) != 1:
        raise PlanError(f"the capacitors share one bottom plate, not {', '.join(sorted(bottoms))}")
    named = {DUMMY if dev.dummy else dev.name: dev for dev in plan.devices}
    if len(named) != len(plan.devices) or set(named) != set(counts):
        raise PlanError(f"the grid holds {', '.join(sorted(counts))} and the circuit "
                        f"{', '.join(sorted(named))}; each capacitor is one letter and the "
                        f"dummies '{DUMMY}'")
    for letter, dev in named.items():
        if dev.fingers != counts[letter]:
            raise PlanError(f"device '{dev.name}' has {dev.fingers} units in the circuit and "
                            f"{counts[letter]} in the grid")
        if dev.dummy and dev.d != dev.s:
            raise PlanError(f"dummy '{dev.name}' must have both plates on the bottom plate")
    if sorted(buses) != sorted(letter for letter in named if letter != DUMMY):
        raise PlanError("the MIM placement needs one bus for each capacitor")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------


def _via_array(cell, layer, x1, y1, x2, y2, size, space):
    for x in column(x1, x2, size, space):
        for y in column(y1, y2, size, space):
            box(cell, layer, x, y, x + size, y + size)


def draw(plan, top):
    placed = plan.passive
    try:
        grid = list(placed["grid"])
        w = pdk.to_nm(float(placed["w"]))
        l = pdk.to_nm(float(placed["l"]))
        buses = list(placed["buses"])
    except (KeyError, TypeError, ValueError):
        raise PlanError(f"{plan.name}: the MIM placement needs grid, w, l and buses") from None
    if not grid or any(not isinstance(row, str) or len(row) != len(grid[0]) for row in grid):
        raise PlanError(f"{plan.name}: the MIM grid rows must be strings of one length")
    if not UNIT_MIN <= w <= UNIT_MAX or not UNIT_MIN <= l <= UNIT_MAX:
        raise PlanError(f"{plan.name}: MIM units must be {UNIT_MIN / 1000:g} to "
                        f"{UNIT_MAX / 1000:g} um on a side")
    check_grid(grid)
    tops = {dev.name: dev.d for dev in plan.devices if not dev.dummy}
    bottom = plan.devices[0].s
    for letter in tops:
        if letter not in buses:
            raise PlanError(f"{plan.name}: capacitor {letter} has no bus")

    pitch_x, pitch_y = w + GAP, l + GAP
    columns, rows = len(grid[0]), len(grid)

    # bottom plate under every unit
    plate = (-GAP, -GAP, columns * pitch_x, rows * pitch_y)
    box(top, "met3", *plate)
    box(top, "met3.pin", plate[0], plate[1], plate[0] + GAP, plate[1] + GAP)
    label(top, "met3.label", bottom, plate[0] + GAP // 2, plate[1] + GAP // 2)

    bus_x = {letter: plate[0] - BUS_GAP - R["met5_width"] // 2 - k * BUS_PITCH
             for k, letter in enumerate(buses)}
    bus_rows = {letter: [] for letter in buses}
    v3, v3_space = R["via3"], R["via3_space"]
    for y_index, row in enumerate(grid):
        y = y_index * pitch_y
        centre = y + l // 2
        active = [x_index for x_index, letter in enumerate(row) if letter != DUMMY]
        for x_index, letter in enumerate(row):
            x = x_index * pitch_x
            box(top, "capm", x, y, x + w, y + l)
            if letter == DUMMY:
                # strap the dummy's top plate down to the bottom plate through the gap above
                cx = x + w // 2
                low = y + l - R["capm_via3_enc"] - v3
                high = y + l + (GAP - v3) // 2
                box(top, "via3", cx - v3 // 2, low, cx + v3 // 2, low + v3)
                box(top, "via3", cx - v3 // 2, high, cx + v3 // 2, high + v3)
                enc = R["met4_via3_enc"]
                box(top, "met4", cx - v3 // 2 - enc - 5, low - enc, cx + v3 // 2 + enc + 5,
                    high + v3 + enc)
            else:
                inset = R["capm_via3_enc"]
                enc = R["met4_via3_enc"]
                _via_array(top, "via3", x + inset, centre - STRIP // 2 + enc,
                           x + w - inset, centre + STRIP // 2 - enc, v3, v3_space)
                box(top, "met4", x, centre - STRIP // 2, x + w, centre + STRIP // 2)
        if active:
            letter = row[active[0]]
            if letter not in bus_x:
                raise PlanError(f"{plan.name}: capacitor {letter} has no bus")
            # A narrow neck between units and over the dummies keeps the wiring
            # capacitance to the bottom plate small against the units.
            land = R["via4"] // 2 + R["met4_via4_enc"]
            bus = bus_x[letter]
            box(top, "met4", bus - land, centre - STRIP // 2, bus + land, centre + STRIP // 2)
            neck = R["met4_width"] // 2
            box(top, "met4", bus, centre - neck, active[-1] * pitch_x + w, centre + neck)
            bus_rows[letter].append(centre)

    # met5 buses, one a capacitor, each with its pin at the top
    v4 = R["via4"]
    reach = v4 // 2 + R["met5_via4_enc"]
    for letter, x in bus_x.items():
        centres = bus_rows[letter]
        if not centres:
            raise PlanError(f"{plan.name}: capacitor {letter} has no unit row")
        for y in centres:
            box(top, "via4", x - v4 // 2, y - v4 // 2, x + v4 // 2, y + v4 // 2)
        half = R["met5_width"] // 2
        low = min(min(centres) - reach, plate[3] - 2 * R["met5_width"])
        box(top, "met5", x - half, low, x + half, plate[3])
        box(top, "met5.pin", x - half, plate[3] - R["met5_width"], x + half, plate[3])
        label(top, "met5.label", tops[letter], x, plate[3] - half)


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------


def plan(name, dev, w, l, grid, bottom="BOT"):
    """Plan of a unit grid; rows hold capital letters and '.' for dummies."""
    check_grid(grid)
    letters = sorted(set("".join(grid)) - {DUMMY})
    single = len(letters) == 1
    devices = []
    for letter in letters:
        count = sum(row.count(letter) for row in grid)
        top_net = "TOP" if single else f"TOP{letter}"
        devices.append(Device(name=letter, kind=dev, w=float(w), l=float(l), fingers=count,
                              d=top_net, g="", s=bottom, b=""))
    dummies = sum(row.count(DUMMY) for row in grid)
    if dummies:
        devices.append(Device(name="DUMMY", kind=dev, w=float(w), l=float(l), fingers=dummies,
                              d=bottom, g="", s=bottom, b="", dummy=True))
    ports = [d.d for d in devices if not d.dummy] + [bottom]
    return Plan(name=name, generator="cap", params={}, ports=ports, devices=devices, rows=[],
                passive={"kind": "mim", "w": float(w), "l": float(l), "grid": grid,
                         "buses": letters})
