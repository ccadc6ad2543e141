# ==============================================================================
# primitives.py : unit array and its presets
# ==============================================================================

import copy
import math
import os
import string
from dataclasses import dataclass

from . import mim, netlist, pdk, plan as planfile, rings, tiler
from .plan import (RING_KINDS, TERMINALS, Device, Plan, PlanError, Ring, Row, check_minimum,
                   check_net, check_size)

BREAK_COST = 1000
MAX_ROWS = 16


# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------


class Tile:
    def __init__(self, plan, folder="build"):
        self.plan = plan
        self.folder = folder
        self._drawing = None

    # A klayout Cell copies itself into its own layout, so a copied Tile would
    # add a second top cell to the original's drawing; the copy draws anew.
    def __deepcopy__(self, memo):
        return Tile(copy.deepcopy(self.plan, memo), self.folder)

    def drawing(self):
        """The drawn layout, built once; raises PlanError for a plan that cannot be drawn."""
        if self._drawing is None:
            self._drawing = tiler.draw(self.plan)
        return self._drawing

    def layout(self):
        return self.drawing().layout

    def placement(self):
        """Gate centres of every finger, as {device: [(x, y), ...]} in nm."""
        found = {}
        for name, x, y in self.drawing().fingers:
            found.setdefault(name, []).append((x, y))
        return found

    @property
    def name(self):
        return self.plan.name

    def spice(self):
        return netlist.spice(self.plan)

    def gds(self, path=None):
        path = path or os.path.join(self.folder, self.name + ".gds")
        return tiler.save_gds(self.layout(), path, planfile.dumps(self.plan))

    def write(self, prefix):
        """Write PREFIX.plan, PREFIX.gds and PREFIX.spice, all or none of them."""
        text = planfile.dumps(self.plan)
        views = {prefix + ".plan": text, prefix + ".spice": self.spice(),
                 prefix + ".gds": tiler.gds_writer(self.layout())}
        planfile.write_views(views, text)
        return prefix


# ------------------------------------------------------------------------------
# Finger arrangement on shared diffusion
# ------------------------------------------------------------------------------


def arrange(sides):
    """Choose flips and diffusion breaks for fingers given as (source, drain) nets.

    The fewest breaks win; among equals, sources face the nearer row end, which
    keeps a symmetric pattern symmetric.
    """
    count = len(sides)
    if count == 0:
        return [], []

    def ends(index, flip):
        source, drain = sides[index]
        return (drain, source) if flip else (source, drain)

    def preference(index, flip):
        doubled = 2 * index + 1
        if doubled < count:
            return 1 if flip else 0
        if doubled > count:
            return 0 if flip else 1
        return 0

    cost = [[0, 0] for _ in range(count)]
    back = [[None, None] for _ in range(count)]
    for flip in (0, 1):
        cost[0][flip] = preference(0, flip)
    for index in range(1, count):
        for flip in (0, 1):
            left = ends(index, flip)[0]
            best = None
            for previous in (0, 1):
                joined = ends(index - 1, previous)[1] == left
                total = cost[index - 1][previous] + (0 if joined else BREAK_COST)
                if best is None or total < best[0]:
                    best = (total, previous)
            cost[index][flip] = best[0] + preference(index, flip)
            back[index][flip] = best[1]

    flip = 0 if cost[-1][0] <= cost[-1][1] else 1
    flips = [0] * count
    for index in range(count - 1, -1, -1):
        flips[index] = flip
        flip = back[index][flip] if index else None
    breaks = [index for index in range(1, count)
              if ends(index - 1, flips[index - 1])[1] != ends(index, flips[index])[0]]
    return flips, breaks


def node_straps(flips, breaks):
    """One strap for every diffusion node and every gate."""
    straps = []
    starts = [0] + breaks
    stops = breaks + [len(flips)]
    for start, stop in zip(starts, stops):
        straps.append(f"{start}.{'d' if flips[start] else 's'}")
        for index in range(start, stop):
            straps.append(f"{index}.g")
            straps.append(f"{index}.{'s' if flips[index] else 'd'}")
    return straps


# ------------------------------------------------------------------------------
# Slots and units
# ------------------------------------------------------------------------------


def _letters(pattern):
    if not isinstance(pattern, str) or not pattern or any(
            ch not in string.ascii_uppercase for ch in pattern):
        raise PlanError(f"pattern '{pattern}' must be capital letters, one per slot")
    found = sorted(set(pattern))
    expected = list(string.ascii_uppercase[:len(found)])
    if found != expected:
        raise PlanError(f"pattern '{pattern}' must use the letters {''.join(expected)} without gaps")
    return found


def spread(pattern, w, ratio):
    """Finger width (um) and fingers per slot of every letter."""
    letters = _letters(pattern)
    slots = {letter: pattern.count(letter) for letter in letters}
    if ratio is None:
        totals = {letter: w * slots[letter] for letter in letters}
    else:
        if len(ratio) != len(letters):
            raise PlanError(
                f"ratio {':'.join(str(r) for r in ratio)} names {len(ratio)} devices "
                f"but pattern '{pattern}' has {len(letters)}")
        totals = {letter: w * r for letter, r in zip(letters, ratio)}
    per_slot = {}
    for letter in letters:
        width = pdk.to_nm(totals[letter]) / slots[letter]
        if width != int(width) or int(width) % pdk.GRID:
            raise PlanError(
                f"device {letter} ({totals[letter]:g} um over {slots[letter]} slots) "
                f"cannot be spread evenly on the {pdk.GRID} nm grid")
        per_slot[letter] = int(width)
    finger = 0
    for width in per_slot.values():
        finger = math.gcd(finger, width)
    fingers = {letter: per_slot[letter] // finger for letter in letters}
    return finger / 1000, fingers, {letter: totals[letter] for letter in letters}


def check_ratio(ratio):
    if ratio is None:
        return None
    ratio = tuple(ratio)
    if len(ratio) < 2:
        raise PlanError("a ratio must name at least two devices")
    for term in ratio:
        if isinstance(term, bool) or not isinstance(term, int) or not 1 <= term <= pdk.MAX_FINGERS:
            raise PlanError(f"ratio terms must be whole numbers from 1 to {pdk.MAX_FINGERS}")
    return ratio


def check_dummies(dummies):
    if isinstance(dummies, bool) or not isinstance(dummies, int) or not 0 <= dummies <= pdk.MAX_DUMMIES:
        raise PlanError(f"dummies must be a whole number of fingers from 0 to {pdk.MAX_DUMMIES}")


def check_row_length(fingers):
    if fingers > pdk.MAX_FINGERS:
        raise PlanError(f"a row of {fingers} fingers is longer than the {pdk.MAX_FINGERS} a tile holds")


def _tracks(row_devices, body, ports):
    nets = []
    for dev in row_devices:
        for net in (dev.g, dev.d, dev.s):
            if net != body and net not in nets:
                nets.append(net)
    ordered = [net for net in ports if net in nets] + [net for net in nets if net not in ports]
    return ordered + [body]


# ------------------------------------------------------------------------------
# General unit array
# ------------------------------------------------------------------------------


@dataclass
class Unit:
    """One letter of an array: kit device, finger size and its own nets."""
    kind: str
    w: float
    l: float
    d: str
    g: str
    s: str
    b: str
    per_slot: int = 1


def split_rows(pattern):
    if not isinstance(pattern, str) or not pattern:
        raise PlanError("a pattern must hold at least one letter")
    rows = pattern.split("/")
    for row in rows:
        if not row or any(ch not in string.ascii_uppercase for ch in row):
            raise PlanError(f"pattern '{pattern}' must be capital letters, one per slot, "
                            f"with '/' between rows")
    if len(rows) > MAX_ROWS:
        raise PlanError(f"pattern '{pattern}' has more than {MAX_ROWS} rows")
    return rows


def _check_unit(letter, unit):
    if not isinstance(unit, Unit):
        raise PlanError(f"device {letter} is not described by a Unit")
    kind = pdk.device(unit.kind)
    check_size(f"W of {letter}", unit.w, pdk.W_MAX)
    check_size(f"L of {letter}", unit.l, pdk.L_MAX)
    check_minimum(kind, unit.w, unit.l)
    for net in (unit.d, unit.g, unit.s, unit.b):
        check_net(net)
    if isinstance(unit.per_slot, bool) or not isinstance(unit.per_slot, int) or unit.per_slot < 1:
        raise PlanError(f"device {letter} needs a whole number of fingers per slot")
    return kind


def _row_key(letter, unit, kind, number):
    return (kind.polarity, unit.kind, float(unit.w), float(unit.l), unit.b)


def array(units, pattern, dummies=1, dummy_rows=0, ports=None, name="array",
          generator="array", params=None):
    """Unit array: each letter of `pattern` is one slot of device `units[letter]`.

    Rows are separated by '/'. Every row holds one device kind, size and body
    net, and nfet rows of a tile share one body net, the substrate.
    """
    check_net(name)
    rows = split_rows(pattern)
    check_dummies(dummies)
    if isinstance(dummy_rows, bool) or not isinstance(dummy_rows, int) or not 0 <= dummy_rows <= 2:
        raise PlanError("dummy rows must be a whole number from 0 to 2")
    if not isinstance(units, dict) or not units:
        raise PlanError("an array needs at least one device")
    kinds = {}
    for letter, unit in units.items():
        if not isinstance(letter, str) or len(letter) != 1 or letter not in string.ascii_uppercase:
            raise PlanError(f"device name '{letter}' must be one capital letter")
        kinds[letter] = _check_unit(letter, unit)
    used = set("".join(rows))
    for letter in sorted(used - set(units)):
        raise PlanError(f"letter {letter} of pattern '{pattern}' has no device")
    for letter in sorted(set(units) - used):
        raise PlanError(f"device {letter} has no slot in pattern '{pattern}'")

    # one kind, size and body per row
    keys = []
    for number, row in enumerate(rows, 1):
        found = {_row_key(letter, units[letter], kinds[letter], number) for letter in row}
        if len({key[0] for key in found}) > 1:
            raise PlanError(f"row {number} ('{row}') mixes nfet and pfet letters, "
                            f"which cannot share one diffusion row")
        if len(found) > 1:
            raise PlanError(f"row {number} ('{row}') mixes device kinds, sizes or body nets; "
                            f"each row holds one")
        keys.append(found.pop())
    substrate = sorted({key[4] for key in keys if key[0] == "n"})
    if len(substrate) > 1:
        raise PlanError(f"nfet rows of one tile share the substrate, so they need one body net, "
                        f"not {', '.join(substrate)}")

    # dummy rows copy the row beside them
    row_specs = [(row, key) for row, key in zip(rows, keys)]
    if dummy_rows:
        length = lambda row: sum(units[letter].per_slot for letter in row)
        below = [(None, keys[0], length(rows[0]))] * dummy_rows
        above = [(None, keys[-1], length(rows[-1]))] * dummy_rows
    else:
        below = above = []

    dummy_names = {}

    def dummy_of(key):
        if key not in dummy_names:
            dummy_names[key] = "DUMMY" if not dummy_names else f"DUMMY{len(dummy_names) + 1}"
        return dummy_names[key]

    sequences = []
    for row, key, count in below:
        sequences.append([dummy_of(key)] * (count + 2 * dummies))
    for row, key in row_specs:
        ends = [dummy_of(key)] * dummies if dummies else []
        middle = []
        for letter in row:
            middle += [letter] * units[letter].per_slot
        sequences.append(ends + middle + ends)
    for row, key, count in above:
        sequences.append([dummy_of(key)] * (count + 2 * dummies))
    for sequence in sequences:
        check_row_length(len(sequence))

    # circuit
    devices = []
    for letter in sorted(units):
        unit = units[letter]
        count = sum(sequence.count(letter) for sequence in sequences)
        devices.append(Device(name=letter, kind=unit.kind, w=float(unit.w), l=float(unit.l),
                              fingers=count, d=unit.d, g=unit.g, s=unit.s, b=unit.b))
    for key, dummy in dummy_names.items():
        _polarity, kind, w, l, body = key
        count = sum(sequence.count(dummy) for sequence in sequences)
        devices.append(Device(name=dummy, kind=kind, w=w, l=l, fingers=count,
                              d=body, g=body, s=body, b=body, dummy=True))
    by_name = {dev.name: dev for dev in devices}

    nets = []
    bodies = []
    for dev in devices:
        for net in (dev.d, dev.g, dev.s):
            if net not in nets:
                nets.append(net)
        if dev.b not in bodies:
            bodies.append(dev.b)
    if ports is None:
        ports = [net for net in nets if net not in bodies] + bodies
    else:
        ports = [check_net(port) for port in ports]
        every = set(nets) | set(bodies)
        for port in ports:
            if port not in every:
                raise PlanError(f"port '{port}' is on no device")
    if len(set(ports)) != len(ports):
        raise PlanError("a port is named twice")

    # drawing
    plan_rows = []
    for sequence in sequences:
        flips, breaks = arrange([(by_name[n].s, by_name[n].d) for n in sequence])
        straps = node_straps(flips, breaks) + ["tap.left", "tap.right"]
        row_devices = [by_name[n] for n in dict.fromkeys(sequence)]
        plan_rows.append(Row(fingers=sequence, flips=flips, breaks=breaks,
                             tracks=_tracks(row_devices, row_devices[0].b, ports),
                             straps=straps))
    shared = [net for net in ports + nets
              if sum(net in row.tracks for row in plan_rows) > 1]
    risers = list(dict.fromkeys(shared))

    if params is None:
        params = {"pattern": pattern, "dummies": dummies, "dummy_rows": dummy_rows}
    result = Plan(name=name, generator=generator, params=params, ports=ports,
                  devices=devices, rows=plan_rows, labels={port: port for port in ports},
                  risers=risers)
    planfile.check(result)
    tile = Tile(result)
    tile.layout()
    return tile


def _body_net(kind):
    return "VSS" if kind.polarity == "n" else "VDD"


# ------------------------------------------------------------------------------
# Current mirror
# ------------------------------------------------------------------------------


def default_pattern(ratio):
    """A at both ends and the others in between, e.g. ABBBBA for 1:4."""
    if ratio is None or len(ratio) != 2:
        return "ABBA"
    a, b = ratio
    inner = max(1, math.ceil(b / (2 * a)))
    return "A" + "B" * (2 * inner) + "A"


def mirror(dev="nfet_01v8", w=2.0, l=1.0, ratio=None, pattern=None, dummies=1, name="mirror"):
    """Current mirror: A is diode connected, every other letter is an output."""
    kind = pdk.device(dev)
    check_size("W", w, pdk.W_MAX)
    check_size("L", l, pdk.L_MAX)
    ratio = check_ratio(ratio)
    check_dummies(dummies)
    if pattern is None:
        pattern = default_pattern(ratio)
    finger, per_slot, totals = spread(pattern, w, ratio)
    check_minimum(kind, finger, l)
    check_row_length(sum(per_slot[letter] * pattern.count(letter) for letter in per_slot)
                     + 2 * dummies)

    body = _body_net(kind)
    letters = sorted(per_slot)
    outputs = letters[1:]
    drains = {"A": "IN"}
    for letter in outputs:
        drains[letter] = "OUT" if len(outputs) == 1 else f"OUT{letter}"
    ports = ["IN"] + [drains[letter] for letter in outputs] + [body]
    units = {letter: Unit(kind=dev, w=finger, l=float(l), d=drains[letter], g="IN",
                          s=body, b=body, per_slot=per_slot[letter])
             for letter in letters}

    params = {"dev": dev, "w": float(w), "l": float(l), "pattern": pattern, "dummies": dummies}
    if ratio is not None:
        params["ratio"] = list(ratio)
    return array(units, pattern, dummies=dummies, ports=ports, name=name,
                 generator="mirror", params=params)


# ------------------------------------------------------------------------------
# Common-centroid pair
# ------------------------------------------------------------------------------


def centroids(rows, per_slot):
    """Mean (column, row) of the fingers of every letter, in slot units."""
    sums = {}
    for number, row in enumerate(rows):
        column = 0.0
        for letter in row:
            count = per_slot[letter]
            x = column + (count - 1) / 2
            total = sums.setdefault(letter, [0.0, 0.0, 0])
            total[0] += count * x
            total[1] += count * number
            total[2] += count
            column += count
    return {letter: (x / n, y / n) for letter, (x, y, n) in sums.items()}


def pair(dev="pfet_01v8", w=4.0, l=0.5, centroid="ABBA/BAAB", ratio=None, dummies=1,
         body=None, name="pair"):
    """Common-centroid pair: A and B share the source S, each has its own gate and drain."""
    kind = pdk.device(dev)
    check_size("W", w, pdk.W_MAX)
    check_size("L", l, pdk.L_MAX)
    ratio = check_ratio(ratio)
    check_dummies(dummies)
    rows = split_rows(centroid)
    if len({len(row) for row in rows}) > 1:
        raise PlanError(f"centroid rows of '{centroid}' differ in length")
    if set("".join(rows)) != {"A", "B"}:
        raise PlanError(f"centroid '{centroid}' must hold the letters A and B and no other")
    finger, per_slot, totals = spread("".join(rows), w, ratio)
    check_minimum(kind, finger, l)
    for row in rows:
        check_row_length(sum(per_slot[letter] for letter in row) + 2 * dummies)
    lengths = {sum(per_slot[letter] for letter in row) for row in rows}
    if len(lengths) > 1:
        raise PlanError(f"centroid rows of '{centroid}' hold different finger counts")
    middle = centroids(rows, per_slot)
    if abs(middle["A"][0] - middle["B"][0]) > 1e-9 or abs(middle["A"][1] - middle["B"][1]) > 1e-9:
        raise PlanError(f"centroid '{centroid}' does not place A and B on a common centroid")

    body = check_net(body) if body is not None else _body_net(kind)
    units = {
        "A": Unit(kind=dev, w=finger, l=float(l), d="DA", g="GA", s="S", b=body,
                  per_slot=per_slot["A"]),
        "B": Unit(kind=dev, w=finger, l=float(l), d="DB", g="GB", s="S", b=body,
                  per_slot=per_slot["B"]),
    }
    ports = ["DA", "DB", "GA", "GB", "S"] + ([body] if body != "S" else [])
    params = {"dev": dev, "w": float(w), "l": float(l), "centroid": centroid, "dummies": dummies,
              "body": body}
    if ratio is not None:
        params["ratio"] = list(ratio)
    return array(units, centroid, dummies=dummies, ports=ports, name=name,
                 generator="pair", params=params)


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------


def ring_kinds(kind):
    if not isinstance(kind, str) or not kind:
        raise PlanError("a ring kind is psub, nwell or dnw, or several joined by '+'")
    found = kind.split("+")
    for name in found:
        if name not in RING_KINDS:
            raise PlanError(f"ring kind '{name}' is not one of {', '.join(RING_KINDS)}")
    if len(set(found)) != len(found):
        raise PlanError(f"ring kind '{kind}' names a ring twice")
    return [name for name in rings.KINDS if name in found]


def _fresh(base, taken):
    name, count = base, 1
    while name in taken:
        count += 1
        name = f"{base}{count}"
    return name


def _polarity(dev):
    """n for a device on the substrate (nfets, poly resistors), p in an n-well, or None."""
    if pdk.is_passive(dev.kind):
        return "n" if "b" in pdk.PASSIVES[dev.kind].pins else None
    return pdk.device(dev.kind).polarity


def rearrange(plan):
    """Diffusion, straps, tracks and risers of every row again, after nets changed."""
    for row in plan.rows:
        row_devices = [plan.device(name) for name in dict.fromkeys(row.fingers)]
        row.flips, row.breaks = arrange([(plan.device(n).s, plan.device(n).d) for n in row.fingers])
        row.straps = node_straps(row.flips, row.breaks) + ["tap.left", "tap.right"]
        row.tracks = _tracks(row_devices, row_devices[0].b, plan.ports)
    shared = [net for net in plan.ports + plan.nets()
              if sum(net in row.tracks for row in plan.rows) > 1]
    plan.risers = list(dict.fromkeys(shared))


def into_well(plan, well):
    """Put every substrate device and substrate ring of a plan into the p-well `well`."""
    substrate = {dev.b for dev in plan.devices if _polarity(dev) == "n"}
    substrate |= {r.net for r in plan.rings if r.kind == "psub"}
    for dev in plan.devices:
        if _polarity(dev) != "n":
            continue
        dev.b = well
        if dev.dummy:
            dev.d = dev.s = well
            dev.g = well if dev.g else ""
    for existing in plan.rings:
        if existing.kind == "psub" and existing.net in substrate:
            existing.net = well
    used = {dev.net(t) for dev in plan.devices for t in TERMINALS}
    used |= {net for r in plan.rings for net in (r.net, r.well) if net}
    plan.ports = [port for port in plan.ports if port in used]
    if well in used and well not in plan.ports:
        plan.ports.append(well)
    rearrange(plan)
    plan.labels = {port: port for port in plan.ports
                   if any(port in row.tracks for row in plan.rows)}


def substrate_nets(plan):
    return {dev.b for dev in plan.devices if _polarity(dev) == "n"}


def well_nets(plan):
    return {dev.b for dev in plan.devices if _polarity(dev) == "p"}


def ring(tile, kind, name=None):
    """The tile wrapped in rings, innermost first: dnw, then nwell, then psub.

    Under a deep n-well the nfets and any inner substrate ring take the
    isolated p-well net, and the pfet wells join the deep n-well's net.
    Without a name the result is named as the ring command names it, the
    tile's name and the kinds in that order, e.g. mirror_dnw_psub.
    """
    kinds = ring_kinds(kind)
    plan = copy.deepcopy(tile.plan)
    plan.name = check_net(name if name is not None else "_".join([plan.name] + kinds))
    plan.generator = "ring"
    plan.params = {"kind": kind, "around": tile.plan.name}
    inside_dnw = any(existing.kind == "dnw" for existing in plan.rings)

    for ring_kind in kinds:
        taken = set(plan.nets())
        nfets = [dev for dev in plan.devices if _polarity(dev) == "n"]
        pfets = [dev for dev in plan.devices if _polarity(dev) == "p"]
        substrate = {dev.b for dev in nfets} | {r.net for r in plan.rings if r.kind == "psub"}
        if ring_kind == "dnw":
            if inside_dnw:
                raise PlanError("the tile already sits in a deep n-well")
            wells = {dev.b for dev in pfets} | {r.net for r in plan.rings if r.kind == "nwell"}
            if len(wells) > 1:
                raise PlanError(f"pfet wells and n-well rings inside a deep n-well are joined by "
                                f"it, so they need one net, not {', '.join(sorted(wells))}")
            net = wells.pop() if wells else _fresh("VDNW", taken)
            well = _fresh("VPW", taken)
            into_well(plan, well)
            plan.rings.append(Ring("dnw", net, well))
            new = [net, well]
            inside_dnw = True
        elif ring_kind == "nwell":
            net = _fresh("VNW", taken)
            plan.rings.append(Ring("nwell", net))
            new = [net]
        else:
            outside = set() if inside_dnw else substrate
            net = sorted(outside)[0] if outside else _fresh("VSUB", taken)
            plan.rings.append(Ring("psub", net))
            new = [net]
        plan.ports += [net for net in new if net not in plan.ports]

    rearrange(plan)
    plan.labels = {port: port for port in plan.ports
                   if any(port in row.tracks for row in plan.rows)}
    planfile.check(plan)
    result = Tile(plan)
    result.layout()
    return result


# ------------------------------------------------------------------------------
# MIM capacitor array
# ------------------------------------------------------------------------------


def _whole(what, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise PlanError(f"{what} must be a whole number from {low} to {high}")
    return value


def cap_array(dev="cap_mim_m3_1", w=5.0, l=5.0, ratio=None, scale=1, units=None, pattern=None,
              dummies=1, name="cap"):
    """cap_mim_m3_1 units on a common centroid, one capacitor in each unit row.

    The capacitors share the bottom plate BOT; each has its own top plate.
    """
    kind = pdk.passive(dev)
    if kind.name != "cap_mim_m3_1":
        raise PlanError(f"device '{dev}' is not a MIM capacitor")
    check_net(name)
    for what, value in (("W", w), ("L", l)):
        check_size(f"unit {what}", value, mim.UNIT_MAX / 1000)
        if value < mim.UNIT_MIN / 1000:
            raise PlanError(f"unit {what} {value:g} um is below the {mim.UNIT_MIN / 1000:g} um "
                            f"that the array draws (the kit's own minimum is "
                            f"{pdk.RULES['capm_width'] / 1000:g} um)")
    _whole("dummy rings", dummies, 0, 2)
    _whole("scale", scale, 1, 16)
    given = [item is not None for item in (ratio, units, pattern)]
    if sum(given) != 1:
        raise PlanError("give one of a ratio, a unit count or a pattern")
    if pattern is not None:
        rows = split_rows(pattern)
        _letters("".join(rows))
    else:
        if ratio is not None:
            ratio = check_ratio(ratio)
            counts = {string.ascii_uppercase[k]: term * scale for k, term in enumerate(ratio)}
        else:
            counts = {"A": _whole("units", units, 1, mim.MAX_UNITS)}
        if sum(counts.values()) > mim.MAX_UNITS:
            raise PlanError(f"an array holds at most {mim.MAX_UNITS} units")
        rows = mim.auto_grid(counts, pdk.to_nm(w), pdk.to_nm(l))
    if sum(len(row) for row in rows) > mim.MAX_UNITS:
        raise PlanError(f"an array holds at most {mim.MAX_UNITS} units")
    grid = mim.framed(rows, dummies)
    result = mim.plan(name, dev, w, l, grid)
    result.params = {"dev": dev, "w": float(w), "l": float(l), "dummies": dummies}
    if ratio is not None:
        result.params.update(ratio=list(ratio), scale=scale)
    if pattern is not None:
        result.params["pattern"] = pattern
    planfile.check(result)
    tile = Tile(result)
    tile.layout()
    return tile
