"""Supply rejection of the schematic over the corners."""

from concurrent.futures import ThreadPoolExecutor

import contextlib
import tomllib

from miyo_gauge import preamp, spice, writers

from .common import BUILD, DESIGN, ROOT, StudyError, announce, figures, load, report, specification

STUDY = "psrr_schematic"
FIGURE = "psrr_10k_db"
RUNS_AT_ONCE = 3


def label(corner, vdd):
    return f"{corner['name']}_{vdd:g}".replace(".", "p")


def spread(values):
    if not values:
        raise StudyError("no corner ran")
    worst = min(values, key=values.get)
    best = max(values, key=values.get)
    return {"psrr_10k_db_min": values[worst], "psrr_10k_db_max": values[best]}, worst, best


def furthest(predicted, simulated):
    """The corner where the sizer's psrr lies furthest from ngspice's, and the difference in dB."""
    if not simulated or set(predicted) != set(simulated):
        raise StudyError(f"predicted corners {sorted(predicted)} and simulated corners {sorted(simulated)} differ")
    where = max(sorted(simulated), key=lambda name: abs(predicted[name] - simulated[name]))
    return where, predicted[where] - simulated[where]


def predicted(point, spec, points):
    """The sizer's psrr at each corner and supply, from its operating-point solution."""
    body = point["cells"]["preamp_ota"]
    with contextlib.chdir(ROOT):
        choices = tomllib.loads((ROOT / "specs" / "preamp.toml").read_text())
        tables = preamp.Tables("build/gmid")
        return {label(corner, vdd): preamp.evaluate(body["devices"], tables, corner, vdd, spec, choices,
                                                    body["bias_current"], (0.0,))["psrr_db"]
                for corner, vdd in points}


def main():
    folder = BUILD / STUDY
    spec = specification()
    supplies = " and ".join(f"{vdd:g} V" for vdd in sorted(spec.supplies))
    announce(STUDY, where=f"the psrr bench at every corner at {supplies}")

    # draw the committed point
    views = writers.write_views(load(DESIGN), folder)
    netlist = views["preamp netlist"]
    bench = next(path for path in views["preamp benches"] if path.stem.endswith("_psrr"))
    title, *body = bench.read_text().splitlines()
    print(f"drew {netlist} and {bench}", flush=True)

    # run the bench at each corner and supply, three at a time
    points = [(corner, vdd) for corner in spec.corners for vdd in sorted(spec.supplies)]

    def simulate(where):
        corner, vdd = where
        deck = "\n".join([title, *preamp.header(corner, vdd, netlist, spec), *body]) + "\n"
        log = spice.run(deck, folder / "runs" / label(corner, vdd), name="psrr")
        return figures(log, (FIGURE,))[FIGURE]

    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        values = dict(zip((label(*where) for where in points), pool.map(simulate, points)))
    report({f"{FIGURE}_{name}": value for name, value in values.items()})
    extremes, worst, best = spread(values)
    report(extremes)
    print(f"worst at {worst}, best at {best}", flush=True)

    # set the sizer's psrr beside each corner's
    hand = predicted(load(DESIGN), spec, points)
    report({f"{FIGURE}_sizer_{name}": value for name, value in hand.items()})
    where, error = furthest(hand, values)
    report({"sizer_error_db_furthest": error})
    print(f"the sizer lies furthest from ngspice at {where}", flush=True)


if __name__ == "__main__":
    main()
