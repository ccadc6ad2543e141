# ==============================================================================
# plan.py : tile plan model and .plan files
# ==============================================================================

import importlib
import math
import os
import re
import secrets
import tomllib
from dataclasses import dataclass, field

from . import pdk

FORMAT = 1
TERMINALS = ("d", "g", "s", "b")
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class PlanError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Circuit part
# ------------------------------------------------------------------------------


@dataclass
class Device:
    name: str
    kind: str
    w: float            # finger width, um
    l: float            # um
    fingers: int
    d: str
    g: str
    s: str
    b: str
    dummy: bool = False

    def net(self, terminal):
        return getattr(self, terminal)


# ------------------------------------------------------------------------------
# Drawing part
# ------------------------------------------------------------------------------


@dataclass
class Row:
    fingers: list       # device name of every finger, left to right
    flips: list         # 1 where the drain is on the left of the gate
    breaks: list        # finger indices that start a new diffusion island
    tracks: list        # nets of the channel above the row, bottom up
    straps: list        # "F.d", "F.g", "F.s" or "tap.left", "tap.right"


@dataclass
class Ring:
    kind: str           # "psub", "nwell" or "dnw"
    net: str            # net of the ring's taps
    well: str = ""      # dnw only: net of the isolated p-well inside


RING_KINDS = ("psub", "nwell", "dnw")


def ring_nets(rings):
    """Nets of a list of rings, in order, each once."""
    found = []
    for ring in rings:
        for net in (ring.net, ring.well):
            if net and net not in found:
                found.append(net)
    return found


@dataclass
class Plan:
    name: str
    generator: str
    params: dict
    ports: list
    devices: list
    rows: list
    labels: dict = field(default_factory=dict)   # port -> track net it labels
    risers: list = field(default_factory=list)   # nets whose row tracks are joined on met3
    rings: list = field(default_factory=list)    # Ring, from the inside out
    passive: dict = field(default_factory=dict)  # placement of a MIM array or resistor string

    def device(self, name):
        for dev in self.devices:
            if dev.name == name:
                return dev
        raise PlanError(f"plan '{self.name}' has no device '{name}'")

    def nets(self):
        found = []
        for dev in self.devices:
            for terminal in TERMINALS:
                net = dev.net(terminal)
                if net and net not in found:
                    found.append(net)
        return found + [net for net in ring_nets(self.rings) if net not in found]


# ------------------------------------------------------------------------------
# TOML writing
# ------------------------------------------------------------------------------


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, str):
        escaped = value.replace("\\", "\\\\").replace('"', '\\"')
        return f'"{escaped}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise PlanError(f"cannot write value {value!r}")


def _table(lines, header, items):
    lines.append(header)
    width = max((len(key) for key in items), default=0)
    for key, value in items.items():
        lines.append(f"{key.ljust(width)} = {_value(value)}")
    lines.append("")


def dumps(plan):
    lines = ["# adaptivetiles plan, written by adaptivetiles.plan", ""]
    _table(lines, "[tile]", {"format": FORMAT, "name": plan.name, "generator": plan.generator})
    _table(lines, "[params]", plan.params)
    _table(lines, "[circuit]", {"ports": plan.ports})
    for dev in plan.devices:
        _table(lines, "[[circuit.device]]", {
            "name": dev.name, "kind": dev.kind, "w": dev.w, "l": dev.l,
            "fingers": dev.fingers, "d": dev.d, "g": dev.g, "s": dev.s,
            "b": dev.b, "dummy": dev.dummy,
        })
    _table(lines, "[drawing]", {"risers": plan.risers})
    _table(lines, "[drawing.labels]", plan.labels)
    if plan.passive:
        _table(lines, "[drawing.passive]", plan.passive)
    for ring in plan.rings:
        _table(lines, "[[drawing.ring]]", {"kind": ring.kind, "net": ring.net, "well": ring.well})
    for row in plan.rows:
        _table(lines, "[[drawing.row]]", {
            "fingers": row.fingers, "flips": row.flips, "breaks": row.breaks,
            "tracks": row.tracks, "straps": row.straps,
        })
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Writing views
# ------------------------------------------------------------------------------

# Plan text of every view written in this process, by absolute path, so that
# a second cell of the same name cannot silently take over its files.
WRITTEN = {}


def _clash(path):
    """Why `path` cannot take a file, or None."""
    if os.path.isdir(path):
        return f"{path} is a folder, not a file"
    folder = os.path.dirname(path) or "."
    while not os.path.exists(folder):
        folder = os.path.dirname(folder) or "."
    if not os.path.isdir(folder):
        return f"cannot write {path}: {folder} is a file, not a folder"
    return None


def _make_folders(folder, made):
    missing = []
    while not os.path.exists(folder):
        missing.append(folder)
        folder = os.path.dirname(folder)
    for name in reversed(missing):
        os.mkdir(name)
        made.append(name)


def write_views(views, source=None):
    """Write every view to a temporary file beside it, then rename them all into place.

    `views` maps a path to its text, or to a function that writes the view to
    the path it is given. Nothing is renamed until every view is written, and a
    failure removes the temporary files and any folder made for them. `source`
    is the plan text the views come from; a path that this process already
    wrote from another plan is refused.
    """
    targets = {}
    for path, view in views.items():
        full = os.path.abspath(path)
        if full in targets:
            raise PlanError(f"{path} is written twice by one command")
        targets[full] = (path, view)
    for full, (path, _) in targets.items():
        problem = _clash(path)
        if problem:
            raise PlanError(problem)
        if source is not None and WRITTEN.get(full, source) != source:
            raise PlanError(f"{path} was written from another plan in this session; "
                            f"give this cell its own name or path")

    made, staged = [], []
    current = None
    try:
        for full, (current, view) in targets.items():
            _make_folders(os.path.dirname(full), made)
            temporary = os.path.join(os.path.dirname(full),
                                     f".tmp-{secrets.token_hex(4)}-{os.path.basename(full)}")
            # created 0666 under the umask like any new file; mkstemp would give 0600
            os.close(os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666))
            staged.append((temporary, full))
            if callable(view):
                view(temporary)
            else:
                with open(temporary, "w") as stream:
                    stream.write(view)
        for temporary, full in staged:
            current = targets[full][0]
            os.replace(temporary, full)
    except OSError as error:
        _undo(staged, made)
        raise PlanError(f"cannot write {current}: {error.strerror or error}") from None
    except BaseException:
        _undo(staged, made)
        raise
    if source is not None:
        for full in targets:
            WRITTEN[full] = source


def _undo(staged, made):
    for temporary, _ in staged:
        if os.path.lexists(temporary):
            os.unlink(temporary)
    for folder in reversed(made):
        try:
            os.rmdir(folder)
        except OSError:
            pass


def write_text(path, text):
    """One file through a temporary file, so a failed write leaves the old file."""
    write_views({path: text})


def write(plan, path):
    write_text(path, dumps(plan))


# ------------------------------------------------------------------------------
# TOML reading
# ------------------------------------------------------------------------------


def _require(table, key, kind, where):
    if key not in table:
        raise PlanError(f"{where}: missing '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
        raise PlanError(f"{where}: '{key}' has the wrong type")
    return value


def _strings(table, key, where):
    value = _require(table, key, list, where)
    if not all(isinstance(item, str) for item in value):
        raise PlanError(f"{where}: '{key}' must hold strings")
    return value


def _ints(table, key, where):
    value = _require(table, key, list, where)
    if not all(isinstance(item, int) and not isinstance(item, bool) for item in value):
        raise PlanError(f"{where}: '{key}' must hold integers")
    return value


def _tables(table, key, where):
    entries = table.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise PlanError(f"{where}: '{key}' must be a list of tables")
    return entries


def loads(text, where="plan"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{where}: not a plan file ({error})") from None
    tile = data.get("tile")
    if not isinstance(tile, dict):
        raise PlanError(f"{where}: not a plan file (no [tile] table)")
    if tile.get("format") != FORMAT:
        raise PlanError(f"{where}: plan format {tile.get('format')!r} is not {FORMAT}")
    circuit = data.get("circuit")
    drawing = data.get("drawing")
    if not isinstance(circuit, dict) or not isinstance(drawing, dict):
        raise PlanError(f"{where}: a plan needs [circuit] and [drawing]")
    params = data.get("params", {})
    if not isinstance(params, dict):
        raise PlanError(f"{where}: [params] must be a table")

    devices = []
    for index, entry in enumerate(_tables(circuit, "device", f"{where}: circuit")):
        at = f"{where}: circuit.device {index + 1}"
        devices.append(Device(
            name=_require(entry, "name", str, at),
            kind=_require(entry, "kind", str, at),
            w=_require(entry, "w", float, at),
            l=_require(entry, "l", float, at),
            fingers=_require(entry, "fingers", int, at),
            d=_require(entry, "d", str, at),
            g=_require(entry, "g", str, at),
            s=_require(entry, "s", str, at),
            b=_require(entry, "b", str, at),
            dummy=_require(entry, "dummy", bool, at),
        ))
    if not devices:
        raise PlanError(f"{where}: the circuit has no device")

    rows = []
    for index, entry in enumerate(_tables(drawing, "row", f"{where}: drawing")):
        at = f"{where}: drawing.row {index + 1}"
        rows.append(Row(
            fingers=_strings(entry, "fingers", at),
            flips=_ints(entry, "flips", at),
            breaks=_ints(entry, "breaks", at),
            tracks=_strings(entry, "tracks", at),
            straps=_strings(entry, "straps", at),
        ))
    passive = drawing.get("passive", {})
    if not isinstance(passive, dict):
        raise PlanError(f"{where}: drawing.passive must be a table")
    if not rows and not passive:
        raise PlanError(f"{where}: the drawing has no row and no passive placement")

    risers = _strings(drawing, "risers", f"{where}: drawing") if "risers" in drawing else []
    rings = []
    for index, entry in enumerate(_tables(drawing, "ring", f"{where}: drawing")):
        at = f"{where}: drawing.ring {index + 1}"
        rings.append(Ring(kind=_require(entry, "kind", str, at), net=_require(entry, "net", str, at),
                          well=_require(entry, "well", str, at)))

    labels = drawing.get("labels", {})
    if not isinstance(labels, dict) or not all(isinstance(v, str) for v in labels.values()):
        raise PlanError(f"{where}: drawing.labels must map ports to nets")

    plan = Plan(
        name=_require(tile, "name", str, f"{where}: tile"),
        generator=_require(tile, "generator", str, f"{where}: tile"),
        params=params,
        ports=_strings(circuit, "ports", f"{where}: circuit"),
        devices=devices,
        rows=rows,
        labels=labels,
        risers=risers,
        rings=rings,
        passive=passive,
    )
    check(plan, where)
    return plan


def check_file(path):
    """A plan path that names a readable file; the fault in one line otherwise."""
    if os.path.isdir(path):
        raise PlanError(f"{path} is a folder, not a plan file")
    if not os.path.exists(path):
        raise PlanError(f"{path}: no such plan file")
    if not os.path.isfile(path):
        raise PlanError(f"{path} is not a regular file")


def read(path):
    check_file(path)
    try:
        with open(path, "rb") as stream:
            raw = stream.read()
        text = raw.decode("utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PlanError(f"{path}: cannot read plan ({error})") from None
    return loads(text, path)


# ------------------------------------------------------------------------------
# Names and sizes
# ------------------------------------------------------------------------------


def check_net(name):
    if not isinstance(name, str) or not NET.fullmatch(name):
        raise PlanError(f"net name '{name}' must be a letter followed by letters, digits or '_'")
    return name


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


def check_minimum(kind, w, l):
    """Finger width and length of a kit transistor against its minimums."""
    if not pdk.on_grid(w) or not pdk.on_grid(l):
        raise PlanError(f"sizes must be on the {pdk.GRID} nm grid")
    if l < kind.l_min - 1e-9:
        raise PlanError(f"L {l:g} um is below the {kind.name} minimum of {kind.l_min:g} um")
    if w < kind.w_min - 1e-9:
        raise PlanError(
            f"finger width {w:g} um is below the {kind.name} minimum of {kind.w_min:g} um")


def check_rings(rings, where="plan"):
    for ring in rings:
        if ring.kind not in RING_KINDS:
            raise PlanError(f"{where}: ring kind '{ring.kind}' is not one of {', '.join(RING_KINDS)}")
        if not ring.net or (ring.kind == "dnw") != bool(ring.well):
            raise PlanError(f"{where}: a {ring.kind} ring needs its net"
                            + (" and its p-well net" if ring.kind == "dnw" else " and no well net"))
        for net in (ring.net, ring.well):
            if net and not NET.fullmatch(net):
                raise PlanError(f"{where}: ring net '{net}' must be a letter followed by letters, "
                                f"digits or '_'")


def _check_transistor(dev):
    kind = pdk.device(dev.kind)
    check_size("w", dev.w, pdk.W_MAX)
    check_size("l", dev.l, pdk.L_MAX)
    check_minimum(kind, dev.w, dev.l)


# ------------------------------------------------------------------------------
# Consistency
# ------------------------------------------------------------------------------

# The passive modules import this one, so their rules load on first use, as
# their drawers do in tiler.
PASSIVE_RULES = {"mim": "adaptivetiles.mim", "res": "adaptivetiles.resistors"}


def _check_passives(plan, where):
    kind = plan.passive.get("kind")
    if not isinstance(kind, str) or kind not in PASSIVE_RULES:
        raise PlanError(f"{where}: passive placement of kind '{kind}' is not one of "
                        f"{', '.join(PASSIVE_RULES)}")
    if plan.rows:
        raise PlanError(f"{where}: a plan has rows or a passive placement, not both")
    rules = importlib.import_module(PASSIVE_RULES[kind])
    for dev in plan.devices:
        try:
            rules.check_device(dev, plan.passive)
        except (PlanError, pdk.PdkError) as error:
            raise PlanError(f"{where}: device '{dev.name}': {error}") from None
    try:
        rules.check_placement(plan)
    except PlanError as error:
        raise PlanError(f"{where}: {error}") from None


def check(plan, where="plan"):
    try:
        check_net(plan.name)
        for port in plan.ports:
            check_net(port)
        for dev in plan.devices:
            check_net(dev.name)
            for terminal in TERMINALS:
                if dev.net(terminal):
                    check_net(dev.net(terminal))
    except PlanError as error:
        raise PlanError(f"{where}: {error}") from None
    names = [dev.name for dev in plan.devices]
    if len(set(names)) != len(names):
        raise PlanError(f"{where}: device names repeat")
    for dev in plan.devices:
        if isinstance(dev.fingers, bool) or not isinstance(dev.fingers, int) or dev.fingers < 1:
            raise PlanError(f"{where}: device '{dev.name}' has no finger or unit")
    nets = plan.nets()
    for port in plan.ports:
        if port not in nets:
            raise PlanError(f"{where}: port '{port}' is on no device")
    if len(set(plan.ports)) != len(plan.ports):
        raise PlanError(f"{where}: a port is named twice")
    for port, net in plan.labels.items():
        if port not in plan.ports or net != port:
            raise PlanError(f"{where}: label '{port}' does not name a port")
    check_rings(plan.rings, where)
    if len(set(plan.risers)) != len(plan.risers):
        raise PlanError(f"{where}: a riser net repeats")
    for net in plan.risers:
        if net not in nets:
            raise PlanError(f"{where}: riser '{net}' is on no device")
    if plan.passive:
        _check_passives(plan, where)
        return
    for dev in plan.devices:
        if pdk.is_passive(dev.kind):
            raise PlanError(f"{where}: device '{dev.name}' is a {dev.kind}, which needs a "
                            f"passive placement")
        try:
            _check_transistor(dev)
        except (PlanError, pdk.PdkError) as error:
            raise PlanError(f"{where}: device '{dev.name}': {error}") from None
        if not all(dev.net(t) for t in TERMINALS):
            raise PlanError(f"{where}: device '{dev.name}' leaves a terminal without a net")
    drawn = {name: 0 for name in names}
    for number, row in enumerate(plan.rows):
        at = f"{where}: drawing.row {number + 1}"
        if len(row.flips) != len(row.fingers):
            raise PlanError(f"{at}: flips and fingers differ in length")
        if any(flip not in (0, 1) for flip in row.flips):
            raise PlanError(f"{at}: every flip must be 0 or 1")
        if len(row.fingers) > pdk.MAX_FINGERS:
            raise PlanError(f"{at}: a row of {len(row.fingers)} fingers is longer than the "
                            f"{pdk.MAX_FINGERS} a tile holds")
        for name in row.fingers:
            if name not in drawn:
                raise PlanError(f"{at}: finger of unknown device '{name}'")
            drawn[name] += 1
        for index in row.breaks:
            if not 0 < index < len(row.fingers):
                raise PlanError(f"{at}: break {index} is outside the row")
    for dev in plan.devices:
        if drawn[dev.name] != dev.fingers:
            raise PlanError(
                f"{where}: device '{dev.name}' has {dev.fingers} fingers in the circuit "
                f"and {drawn[dev.name]} in the drawing")
