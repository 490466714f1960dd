"""The miyo-gauge command."""

import argparse
import sys
from pathlib import Path

from . import design


def _views(args):
    from . import writers
    from .layout import generator

    point = design.load(args.design)
    writers.write_views(point, Path(args.build))
    generator.draw(point, Path(args.build) / "gds")
    return 0


def _schematic(args):
    from . import writers

    point = design.load(args.design)
    writers.write_views(point, Path(args.build))
    return 0


def _layout(args):
    from .layout import generator

    point = design.load(args.design)
    generator.draw(point, Path(args.build) / "gds")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="miyo-gauge", description=__doc__)
    parser.add_argument("--design", default="design/preamp.json", help="committed design point")
    parser.add_argument("--build", default="build", help="folder for everything drawn")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("views", help="draw schematics, benches and layouts from the design point").set_defaults(run=_views)
    commands.add_parser("schematic", help="write schematics, symbols, netlists and benches").set_defaults(run=_schematic)
    commands.add_parser("layout", help="draw the layouts").set_defaults(run=_layout)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except design.DesignError as error:
        print(f"miyo-gauge: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
