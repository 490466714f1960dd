"""The miyo-gauge command."""

import argparse
import sys
from pathlib import Path

from . import design


def _project_errors():
    from .gmid import TableError
    from .layout.primitives import LayoutError
    from .limits import LimitsError
    from .noise import NoiseError
    from .spice import SpiceError
    from .writers import WriterError
    from .preamp import SizingError

    return (design.DesignError, SizingError, LimitsError, NoiseError, SpiceError, TableError, WriterError, LayoutError)


def _load(args):
    point = design.load(args.design)
    design.check_choices(point, design.load_choices(args.choices))
    return point


def _report(written):
    for kind, paths in written.items():
        for path in paths if isinstance(paths, list) else [paths]:
            print(f"miyo-gauge: {kind} written to {path}")


def _layouts(point, folder):
    from .layout import generator, preamp

    paths = [generator.draw(point, folder)]
    if preamp.CELL in point["cells"]:
        paths.append(preamp.draw(point, folder))
    return paths


def _views(args):
    from . import writers

    point = _load(args)
    _report(writers.write_views(point, Path(args.build)))
    _report({"layout": _layouts(point, Path(args.build) / "gds")})
    return 0


def _schematic(args):
    from . import writers

    point = _load(args)
    _report(writers.write_views(point, Path(args.build)))
    return 0


def _layout(args):
    point = _load(args)
    _report({"layout": _layouts(point, Path(args.build) / "gds")})
    return 0


def _layout_check(args):
    from .layout import check

    gds = Path(args.build) / "gds"
    failed = []
    for rule, held, finding in check.judge(gds / f"{check.OTA_CELL}.gds", gds / f"{check.PREAMP_CELL}.gds"):
        print(f"{rule}: {'pass' if held else 'FAIL'}, {finding}", flush=True)
        if not held:
            failed.append(rule)
    print(f"layout check: FAIL ({', '.join(failed)})" if failed else "layout check: PASS")
    return 1 if failed else 0


def _gmid(args):
    import time

    from . import gmid, plots

    started = time.monotonic()
    runs = gmid.build(args.tables, force=args.force, jobs=args.jobs)
    print(f"gmid: {runs} ngspice runs in {time.monotonic() - started:.1f} s on {args.jobs or gmid.cores()} workers")
    if args.plot:
        for path in plots.device_charts(args.tables, args.figures):
            print(f"miyo-gauge: chart written to {path}")
    return 0


def _size(args):
    from . import preamp

    workers = args.jobs or 1
    point, path = preamp.size(args.limits, args.choices, args.tables, args.out, args.config, workers)
    print(f"miyo-gauge: design point written to {path}")
    return 0


def _reference(args):
    from . import noise

    print(noise.reference_report())
    return 0


def _pulse(args):
    from . import limits, noise

    choices = design.load_choices(args.choices)
    if "pulse_budget" not in choices:
        raise design.DesignError("pulse_budget: missing")
    limit = limits.bound("preamp", "pulse", "max") / 100
    budget = noise.pulse_budget(args.duration, args.tau, args.gain, args.beta, args.wiring, args.feedback,
                                choices["pulse_budget"], limit)
    for name, error in budget["errors"].items():
        print(f"pulse: {name:6} {error:7.3%} (share {choices['pulse_budget'][name]:.3%})")
    print(f"pulse: total  {budget['total']:7.3%} (the specification's limit {limit:.1%}): {'met' if budget['met'] else 'not met'}")
    return 0 if budget["met"] else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="miyo-gauge", description=__doc__)
    parser.add_argument("--design", default="design/preamp.json", help="committed design point")
    parser.add_argument("--choices", default="specs/preamp.toml", help="design choices of the preamplifier")
    parser.add_argument("--build", default="build", help="folder for everything drawn")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("views", help="draw schematics, benches and layouts from the design point").set_defaults(run=_views)
    commands.add_parser("schematic", help="write schematics, symbols, netlists and benches").set_defaults(run=_schematic)
    commands.add_parser("layout", help="draw the layouts").set_defaults(run=_layout)
    commands.add_parser("layout-check", help="check the drawn layouts' pair, ring and shield rules").set_defaults(run=_layout_check)
    tables = commands.add_parser("gmid", help="sweep the device tables that are missing or stale")
    tables.add_argument("--tables", default="build/gmid", help="folder of the tables")
    tables.add_argument("--force", action="store_true", help="sweep every table again")
    tables.add_argument("--jobs", type=int, default=None, help="worker processes (default: the cores)")
    tables.add_argument("--plot", action="store_true", help="also chart the tables at tt and 27 C")
    tables.add_argument("--figures", default="doc/figures", help="folder of the charts")
    tables.set_defaults(run=_gmid)
    sizing = commands.add_parser("size", help="size the OTA from the specification into build/design")
    sizing.add_argument("--limits", default="signoff/preamp.limits.toml", help="limits file of the locked form")
    sizing.add_argument("--tables", default="build/gmid", help="folder of the device tables")
    sizing.add_argument("--out", default="build/design/preamp.json", help="design point to write")
    sizing.add_argument("--config", default="signoff/preamp.toml", help="sign-off configuration with the row ota_gain")
    sizing.add_argument("--jobs", type=int, default=None, help="worker processes (default: 1)")
    sizing.set_defaults(run=_size)
    commands.add_parser("reference", help="recompute the reference design's noise, as a comparison only").set_defaults(run=_reference)
    pulse = commands.add_parser("pulse", help="the pulse row's error budget for a servo and OTA")
    pulse.add_argument("--tau", type=float, default=420e-6, help="servo time constant C_F/G_p in s")
    pulse.add_argument("--duration", type=float, default=10e-6, help="pulse length in s")
    pulse.add_argument("--gain", type=float, default=80.0, help="OTA DC gain in dB")
    pulse.add_argument("--beta", type=float, default=0.083, help="feedback factor C_F/sum_C")
    pulse.add_argument("--wiring", type=float, default=0.75e-15, help="capacitance from in to fb in F")
    pulse.add_argument("--feedback", type=float, default=0.15e-12, help="C_F in F")
    pulse.set_defaults(run=_pulse)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except Exception as error:
        if not isinstance(error, _project_errors()):
            raise
        print(f"miyo-gauge: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
