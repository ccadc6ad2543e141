# ==============================================================================
# block.py : tiles stacked into a block, routed in a side channel
# ==============================================================================

import copy
import os
import re
import tomllib
from dataclasses import dataclass, field

import klayout.db as kdb

from . import netlist, pdk, plan as planfile, primitives, rings, tiler
from .devices import box, label
from .plan import PlanError, Ring

R = pdk.RULES
FORMAT = 1
TILE_GAP = 2000           # between stacked tiles
COLUMN_WIDTH = 400        # met3 column of one net
COLUMN_PITCH = 800
CHANNEL_GAP = 1200        # leftmost tile shape to the first column
WIRE = 300                # met2 escape wire
PIN = 600
LABEL_LAYERS = ("li1.label", "met1.label", "met2.label", "met3.label", "met4.label", "met5.label")
PIN_LAYERS = ("met1.pin", "met2.pin", "met3.pin", "met4.pin", "met5.pin")


@dataclass
class Instance:
    name: str
    tile: object          # primitives.Tile or a Block
    nets: list            # block net of each port, in the tile's or block's port order

    @property
    def ports(self):
        return self.tile.ports if isinstance(self.tile, Block) else self.tile.plan.ports


@dataclass
class Block:
    name: str
    ports: list
    instances: list
    rings: list = field(default_factory=list)
    params: dict = field(default_factory=dict)

    # nets
    def nets(self):
        found = []
        for inst in self.instances:
            for net in inst.nets:
                if net not in found:
                    found.append(net)
        return found + [net for net in planfile.ring_nets(self.rings) if net not in found]

    def check(self):
        primitives.check_net(self.name)
        names = [inst.name for inst in self.instances]
        if not names or len(set(names)) != len(names):
            raise PlanError(f"block '{self.name}' needs instances with distinct names")
        cells = [inst.tile.name for inst in self.instances]
        if len(set(cells)) != len(cells) or self.name in cells:
            raise PlanError(f"block '{self.name}' needs a distinct cell name for every instance")
        for inst in self.instances:
            if len(inst.nets) != len(inst.ports):
                raise PlanError(f"instance {inst.name} of block '{self.name}' binds "
                                f"{len(inst.nets)} nets to {len(inst.ports)} ports")
            for net in inst.nets:
                primitives.check_net(net)
        nets = self.nets()
        for port in self.ports:
            if port not in nets:
                raise PlanError(f"block port '{port}' is on no instance")
        if len(set(self.ports)) != len(self.ports):
            raise PlanError(f"block '{self.name}' names a port twice")

    # views
    def spice(self):
        self.check()
        parts = []
        for inst in self.instances:
            text = inst.tile.spice()
            # a cell that two sub-blocks share is defined once
            for chunk in re.split(r"(?m)^(?=\* \S+ : written by )", text):
                if chunk and chunk not in parts:
                    parts.append(chunk)
        lines = [f"* {self.name} : written by adaptivetiles.block from its plan",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for inst in self.instances:
            lines.append(f"X{inst.name} {' '.join(inst.nets)} {inst.tile.name}")
        lines.append(f".ends {self.name}")
        return "".join(parts) + "\n".join(lines) + "\n"

    def layout(self):
        self.check()
        return draw(self)

    def gds(self, path):
        return tiler.save_gds(self.layout()[0], path)

    def dumps(self):
        lines = ["# adaptivetiles block plan, written by adaptivetiles.block", "",
                 "[tile]", f"format    = {FORMAT}", f'name      = "{self.name}"',
                 'generator = "block"', "",
                 "[block]", "ports = " + planfile._value(self.ports), ""]
        for inst in self.instances:
            lines += ["[[block.instance]]", f'name = "{inst.name}"',
                      f'plan = "{self.name}_{inst.name}.plan"',
                      "nets = " + planfile._value(inst.nets), ""]
        for ring in self.rings:
            lines += ["[[block.ring]]", f'kind = "{ring.kind}"', f'net  = "{ring.net}"',
                      f'well = "{ring.well}"', ""]
        return "\n".join(lines)

    def plans(self, folder):
        """Text of the plan of every instance, nested blocks included, by path."""
        texts = {}
        for inst in self.instances:
            path = os.path.join(folder, f"{self.name}_{inst.name}.plan")
            if isinstance(inst.tile, Block):
                texts[path] = inst.tile.dumps()
                texts.update(inst.tile.plans(folder))
            else:
                texts[path] = planfile.dumps(inst.tile.plan)
        return texts

    def write(self, prefix):
        """PREFIX.plan with a plan for each instance beside it, PREFIX.gds and PREFIX.spice."""
        self.check()
        texts = self.plans(os.path.dirname(prefix))
        spice = self.spice()
        lay = self.layout()[0]
        for path, text in texts.items():
            planfile.write_text(path, text)
        planfile.write_text(prefix + ".plan", self.dumps())
        planfile.write_text(prefix + ".spice", spice)
        tiler.save_gds(lay, prefix + ".gds")
        return prefix


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------


def is_block(path):
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError):
        return False
    return isinstance(data.get("tile"), dict) and data["tile"].get("generator") == "block"


def read(path):
    if not os.path.isfile(path):
        raise PlanError(f"{path}: no such plan file")
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PlanError(f"{path}: not a block plan ({error})") from None
    tile, block = data.get("tile"), data.get("block")
    if not isinstance(tile, dict) or not isinstance(block, dict):
        raise PlanError(f"{path}: not a block plan (no [tile] or [block] table)")
    if tile.get("format") != FORMAT or tile.get("generator") != "block":
        raise PlanError(f"{path}: not a block plan of format {FORMAT}")
    folder = os.path.dirname(path)
    instances = []
    for index, entry in enumerate(block.get("instance", [])):
        at = f"{path}: block.instance {index + 1}"
        if not isinstance(entry, dict):
            raise PlanError(f"{at}: not a table")
        name = planfile._require(entry, "name", str, at)
        sub = planfile._require(entry, "plan", str, at)
        nets = planfile._strings(entry, "nets", at)
        sub_path = os.path.join(folder, sub)
        made = read(sub_path) if is_block(sub_path) else primitives.Tile(planfile.read(sub_path))
        instances.append(Instance(name, made, nets))
    found = []
    for index, entry in enumerate(block.get("ring", [])):
        at = f"{path}: block.ring {index + 1}"
        if not isinstance(entry, dict):
            raise PlanError(f"{at}: not a table")
        found.append(Ring(planfile._require(entry, "kind", str, at),
                          planfile._require(entry, "net", str, at),
                          planfile._require(entry, "well", str, at)))
    result = Block(name=planfile._require(tile, "name", str, f"{path}: tile"),
                   ports=planfile._strings(block, "ports", f"{path}: block"),
                   instances=instances, rings=found)
    result.check()
    return result


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------


def _pins(tile_top):
    """{port: (layer, box)} of every labelled pin of a tile."""
    lay = tile_top.layout()
    found = {}
    for label_layer in LABEL_LAYERS:
        index = lay.find_layer(*pdk.LAYERS[label_layer])
        if index is None:
            continue
        metal = label_layer.split(".")[0]
        pin_index = lay.find_layer(*pdk.LAYERS[metal + ".pin"]) if metal + ".pin" in pdk.LAYERS \
            else None
        for shape in tile_top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            area = None
            if pin_index is not None:
                for pin in tile_top.shapes(pin_index).each():
                    if pin.is_box() and pin.box.contains(point):
                        area = pin.box
            if area is None:
                area = kdb.Box(point.x - 150, point.y - 150, point.x + 150, point.y + 150)
            found.setdefault(shape.text.string, (metal, area))
    return found


def _escape(top, metal, x, y):
    """Vias from a pin on `metal` down to met2 at (x, y)."""
    half_v1, half_v2, half_v3, half_v4 = (R["via"] // 2, R["via2"] // 2, R["via3"] // 2,
                                          R["via4"] // 2)
    if metal == "li1":
        raise PlanError("a block cannot route a pin on li1")
    if metal == "met1":
        box(top, "via", x - half_v1, y - half_v1, x + half_v1, y + half_v1)
        box(top, "met2", x - 300, y - 300, x + 300, y + 300)
        return
    if metal == "met5":
        box(top, "via4", x - half_v4, y - half_v4, x + half_v4, y + half_v4)
        pad = half_v4 + R["met4_via4_enc"]
        box(top, "met4", x - pad, y - pad, x + pad, y + pad)
    if metal in ("met4", "met5"):
        box(top, "via3", x - half_v3, y - half_v3, x + half_v3, y + half_v3)
        box(top, "met3", x - 300, y - 300, x + 300, y + 300)
    if metal in ("met3", "met4", "met5"):
        box(top, "via2", x - half_v2, y - half_v2, x + half_v2, y + half_v2)
        box(top, "met2", x - 300, y - 300, x + 300, y + 300)


def draw(block):
    lay = kdb.Layout()
    lay.dbu = pdk.DBU
    top = lay.create_cell(block.name)
    strip = [lay.layer(*pdk.LAYERS[name]) for name in LABEL_LAYERS + PIN_LAYERS]

    # stack the tiles, keeping each one's pins
    y = 0
    reached = []
    for inst in block.instances:
        if isinstance(inst.tile, Block):
            tile_lay, tile_top = inst.tile.layout()
        else:
            tile_lay = inst.tile.layout()
            tile_top = tile_lay.top_cell()
        pins = _pins(tile_top)
        frame = tile_top.bbox()
        shift = kdb.Trans(-frame.left, y - frame.bottom)
        cell = lay.create_cell(f"{block.name}_{inst.name}")
        cell.copy_tree(tile_top)
        for layer in strip:
            cell.shapes(layer).clear()
        top.insert(kdb.CellInstArray(cell.cell_index(), shift))
        for port, net in zip(inst.ports, inst.nets):
            if port not in pins:
                raise PlanError(f"port {port} of {inst.tile.name} has no pin to route")
            metal, area = pins[port]
            reached.append((net, metal, area.transformed(shift)))
        y += frame.height() + TILE_GAP

    # one met3 column a net in the channel on the left
    columns = {}
    for net, _, _ in reached:
        columns.setdefault(net, -CHANNEL_GAP - COLUMN_WIDTH // 2 - len(columns) * COLUMN_PITCH)
    heights = {}
    for net, metal, area in reached:
        x, cy = area.center().x, area.center().y
        x -= x % pdk.GRID
        cy -= cy % pdk.GRID
        _escape(top, metal, x, cy)
        column = columns[net]
        box(top, "met2", column - COLUMN_WIDTH // 2, cy - WIRE // 2, x, cy + WIRE // 2)
        half = R["via2"] // 2
        box(top, "via2", column - half, cy - half, column + half, cy + half)
        heights.setdefault(net, []).append(cy)
    for net, column in columns.items():
        low, high = min(heights[net]), max(heights[net])
        reach = R["via2"] // 2 + R["met3_via2_enc_end"] + 200
        half = COLUMN_WIDTH // 2
        box(top, "met3", column - half, low - reach, column + half, max(high + reach, low + 1200))
        if net in block.ports:
            box(top, "met3.pin", column - half, low - reach, column + half, low - reach + PIN)
            label(top, "met3.label", net, column, low - reach + PIN // 2)

    lay.flatten(top.cell_index(), -1, True)
    if block.rings:
        outer = rings.draw(top, top.bbox(), block.rings)
    else:
        outer = top.bbox()
    box(top, "boundary", outer.left, outer.bottom, outer.right, outer.top)
    return lay, top


# ------------------------------------------------------------------------------
# Rings around a block
# ------------------------------------------------------------------------------


def ring(block, kind, name=None):
    """The block wrapped in rings, with the tiles inside taking the rings' nets."""
    kinds = primitives.ring_kinds(kind)
    if any(isinstance(inst.tile, Block) for inst in block.instances):
        raise PlanError(f"block '{block.name}' holds blocks; ring its tiles' blocks instead")
    result = copy.deepcopy(block)
    result.name = primitives.check_net(name) if name is not None else block.name
    inside_dnw = any(r.kind == "dnw" for r in result.rings)

    def bound(inst, nets):
        return {inst.nets[inst.tile.plan.ports.index(n)] for n in nets
                if n in inst.tile.plan.ports}

    for ring_kind in kinds:
        taken = set(result.nets())
        substrate = set()
        wells = {r.net for r in result.rings if r.kind == "nwell"}
        for inst in result.instances:
            substrate |= bound(inst, primitives.substrate_nets(inst.tile.plan))
            wells |= bound(inst, primitives.well_nets(inst.tile.plan))
        substrate |= {r.net for r in result.rings if r.kind == "psub"}
        if ring_kind == "dnw":
            if inside_dnw:
                raise PlanError("the block already sits in a deep n-well")
            if len(wells) > 1:
                raise PlanError(f"pfet wells inside a deep n-well are joined by it, so they "
                                f"need one net, not {', '.join(sorted(wells))}")
            net = wells.pop() if wells else primitives._fresh("VDNW", taken)
            well = primitives._fresh("VPW", taken)
            for inst in result.instances:
                plan = copy.deepcopy(inst.tile.plan)
                local = primitives._fresh("VPW", set(plan.nets()))
                before = dict(zip(plan.ports, inst.nets))
                primitives.into_well(plan, local)
                inst.nets = [well if port == local else before[port] for port in plan.ports]
                planfile.check(plan)
                inst.tile = primitives.Tile(plan)
            for existing in result.rings:
                if existing.kind == "psub" and existing.net in substrate:
                    existing.net = well
            result.ports = [p for p in result.ports if p in result.nets()]
            result.rings.append(Ring("dnw", net, well))
            new = [net, well]
            inside_dnw = True
        elif ring_kind == "nwell":
            new = [primitives._fresh("VNW", taken)]
            result.rings.append(Ring("nwell", new[0]))
        else:
            outside = set() if inside_dnw else substrate
            new = [sorted(outside)[0] if outside else primitives._fresh("VSUB", taken)]
            result.rings.append(Ring("psub", new[0]))
        result.ports += [net for net in new if net not in result.ports]

    # the tiles of the wrapped block are cells of their own
    for inst in result.instances:
        plan = copy.deepcopy(inst.tile.plan)
        plan.name = f"{result.name}_{inst.name}"
        inst.tile = primitives.Tile(plan)
    result.check()
    return result
