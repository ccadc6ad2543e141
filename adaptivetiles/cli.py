# ==============================================================================
# cli.py : the adaptivetiles command
# ==============================================================================

import argparse
import os
import sys

from . import pdk, plan as planfile
from .plan import PlanError
from .primitives import Tile, mirror


class Usage(Exception):
    pass


class Parser(argparse.ArgumentParser):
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


def run(argv):
    args = _parser().parse_args(argv)
    if args.command == "tile" and args.kind == "mirror":
        tile = mirror(dev=args.dev, w=args.w, l=args.l, ratio=args.ratio, pattern=args.pattern,
                      dummies=args.dummies, name=_name(args.output))
        tile.write(args.output)
        print(f"{args.output}.plan {args.output}.gds {args.output}.spice")
    elif args.command == "netlist":
        sys.stdout.write(Tile(planfile.read(args.plan)).spice())
    elif args.command == "gds":
        print(Tile(planfile.read(args.plan)).gds(args.output))
    return 0


def main(argv=None):
    try:
        return run(sys.argv[1:] if argv is None else argv)
    except (Usage, PlanError, pdk.PdkError) as error:
        print(f"adaptivetiles: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
