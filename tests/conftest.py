"""Shared fixtures."""

import copy
import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "preamp.json"


@pytest.fixture(scope="session")
def ota_gds(tmp_path_factory):
    """The OTA drawn once from the committed design point, for the tests that only read it."""
    from miyo_gauge import design
    from miyo_gauge.layout import generator

    path = generator.draw(design.load(DESIGN), tmp_path_factory.mktemp("ota_gds"))
    print(f"drew {path}")
    return path


@pytest.fixture(scope="session")
def preamp_gds(tmp_path_factory):
    """The preamplifier drawn once from the committed design point, for the tests that only read it."""
    from miyo_gauge import design
    from miyo_gauge.layout import preamp

    path = preamp.draw(design.load(DESIGN), tmp_path_factory.mktemp("preamp_gds"))
    print(f"drew {path}")
    return path


@pytest.fixture
def point():
    return copy.deepcopy(json.loads(DESIGN.read_text()))


@pytest.fixture
def write_point(tmp_path):
    def write(body, name="preamp.json"):
        path = tmp_path / name
        path.write_text(body if isinstance(body, str) else json.dumps(body))
        return path

    return write


def printed(log):
    """The figures that an ngspice run printed as 'name = value'."""
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
