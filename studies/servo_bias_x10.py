"""Servo bias under the servo_bias_x10 fault."""

import json
import shutil
import subprocess
from pathlib import Path

from miyo_gauge import spice, writers

from .common import BUILD, DESIGN, ROOT, StudyError, announce, figures, header, load, powered, probe, report

STUDY = "servo_bias_x10"
PATCH = ROOT / "tests" / "faults" / "servo_bias_x10.patch"
OUTPUTS = ("source_out", "sink_out")


def patched(point, patch, folder):
    """Apply the fault to a copy of the design point in folder and return the copy's path."""
    folder = Path(folder)
    if not Path(patch).is_file():
        raise StudyError(f"{patch}: no fault patch")
    if shutil.which("patch") is None:
        raise StudyError("patch is not on PATH")

    # copy the point where the patch expects it
    if folder.exists():
        shutil.rmtree(folder)
    copy = folder / "design" / "preamp.json"
    copy.parent.mkdir(parents=True)
    shutil.copyfile(point, copy)

    # apply it with no fuzz, so that a hunk that lands elsewhere stops the study
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(Path(patch).resolve())],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"{patch} does not apply to {point}: {(result.stdout + result.stderr).strip()}")
    if json.loads(copy.read_text()) == json.loads(Path(point).read_text()):
        raise StudyError(f"{patch} left {point} as it was")
    return copy


def deck(netlist, point, title):
    # find the two output devices at in by name
    source = probe(netlist, "xdut", "preamp", "source_out", "ids")
    sink = probe(netlist, "xdut", "preamp", "sink_out", "ids")

    # power the cell as the op bench does
    return "\n".join([
        f"* servo output devices at rest, {title} ({STUDY} study of make studies)",
        *header(netlist),
        *powered(point),
        ".control",
        "set num_threads=1",
        "op",
        f"let source_out = {source}",
        f"let sink_out = {sink}",
        "print source_out sink_out",
        ".endc",
        ".end",
    ]) + "\n"


def currents(log):
    """The quiescent current of each output device at in, in amperes."""
    return {name: abs(value) for name, value in figures(log, OUTPUTS).items()}


def study(clean, faulty):
    values = {}
    for name in OUTPUTS:
        if clean[name] <= 0:
            raise StudyError(f"{name} carries no current on the clean point")
        values[f"{name}_clean_pa"] = clean[name] * 1e12
        values[f"{name}_patched_pa"] = faulty[name] * 1e12
        values[f"{name}_ratio"] = faulty[name] / clean[name]
    return values


def run(path, folder, title):
    # draw the point and run its operating point
    point = load(path)
    views = writers.write_views(point, folder, source=title)
    netlist = views["preamp netlist"]
    print(f"drew {netlist}", flush=True)
    log = spice.run(deck(netlist, point, title), folder / "run", name=STUDY)
    return currents(log)


def main():
    folder = BUILD / STUDY
    announce(STUDY, note=f", clean and with {PATCH.relative_to(ROOT)}")

    # patch a copy of the point
    copy = patched(DESIGN, PATCH, folder / "patched")
    print(f"patched {copy}", flush=True)

    # run both points
    clean = run(DESIGN, folder / "clean", "design/preamp.json")
    faulty = run(copy, folder / "patched", "design/preamp.json with servo_bias_x10")
    report(study(clean, faulty))


if __name__ == "__main__":
    main()
