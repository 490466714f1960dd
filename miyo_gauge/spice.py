"""ngspice runner."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"

# lines that void a run, whatever ngspice's exit code says
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|\berror\s*:|\bfailed\b|simulation interrupted|aborted", re.IGNORECASE)

# a failed gmin step is only a warning when ngspice's source stepping then finds the operating point
STEPPING_FAILED = re.compile(r"^\s*warning: (dynamic |true )?gmin stepping failed\s*$", re.IGNORECASE)
STEPPING_DONE = re.compile(r"^\s*note: source stepping completed\s*$", re.IGNORECASE)


def errors(log):
    """The lines of a log that void its run."""
    lines = log.splitlines()
    found = []
    for index, line in enumerate(lines):
        if not ERROR_LINE.search(line):
            continue
        if STEPPING_FAILED.match(line) and any(STEPPING_DONE.match(later) for later in lines[index + 1:index + 6]):
            continue
        found.append(line)
    return found


class SpiceError(RuntimeError):
    """An ngspice run that failed, with its run folder named."""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SpiceError(f"no {KIT} under PDK_ROOT ({root})")
    return kit


def model_folder():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def environment():
    env = dict(os.environ)
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"

    # ngspice 45 starts two OpenMP threads whatever OMP_NUM_THREADS says
    env["OMP_THREAD_LIMIT"] = "1"
    return env


def version():
    """The first line that ngspice prints of its own version."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, env=environment())
    for line in result.stdout.splitlines():
        if "ngspice" in line.lower() and re.search(r"\d", line):
            return line.strip(" *")
    raise SpiceError("ngspice -v printed no version")


def run(deck, folder, name="run"):
    """Run one deck in its own folder, on one thread, and return what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment())
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}")
    voiding = errors(log)
    if voiding:
        raise SpiceError(f"ngspice reported an error in {folder}: {voiding[0].strip()}")
    return log


def read_raw(path):
    """Read a binary ngspice raw file into a dict of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    count = points = None
    names = []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise SpiceError(f"{path}: complex data is not read here")
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            fields = line.split()
            names.append(fields[1])
    if count is None or points is None or len(names) != count:
        raise SpiceError(f"{path}: garbled raw header")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpiceError(f"{path}: expected {count * points} values, found {len(body) // 8}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        # ngspice wraps some device values as i(@...) or v(@...)
        wrapped = re.fullmatch(r"[iv]\((@.*)\)", name)
        vectors[wrapped.group(1) if wrapped else name] = values[:, index].copy()
    return vectors
