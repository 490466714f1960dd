"""pbias sink against the pbias diode."""

from miyo_gauge import preamp, spice, writers

from .common import (BUILD, DESIGN, ROOT, SUPPLY, StudyError, announce, figures, header, instance, load, powered, probe,
                     report, typical)

STUDY = "pbias_sink"
RIPPLE_HZ = 10e3
CONDUCTANCES = ("sink_gds", "cascode_gm", "cascode_gmb", "cascode_gds", "diode_gm", "diode_gds")
NODES = ("pbias", "casn", "drain_a", "tail")
RAW = CONDUCTANCES + tuple(f"{node}_ac" for node in NODES)


def follow(diode_gm, diode_gds, sink_gds):
    """How far pbias follows vdd by hand: the diode's conductance against the sink's at the node."""
    if min(diode_gm, diode_gds, sink_gds) < 0 or diode_gm + diode_gds + sink_gds <= 0:
        raise StudyError(f"conductances {diode_gm:g}, {diode_gds:g}, {sink_gds:g} S cannot be right")
    return (diode_gm + diode_gds) / (diode_gm + diode_gds + sink_gds)


def cascoded(cascode_gm, cascode_gmb, cascode_gds, sink_gds):
    """The output conductance of the sink under its cascode."""
    if min(cascode_gm, cascode_gmb, cascode_gds, sink_gds) < 0 or min(cascode_gds, sink_gds) <= 0:
        raise StudyError(f"conductances {cascode_gm:g}, {cascode_gmb:g}, {cascode_gds:g}, {sink_gds:g} S "
                         "cannot be right")
    upper = {"gm": cascode_gm, "gmb": cascode_gmb, "gds": cascode_gds}
    return 1 / preamp.cascode_resistance(upper, {"gds": sink_gds})


def deck(netlist, point):
    # find the OTA and its bias devices by name
    ota, _ = instance(netlist, "preamp", model="preamp_ota")
    path = f"xdut.{ota}"
    probes = {
        "sink_gds": probe(netlist, path, "preamp_ota", "pbias_sink", "gds"),
        "cascode_gm": probe(netlist, path, "preamp_ota", "pbias_cascode", "gm"),
        "cascode_gmb": probe(netlist, path, "preamp_ota", "pbias_cascode", "gmb"),
        "cascode_gds": probe(netlist, path, "preamp_ota", "pbias_cascode", "gds"),
        "diode_gm": probe(netlist, path, "preamp_ota", "pbias_diode", "gm"),
        "diode_gds": probe(netlist, path, "preamp_ota", "pbias_diode", "gds"),
    }

    # power the cell as the op bench does, with the ripple on vdd alone
    return "\n".join([
        f"* pbias of the OTA against a 1 V ripple on vdd ({STUDY} study of make studies)",
        *header(netlist),
        *powered(point, "dc {vdd} ac 1", "dc {vdd/2} ac 0"),
        ".control",
        "set num_threads=1",
        "op",
        *(f"let {name} = {text}" for name, text in probes.items()),
        "print " + " ".join(CONDUCTANCES),
        f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}",
        *(f"let {node}_ac = real(v({path}.{node}))" for node in NODES),
        "print " + " ".join(f"{node}_ac" for node in NODES),
        ".endc",
        ".end",
    ]) + "\n"


def study(log):
    raw = figures(log, RAW)
    sink = cascoded(raw["cascode_gm"], raw["cascode_gmb"], raw["cascode_gds"], raw["sink_gds"])
    values = {
        "pbias_sink_gds_us": raw["sink_gds"] * 1e6,
        "pbias_cascoded_sink_ns": sink * 1e9,
        "pbias_diode_gm_us": raw["diode_gm"] * 1e6,
        "pbias_diode_gds_us": raw["diode_gds"] * 1e6,
        "diode_gm_over_sink": raw["diode_gm"] / sink,
        "pbias_per_vdd_hand": follow(raw["diode_gm"], raw["diode_gds"], sink),
    }
    values.update({f"{node}_per_vdd_10k": raw[f"{node}_ac"] for node in NODES})
    return values


def sizer(point):
    """The sizer's follow of each node from two solves with vdd apart and vcm held, at the study's corner."""
    corner, _ = typical()
    devices = point["cells"]["preamp_ota"]["devices"]
    bias = point["cells"]["preamp_ota"]["bias_current"]
    tables = preamp.Tables(str(ROOT / "build" / "gmid"))
    vcm = SUPPLY / 2
    volts, _, converged = preamp.solve(devices, tables, corner, SUPPLY, vcm, bias, vcm)
    raised, _, raised_converged = preamp.solve(devices, tables, corner, SUPPLY + preamp.SUPPLY_STEP, vcm, bias, vcm,
                                               volts)
    if not (converged and raised_converged):
        raise StudyError("the sizer's operating-point solution did not converge")
    names = {"pbias": "pbias", "casn": "casn", "drain_a": "drain", "tail": "tail"}
    return {f"{node}_per_vdd_sizer": (raised[name] - volts[name]) / preamp.SUPPLY_STEP for node, name in names.items()}


def main():
    folder = BUILD / STUDY
    announce(STUDY)

    # draw the committed point
    point = load(DESIGN)
    views = writers.write_views(point, folder)
    netlist = views["preamp netlist"]
    print(f"drew {netlist}", flush=True)

    # run the operating point and the ripple, then the sizer's solution beside it
    log = spice.run(deck(netlist, point), folder / "run", name=STUDY)
    report(study(log))
    report(sizer(point))


if __name__ == "__main__":
    main()
