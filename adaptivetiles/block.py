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
BAND_GAP = 600            # content to the first row of port pins
ROW_PITCH = 800           # between rows of port pins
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

    def layout(self, marks=None):
        self.check()
        return draw(self, marks)

    def gds(self, path):
        return tiler.save_gds(self.layout()[0], path, self.dumps())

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
        """PREFIX.plan with a plan for each instance beside it, PREFIX.gds and PREFIX.spice.

        Every file is written, or none is.
        """
        self.check()
        folder = os.path.dirname(prefix)
        views = {}

        def add(path, text):
            if views.setdefault(path, text) != text:
                raise PlanError(f"{path} would hold two different plans of block '{self.name}'")

        def instances(block):
            for inst in block.instances:
                path = os.path.join(folder, f"{block.name}_{inst.name}.plan")
                if isinstance(inst.tile, Block):
                    add(path, inst.tile.dumps())
                    instances(inst.tile)
                else:
                    add(path, planfile.dumps(inst.tile.plan))

        instances(self)
        add(prefix + ".plan", self.dumps())
        source = "".join(views.values())
        add(prefix + ".spice", self.spice())
        add(prefix + ".gds", tiler.gds_writer(self.layout()[0]))
        planfile.write_views(views, source)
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


def read(path, within=()):
    """A block plan and the plans it names beside it; `within` holds the block plans around it."""
    planfile.check_file(path)
    if os.path.abspath(path) in within:
        raise PlanError(f"{path}: a block plan holds itself")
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
    within = within + (os.path.abspath(path),)
    instances = []
    for index, entry in enumerate(planfile._tables(block, "instance", f"{path}: block")):
        at = f"{path}: block.instance {index + 1}"
        name = planfile._require(entry, "name", str, at)
        sub = planfile._require(entry, "plan", str, at)
        nets = planfile._strings(entry, "nets", at)
        try:
            primitives.check_net(name)
        except PlanError as error:
            raise PlanError(f"{at}: {error}") from None
        if os.path.basename(sub) != sub or not sub.endswith(".plan"):
            raise PlanError(f"{at}: plan '{sub}' must name a .plan file beside the block plan")
        sub_path = os.path.join(folder, sub)
        if is_block(sub_path):
            made = read(sub_path, within)
        else:
            made = primitives.Tile(planfile.read(sub_path))
        instances.append(Instance(name, made, nets))
    found = []
    for index, entry in enumerate(planfile._tables(block, "ring", f"{path}: block")):
        at = f"{path}: block.ring {index + 1}"
        found.append(Ring(planfile._require(entry, "kind", str, at),
                          planfile._require(entry, "net", str, at),
                          planfile._require(entry, "well", str, at)))
    planfile.check_rings(found, path)
    result = Block(name=planfile._require(tile, "name", str, f"{path}: tile"),
                   ports=planfile._strings(block, "ports", f"{path}: block"),
                   instances=instances, rings=found)
    try:
        result.check()
    except PlanError as error:
        raise PlanError(f"{path}: {error}") from None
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


def draw(block, marks=None):
    """The block's layout and top cell; `marks` gets the net, layer and a point of every routed shape."""
    marks = [] if marks is None else marks
    lay = kdb.Layout()
    lay.dbu = pdk.DBU
    top = lay.create_cell(block.name)
    strip = [lay.layer(*pdk.LAYERS[name]) for name in LABEL_LAYERS + PIN_LAYERS]

    # stack the tiles, keeping each one's pins
    y = 0
    reached = []
    for inst in block.instances:
        if isinstance(inst.tile, Block):
            inst.tile.check()
            inner = []
            tile_lay, tile_top = draw(inst.tile, inner)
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
        if isinstance(inst.tile, Block):
            names = dict(zip(inst.ports, inst.nets))
            for net, layer, point in inner:
                marks.append((names.get(net, f"{inst.name}/{net}"), layer, shift * point))
        for port, net in zip(inst.ports, inst.nets):
            if port not in pins:
                raise PlanError(f"port {port} of {inst.tile.name} has no pin to route")
            metal, area = pins[port]
            reached.append((net, metal, area.transformed(shift)))
            marks.append((net, metal, shift * area.center()))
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
        cut = R["via2"] // 2
        box(top, "via2", column - cut, cy - cut, column + cut, cy + cut)
        marks.append((net, "met2", kdb.Point(column, cy)))
        heights.setdefault(net, []).append(cy)
    half = COLUMN_WIDTH // 2
    reach = R["via2"] // 2 + R["met3_via2_enc_end"] + 200
    for net, column in columns.items():
        low, high = min(heights[net]), max(heights[net])
        box(top, "met3", column - half, low - reach, column + half, max(high + reach, low + 1200))
        marks.append((net, "met3", kdb.Point(column, low)))

    # Port pins go in rows under the content, one row a column, so the wires of
    # a block holding this one end on them and cross none of this block's met2.
    bottom = top.bbox().bottom
    bottom -= bottom % pdk.GRID
    row = bottom - BAND_GAP
    for net, column in columns.items():
        if net not in block.ports:
            continue
        box(top, "met3", column - half, row - PIN, column + half, min(heights[net]))
        box(top, "met3.pin", column - half, row - PIN, column + half, row)
        label(top, "met3.label", net, column, row - PIN // 2)
        marks.append((net, "met3", kdb.Point(column, row - PIN // 2)))
        row -= ROW_PITCH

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
    """The block wrapped in rings, with the tiles inside taking the rings' nets.

    Without a name the result is named as the ring command names it, e.g.
    fvf_dnw_psub.
    """
    kinds = primitives.ring_kinds(kind)
    if any(isinstance(inst.tile, Block) for inst in block.instances):
        raise PlanError(f"block '{block.name}' holds blocks; ring its tiles' blocks instead")
    result = copy.deepcopy(block)
    result.name = primitives.check_net(name if name is not None
                                       else "_".join([block.name] + kinds))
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
            for inst in result.instances:
                held = {r.kind for r in inst.tile.plan.rings}
                if "dnw" in held:
                    raise PlanError(f"tile '{inst.tile.name}' of block '{block.name}' already "
                                    f"sits in a deep n-well")
                if "nwell" in held:
                    raise PlanError(f"tile '{inst.tile.name}' of block '{block.name}' has an "
                                    f"n-well ring that would cut its p-well off the taps of a "
                                    f"deep n-well around the block")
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


# ------------------------------------------------------------------------------
# Routing check
# ------------------------------------------------------------------------------

CONDUCTORS = ("met1", "met2", "met3", "capm", "met4", "met5")
CUTS       = ("via", "via2", "via3", "via4")
SPACING    = {"met2": R["met2_space"], "met3": R["met3_space"]}


def _extract(lay, cell):
    """Nets of met1 to met5 of a flat copy of `cell`, with their layers."""
    flat = kdb.Layout()
    flat.dbu = lay.dbu
    work = flat.create_cell(cell.name)
    work.copy_tree(cell)
    flat.flatten(work.cell_index(), -1, True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, work, []))
    layers = {}
    for name in CONDUCTORS + CUTS:
        index = flat.find_layer(*pdk.LAYERS[name])
        layers[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

    # A via3 on a MIM top plate lands on capm, not on the met3 plate under it.
    on_plate = layers["via3"] & layers["capm"]
    on_met3 = layers["via3"] - layers["capm"]
    l2n.register(on_plate, "via3_capm")
    l2n.register(on_met3, "via3_met3")

    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, cut, upper in (("met1", layers["via"], "met2"), ("met2", layers["via2"], "met3"),
                              ("met3", on_met3, "met4"), ("capm", on_plate, "met4"),
                              ("met4", layers["via4"], "met5")):
        l2n.connect(layers[lower], cut)
        l2n.connect(cut, layers[upper])
    l2n.extract_netlist()
    return l2n, layers, l2n.netlist().circuit_by_name(cell.name)


def _where(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def crowding(lay, cell, marks):
    """Shorts and opens of the marked nets of a layout, and met2 or met3
    spacing between any two of its nets, one line a finding.

    `marks` holds (net, layer, point) of every routed shape, as draw gives it.
    """
    if not marks:
        raise PlanError(f"cell {cell.name} has no marked nets to check")
    for mark in marks:
        if (not isinstance(mark, tuple) or len(mark) != 3 or not isinstance(mark[0], str)
                or not mark[0] or mark[1] not in CONDUCTORS or not isinstance(mark[2], kdb.Point)):
            raise PlanError(f"cell {cell.name}: mark {mark!r} is not a net, a metal and a point")
    l2n, layers, circuit = _extract(lay, cell)
    if layers["met2"].is_empty() and layers["met3"].is_empty():
        raise PlanError(f"cell {cell.name} has no met2 or met3 to check")

    # intended nets of each extracted net
    named, pieces, seen = {}, {}, {}
    for net, layer, point in marks:
        found = l2n.probe_net(layers[layer], point)
        if found is None:
            raise PlanError(f"cell {cell.name}: net {net} is marked on {layer} at "
                            f"{_where(point, lay.dbu)}, where no {layer} is drawn")
        named.setdefault(found.cluster_id, set()).add(net)
        pieces.setdefault(net, set()).add(found.cluster_id)
        seen.setdefault((found.cluster_id, net), (layer, point))

    def place(cluster, net):
        layer, point = seen[(cluster, net)]
        return f"{net} on {layer} at {_where(point, lay.dbu)}"

    findings = []
    for cluster, nets in sorted(named.items(), key=lambda item: sorted(item[1])):
        if len(nets) > 1:
            places = ", ".join(place(cluster, net) for net in sorted(nets))
            findings.append(f"short: {' and '.join(sorted(nets))} are one conductor ({places})")
    for net, clusters in sorted(pieces.items()):
        if len(clusters) > 1:
            places = ", ".join(sorted(place(cluster, net) for cluster in clusters))
            findings.append(f"open: {net} is in {len(clusters)} pieces ({places})")

    # spacing between shapes of different extracted nets
    for layer, rule in SPACING.items():
        drawn = []
        for net in circuit.each_net():
            shapes = l2n.shapes_of_net(net, layers[layer], True)
            if not shapes.is_empty():
                nets = named.get(net.cluster_id, set())
                drawn.append((" and ".join(sorted(nets)) or "an unmarked net", nets, shapes,
                              shapes.bbox().enlarged(rule, rule)))
        for first, (name, nets, shapes, reach) in enumerate(drawn):
            for other, other_nets, other_shapes, _ in drawn[first + 1:]:
                if len(nets) == 1 and nets == other_nets:
                    continue
                if not reach.overlaps(other_shapes.bbox()):
                    continue
                pairs = list(shapes.separation_check(other_shapes, rule).each())
                if pairs:
                    worst = min(pairs, key=lambda pair: pair.distance())
                    findings.append(f"{layer} spacing: {name} and {other} "
                                    f"{worst.distance() * lay.dbu:.3f} um apart, under "
                                    f"{rule * lay.dbu:.3f} um, at {_where(worst.bbox().center(), lay.dbu)}")
    return findings
