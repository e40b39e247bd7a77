from __future__ import annotations

from pathlib import Path

import pytest

from wunoise.kit.netlist import read_cells
from wunoise.kit.pdk import CORNERS, DEFAULT_CELLS, find_kit
from wunoise.kit.shipped import read_header
from wunoise.sim.decks import Setup
from wunoise.sim.engine import Engine

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"


@pytest.fixture(scope="session")
def kit():
    return find_kit()


@pytest.fixture(scope="session")
def setup(kit, tmp_path_factory):
    corner = CORNERS["typ"]
    cache = tmp_path_factory.mktemp("libcache")
    return Setup(kit, corner, read_header(kit, corner, cache), read_cells(kit, DEFAULT_CELLS))


@pytest.fixture()
def engine(kit, tmp_path):
    with Engine(kit, tmp_path / "work", tmp_path / "cache", jobs=2, progress=False) as eng:
        yield eng
