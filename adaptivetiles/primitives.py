# ==============================================================================
# primitives.py : unit array and its presets
# ==============================================================================

import math
import os
import string

from . import netlist, pdk, plan as planfile, tiler
from .plan import Device, Plan, PlanError, Row

BREAK_COST = 1000


# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------


class Tile:
    def __init__(self, plan, folder="build"):
        self.plan = plan
        self.folder = folder
        self._layout = None

    def layout(self):
        """The drawn layout, built once; raises PlanError for a plan that cannot be drawn."""
        if self._layout is None:
            self._layout = tiler.layout(self.plan)[0]
        return self._layout

    @property
    def name(self):
        return self.plan.name

    def spice(self):
        return netlist.spice(self.plan)

    def gds(self, path=None):
        path = path or os.path.join(self.folder, self.name + ".gds")
        return tiler.save_gds(self.layout(), path)

    def write(self, prefix):
        """Write PREFIX.plan, PREFIX.gds and PREFIX.spice, checking everything first."""
        text = planfile.dumps(self.plan)
        spice = self.spice()
        self.layout()
        planfile.write_text(prefix + ".plan", text)
        planfile.write_text(prefix + ".spice", spice)
        self.gds(prefix + ".gds")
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


def check_size(what, value, high):
    """A size in um: a finite number, on the grid, above zero and at most `high`."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlanError(f"{what} must be a number of um")
    if not math.isfinite(value):
        raise PlanError(f"{what} {value} is not a finite number of um")
    if value <= 0 or value > high:
        raise PlanError(f"{what} {value:g} um is outside the range above 0 and up to {high:g} um")
    if pdk.to_nm(value) < pdk.GRID or not pdk.on_grid(value):
        raise PlanError(f"{what} {value:g} um is not a multiple of the {pdk.GRID} nm grid")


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


def _check_size(kind, w, l):
    if not pdk.on_grid(w) or not pdk.on_grid(l):
        raise PlanError(f"sizes must be on the {pdk.GRID} nm grid")
    if l < kind.l_min - 1e-9:
        raise PlanError(f"L {l:g} um is below the {kind.name} minimum of {kind.l_min:g} um")
    if w < kind.w_min - 1e-9:
        raise PlanError(
            f"finger width {w:g} um is below the {kind.name} minimum of {kind.w_min:g} um")


def _tracks(row_devices, body, ports):
    nets = []
    for dev in row_devices:
        for net in (dev.g, dev.d, dev.s):
            if net != body and net not in nets:
                nets.append(net)
    ordered = [net for net in ports if net in nets] + [net for net in nets if net not in ports]
    return ordered + [body]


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
    _check_size(kind, finger, l)
    check_row_length(sum(per_slot[letter] * pattern.count(letter) for letter in per_slot)
                     + 2 * dummies)

    if kind.polarity != "n":
        raise PlanError(f"mirror rows of {dev} are not drawn yet")
    body = "VSS"
    letters = sorted(per_slot)
    outputs = letters[1:]
    drains = {"A": "IN"}
    for letter in outputs:
        drains[letter] = "OUT" if len(outputs) == 1 else f"OUT{letter}"
    ports = ["IN"] + [drains[letter] for letter in outputs] + [body]

    devices = [
        Device(name=letter, kind=dev, w=finger, l=float(l),
               fingers=per_slot[letter] * pattern.count(letter),
               d=drains[letter], g="IN", s=body, b=body)
        for letter in letters
    ]
    if dummies:
        devices.append(Device(name="DUMMY", kind=dev, w=finger, l=float(l), fingers=2 * dummies,
                              d=body, g=body, s=body, b=body, dummy=True))

    sequence = ["DUMMY"] * dummies
    for letter in pattern:
        sequence += [letter] * per_slot[letter]
    sequence += ["DUMMY"] * dummies
    by_name = {d.name: d for d in devices}
    flips, breaks = arrange([(by_name[n].s, by_name[n].d) for n in sequence])
    straps = node_straps(flips, breaks) + ["tap.left", "tap.right"]
    row = Row(fingers=sequence, flips=flips, breaks=breaks,
              tracks=_tracks(devices, body, ports), straps=straps)

    params = {"dev": dev, "w": float(w), "l": float(l), "pattern": pattern, "dummies": dummies}
    if ratio is not None:
        params["ratio"] = list(ratio)
    result = Plan(name=name, generator="mirror", params=params, ports=ports,
                  devices=devices, rows=[row], labels={port: port for port in ports})
    planfile.check(result)
    tile = Tile(result)
    tile.layout()
    return tile
