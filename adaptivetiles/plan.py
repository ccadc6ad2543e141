# ==============================================================================
# plan.py : tile plan model and .plan files
# ==============================================================================

import os
import tempfile
import tomllib
from dataclasses import dataclass, field

from . import pdk

FORMAT = 1
TERMINALS = ("d", "g", "s", "b")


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


def write_text(path, text):
    """Write through a temporary file, so a failed write leaves the old file."""
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".tmp-")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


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
    for index, entry in enumerate(circuit.get("device", [])):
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
    for index, entry in enumerate(drawing.get("row", [])):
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
    for index, entry in enumerate(drawing.get("ring", [])):
        at = f"{where}: drawing.ring {index + 1}"
        if not isinstance(entry, dict):
            raise PlanError(f"{at}: not a table")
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


def read(path):
    if not os.path.isfile(path):
        raise PlanError(f"{path}: no such plan file")
    try:
        with open(path, "rb") as stream:
            raw = stream.read()
        text = raw.decode("utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PlanError(f"{path}: cannot read plan ({error})") from None
    return loads(text, path)


# ------------------------------------------------------------------------------
# Consistency
# ------------------------------------------------------------------------------


def check(plan, where="plan"):
    names = [dev.name for dev in plan.devices]
    if len(set(names)) != len(names):
        raise PlanError(f"{where}: device names repeat")
    nets = plan.nets()
    for port in plan.ports:
        if port not in nets:
            raise PlanError(f"{where}: port '{port}' is on no device")
    for port, net in plan.labels.items():
        if port not in plan.ports or net != port:
            raise PlanError(f"{where}: label '{port}' does not name a port")
    for ring in plan.rings:
        if ring.kind not in RING_KINDS:
            raise PlanError(f"{where}: ring kind '{ring.kind}' is not one of {', '.join(RING_KINDS)}")
        if not ring.net or (ring.kind == "dnw") != bool(ring.well):
            raise PlanError(f"{where}: a {ring.kind} ring needs its net"
                            + (" and its p-well net" if ring.kind == "dnw" else " and no well net"))
    if len(set(plan.risers)) != len(plan.risers):
        raise PlanError(f"{where}: a riser net repeats")
    for net in plan.risers:
        if net not in nets:
            raise PlanError(f"{where}: riser '{net}' is on no device")
    drawn = {name: 0 for name in names}
    for number, row in enumerate(plan.rows):
        at = f"{where}: drawing.row {number + 1}"
        if len(row.flips) != len(row.fingers):
            raise PlanError(f"{at}: flips and fingers differ in length")
        for name in row.fingers:
            if name not in drawn:
                raise PlanError(f"{at}: finger of unknown device '{name}'")
            drawn[name] += 1
        for index in row.breaks:
            if not 0 < index < len(row.fingers):
                raise PlanError(f"{at}: break {index} is outside the row")
    for dev in plan.devices:
        if pdk.is_passive(dev.kind):
            kind = pdk.PASSIVES[dev.kind]
            if any(not dev.net(pin) for pin in kind.pins):
                raise PlanError(f"{where}: device '{dev.name}' leaves a terminal of "
                                f"{dev.kind} without a net")
            if dev.fingers < 1:
                raise PlanError(f"{where}: device '{dev.name}' has no unit")
            continue
        if dev.kind not in pdk.DEVICES:
            raise PlanError(f"{where}: device '{dev.name}' is of unknown kind '{dev.kind}'")
        if not all(dev.net(t) for t in TERMINALS):
            raise PlanError(f"{where}: device '{dev.name}' leaves a terminal without a net")
        if drawn[dev.name] != dev.fingers:
            raise PlanError(
                f"{where}: device '{dev.name}' has {dev.fingers} fingers in the circuit "
                f"and {drawn[dev.name]} in the drawing")
