"""Shared fixtures."""

import copy
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "preamp.json"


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
