# ==============================================================================
# cli.py : the adaptivetiles command
# ==============================================================================

import argparse
import os
import re
import sys

from . import block as blocks, gmid, pdk, plan as planfile, resistors
from .blocks.ldo_fvf import catalog
from .plan import PlanError
from .primitives import Tile, Unit, array, cap_array, mirror, pair, ring, ring_kinds


class Usage(Exception):
    pass


# argparse takes only plain negative numbers for values; -1e-6 or -inf would
# read as an unknown option and leave the option before them without its value
NEGATIVE_NUMBER = re.compile(r"^-((\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|inf|infinity|nan)$",
                             re.IGNORECASE)


class Parser(argparse.ArgumentParser):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self._negative_number_matcher = NEGATIVE_NUMBER

    def error(self, message):
        raise Usage(message)


def _ratio(text):
    try:
        terms = tuple(int(term) for term in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"ratio '{text}' must be whole numbers joined by ':'")
    if len(terms) < 2:
        raise argparse.ArgumentTypeError(f"ratio '{text}' must name at least two devices")
    return terms


def _parser():
    parser = Parser(prog="adaptivetiles", description="SKY130 analog tiles from plans")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    tile = commands.add_parser("tile", help="build a primitive tile")
    kinds = tile.add_subparsers(dest="kind", required=True, parser_class=Parser)
    mir = kinds.add_parser("mirror", help="current mirror")
    mir.add_argument("--dev", default="nfet_01v8")
    mir.add_argument("--w", type=float, default=2.0, help="unit width, um")
    mir.add_argument("--l", type=float, default=1.0, help="unit length, um")
    mir.add_argument("--ratio", type=_ratio)
    mir.add_argument("--pattern")
    mir.add_argument("--dummies", type=int, default=1)
    mir.add_argument("-o", "--output", required=True, help="output prefix, e.g. build/tailmirror")

    par = kinds.add_parser("pair", help="common-centroid pair")
    par.add_argument("--dev", default="pfet_01v8")
    par.add_argument("--w", type=float, default=4.0, help="unit width, um")
    par.add_argument("--l", type=float, default=0.5, help="unit length, um")
    par.add_argument("--centroid", default="ABBA/BAAB", help="slots of A and B, rows split by '/'")
    par.add_argument("--ratio", type=_ratio)
    par.add_argument("--dummies", type=int, default=1)
    par.add_argument("--body", help="body net (default VDD for pfet, VSS for nfet; S ties it to the source)")
    par.add_argument("-o", "--output", required=True)

    cap = kinds.add_parser("cap", help="cap_mim_m3_1 unit array")
    cap.add_argument("--dev", default="cap_mim_m3_1")
    cap.add_argument("--w", type=float, default=5.0, help="unit width, um")
    cap.add_argument("--l", type=float, default=5.0, help="unit length, um")
    cap.add_argument("--ratio", type=_ratio, help="units of each capacitor, e.g. 1:4")
    cap.add_argument("--scale", type=int, default=1, help="units for each step of the ratio")
    cap.add_argument("--units", type=int, help="units of a single capacitor")
    cap.add_argument("--pattern", help="unit rows, one capacitor a row, rows split by '/'")
    cap.add_argument("--dummies", type=int, default=1, help="rings of dummy units")
    cap.add_argument("-o", "--output", required=True)

    resistors.add_cli(kinds)

    arr = kinds.add_parser("array", help="general unit array")
    arr.add_argument("--device", action="append", nargs=8, required=True,
                     metavar=("LETTER", "KIND", "W", "L", "D", "G", "S", "B"),
                     help="one letter: kit device, finger W and L in um, drain, gate, source, body")
    arr.add_argument("--pattern", required=True, help="slots, rows split by '/'")
    arr.add_argument("--dummies", type=int, default=1)
    arr.add_argument("--dummy-rows", type=int, default=0)
    arr.add_argument("--ports", nargs="+", help="port order (default: every net)")
    arr.add_argument("-o", "--output", required=True)

    sub = commands.add_parser("block", help="build a block of the LDO from its tiles")
    sub.add_argument("name", help=f"one of {', '.join(catalog.BLOCKS)}")
    sub.add_argument("-o", "--output", required=True)

    wrap = commands.add_parser("ring", help="wrap a tile or block in rings")
    wrap.add_argument("--kind", required=True, help="psub, nwell, dnw, or several joined by '+'")
    wrap.add_argument("--around", required=True, help="the tile, as PREFIX or PREFIX.plan")
    wrap.add_argument("-o", "--output", help="output prefix (default: beside the input)")

    tables = commands.add_parser("gmid", help="gm/ID tables of the kit devices")
    actions = tables.add_subparsers(dest="action", required=True, parser_class=Parser)
    sweep = actions.add_parser("build", help="sweep every device and corner into build/gmid")
    sweep.add_argument("--folder", default="build/gmid")
    sweep.add_argument("--workers", type=int, default=2,
                       help="ngspice runs at a time, at most one a corner")
    for action in ("point", "width"):
        look = actions.add_parser(action, help=f"look up a {action} in the tables")
        look.add_argument("--table", help="table file (default: the one of the current sweep)")
        look.add_argument("--dev", required=True)
        look.add_argument("--corner", required=True)
        look.add_argument("--l", type=float, required=True, help="um, a swept length")
        look.add_argument("--vds", type=float, required=True, help="V, magnitude")
        look.add_argument("--gmid", type=float, help="gm/ID, 1/V")
        if action == "point":
            look.add_argument("--vgs", type=float, help="V, magnitude")
        else:
            look.add_argument("--id", type=float, required=True, help="drain current, A")

    net = commands.add_parser("netlist", help="print the reference SPICE of a plan")
    net.add_argument("plan")

    draw = commands.add_parser("gds", help="write the layout of a plan")
    draw.add_argument("plan")
    draw.add_argument("-o", "--output", required=True)
    return parser


def _name(prefix):
    name = os.path.basename(prefix)
    if not name or not name.replace("_", "a").isalnum() or not name[0].isalpha():
        raise PlanError(f"output name '{name}' must be a letter followed by letters, digits or '_'")
    return name


def _size(text, what):
    try:
        return float(text)
    except ValueError:
        raise Usage(f"{what} '{text}' is not a number of um") from None


def _units(entries):
    units = {}
    for letter, kind, w, l, d, g, s, b in entries:
        if letter in units:
            raise Usage(f"device {letter} is given twice")
        units[letter] = Unit(kind=kind, w=_size(w, f"W of {letter}"), l=_size(l, f"L of {letter}"),
                             d=d, g=g, s=s, b=b)
    return units


def _tile(args):
    name = _name(args.output)
    if args.kind == "mirror":
        return mirror(dev=args.dev, w=args.w, l=args.l, ratio=args.ratio, pattern=args.pattern,
                      dummies=args.dummies, name=name)
    if args.kind == "pair":
        return pair(dev=args.dev, w=args.w, l=args.l, centroid=args.centroid, ratio=args.ratio,
                    dummies=args.dummies, body=args.body, name=name)
    if args.kind == "cap":
        return cap_array(dev=args.dev, w=args.w, l=args.l, ratio=args.ratio, scale=args.scale,
                         units=args.units, pattern=args.pattern, dummies=args.dummies, name=name)
    if args.kind == "res":
        return resistors.cli_tile(args, name)
    return array(_units(args.device), args.pattern, dummies=args.dummies,
                 dummy_rows=args.dummy_rows, ports=args.ports, name=name)


def _read(path):
    """A tile or a block, by what the plan file holds."""
    if blocks.is_block(path):
        return blocks.read(path)
    return Tile(planfile.read(path))


def _gmid(args):
    if args.action == "build":
        print(gmid.build(args.folder, args.workers))
        return
    if args.action == "width":
        if args.gmid is None:
            raise Usage("width needs --gmid")
        gmid.check_current(args.id)
    table = gmid.Tables(args.table or os.path.join("build", "gmid", f"tables-{gmid.key()}.npz"))
    if args.action == "width":
        width = table.width_for(args.dev, args.corner, args.l, args.vds, args.id, args.gmid)
        print(f"width_um = {width:.6g}")
        return
    found = table.point(args.dev, args.corner, args.l, args.vds, vgs=args.vgs, gm_id=args.gmid)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def run(argv):
    args = _parser().parse_args(argv)
    if args.command == "tile":
        tile = _tile(args)
        tile.write(args.output)
        print(f"{args.output}.plan {args.output}.gds {args.output}.spice")
    elif args.command == "block":
        made = catalog.build(args.name, _name(args.output))
        made.write(args.output)
        print(f"{args.output}.plan {args.output}.gds {args.output}.spice")
    elif args.command == "ring":
        kinds = ring_kinds(args.kind)
        prefix = args.around[:-5] if args.around.endswith(".plan") else args.around
        output = args.output or f"{prefix}_{'_'.join(kinds)}"
        inner = _read(prefix + ".plan")
        if isinstance(inner, blocks.Block):
            made = blocks.ring(inner, args.kind, name=_name(output))
        else:
            made = ring(inner, args.kind, name=_name(output))
        made.write(output)
        print(f"{output}.plan {output}.gds {output}.spice")
    elif args.command == "gmid":
        _gmid(args)
    elif args.command == "netlist":
        sys.stdout.write(_read(args.plan).spice())
    elif args.command == "gds":
        print(_read(args.plan).gds(args.output))
    else:
        raise Usage(f"unknown command '{args.command}'")
    return 0


def _fail(message):
    print("adaptivetiles: error: " + " ".join(str(message).split()), file=sys.stderr)
    return 2


def main(argv=None):
    try:
        return run(sys.argv[1:] if argv is None else argv)
    except (Usage, PlanError, pdk.PdkError, gmid.GmidError) as error:
        return _fail(error)
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        return _fail(f"{where}{error.strerror or error}")


if __name__ == "__main__":
    sys.exit(main())
