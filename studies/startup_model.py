"""The sizer's start-up and recovery model against the startup bench."""

import copy
from concurrent.futures import ThreadPoolExecutor

from miyo_gauge import preamp, spice, writers

from .common import BUILD, DESIGN, announce, figures, load, report, typical

STUDY = "startup_model"

# the servo as sized, and its upper piece of R_P 2.5 times longer, for about 40 % of its G_p; a slower servo
# leaves in outside 1 mV at the end of the bench's 25 ms
SCALES = (1.0, 2.5)
BENCH = ("below_ms", "above_ms", "positive_ms", "negative_ms", "settle_ms", "recover_ms")


def run(scale):
    point = copy.deepcopy(load(DESIGN))
    upper = point["cells"]["preamp"]["devices"]["upper"]
    upper["length"] = round(upper["length"] * scale, 9)
    folder = BUILD / STUDY / f"upper_x{scale:g}"
    views = writers.write_views(point, folder)
    corner, spec = typical()
    netlist = views["preamp netlist"]
    head = preamp.header(corner, 1.08, netlist, spec)

    # read the servo's admittance, then run the startup bench on the same netlist
    servo = figures(spice.run("\n".join(["* servo admittance"] + head + preamp.admittance_deck(10e-6)) + "\n",
                              folder / "admittance"), ("gp_ns", "cf_pf", "wi_rad"))
    bench = next(path for path in views["preamp benches"] if path.stem.endswith("_startup"))
    title, *body = bench.read_text().splitlines()
    measured = figures(spice.run("\n".join([title] + head + body) + "\n", folder / "startup"), BENCH)
    result = preamp.evaluate(point["cells"]["preamp_ota"]["devices"], preamp.Tables("build/gmid"), corner, 1.08, spec,
                             preamp.load_toml("specs/preamp.toml", "design choices"), 10e-6, levels=(0.0,))
    predicted = preamp.servo_times(servo, result["sum_c"], 1.08)
    return scale, servo, measured, predicted


def main():
    announce(STUDY, note=", the upper piece of R_P as sized and 2.5 times longer")
    with ThreadPoolExecutor(len(SCALES)) as pool:
        outcomes = list(pool.map(run, SCALES))
    values = {}
    for scale, servo, measured, predicted in outcomes:
        tag = f"x{scale:g}"
        values[f"gp_ns_{tag}"] = servo["gp_ns"]
        values[f"wi_rad_{tag}"] = servo["wi_rad"]
        values[f"below_ms_{tag}"] = measured["below_ms"]
        values[f"above_ms_{tag}"] = measured["above_ms"]
        values[f"settle_ms_{tag}"] = measured["settle_ms"]
        values[f"startup_predicted_ms_{tag}"] = predicted["startup"] * 1e3
        values[f"startup_ratio_{tag}"] = predicted["startup"] * 1e3 / measured["settle_ms"]
        values[f"recover_ms_{tag}"] = measured["recover_ms"]
        values[f"recovery_predicted_ms_{tag}"] = predicted["recovery"] * 1e3
        values[f"recovery_ratio_{tag}"] = predicted["recovery"] * 1e3 / measured["recover_ms"]
    report(values)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
