"""pbias sink against the pbias diode."""

from miyo_gauge import spice, writers

from .common import BUILD, DESIGN, StudyError, announce, figures, header, instance, load, powered, probe, report

STUDY = "pbias_sink"
RIPPLE_HZ = 10e3
RAW = ("sink_gds", "diode_gm", "diode_gds", "pbias_ac")


def follow(diode_gm, diode_gds, sink_gds):
    """How far pbias follows vdd by hand: the diode's conductance against the sink's at the node."""
    if min(diode_gm, diode_gds, sink_gds) < 0 or diode_gm + diode_gds + sink_gds <= 0:
        raise StudyError(f"conductances {diode_gm:g}, {diode_gds:g}, {sink_gds:g} S cannot be right")
    return (diode_gm + diode_gds) / (diode_gm + diode_gds + sink_gds)


def deck(netlist, point):
    # find the OTA and its bias devices by name
    ota, _ = instance(netlist, "preamp", model="preamp_ota")
    path = f"xdut.{ota}"
    sink = probe(netlist, path, "preamp_ota", "pbias_sink", "gds")
    diode_gm = probe(netlist, path, "preamp_ota", "pbias_diode", "gm")
    diode_gds = probe(netlist, path, "preamp_ota", "pbias_diode", "gds")

    # power the cell as the op bench does, with the ripple on vdd alone
    return "\n".join([
        f"* pbias of the OTA against a 1 V ripple on vdd ({STUDY} study of make studies)",
        *header(netlist),
        *powered(point, "dc {vdd} ac 1", "dc {vdd/2} ac 0"),
        ".control",
        "set num_threads=1",
        "op",
        f"let sink_gds = {sink}",
        f"let diode_gm = {diode_gm}",
        f"let diode_gds = {diode_gds}",
        "print sink_gds diode_gm diode_gds",
        f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}",
        f"let pbias_ac = mag(v({path}.pbias))",
        "print pbias_ac",
        ".endc",
        ".end",
    ]) + "\n"


def study(log):
    raw = figures(log, RAW)
    return {
        "pbias_sink_gds_us": raw["sink_gds"] * 1e6,
        "pbias_diode_gm_us": raw["diode_gm"] * 1e6,
        "pbias_diode_gds_us": raw["diode_gds"] * 1e6,
        "diode_gm_over_sink_gds": raw["diode_gm"] / raw["sink_gds"],
        "pbias_per_vdd_hand": follow(raw["diode_gm"], raw["diode_gds"], raw["sink_gds"]),
        "pbias_per_vdd_10k": raw["pbias_ac"],
    }


def main():
    folder = BUILD / STUDY
    announce(STUDY)

    # draw the committed point
    point = load(DESIGN)
    views = writers.write_views(point, folder)
    netlist = views["preamp netlist"]
    print(f"drew {netlist}", flush=True)

    # run the operating point and the ripple
    log = spice.run(deck(netlist, point), folder / "run", name=STUDY)
    report(study(log))


if __name__ == "__main__":
    main()
