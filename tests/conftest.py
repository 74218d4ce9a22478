import tomllib
from pathlib import Path

import pytest

from terraphase import params

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "vco_adc.toml"


def merged(*overrides):
    table = tomllib.loads(DESIGN.read_text())
    for name in overrides:
        params.merge(table, tomllib.loads((CASES / name).read_text()))
    return table


def deck_parameters(text):
    """Every .param of a deck's text, name to value as written."""
    values = {}
    for line in text.splitlines():
        if line.startswith(".param "):
            values.update(item.split("=", 1) for item in line.split()[1:])
    return values


@pytest.fixture
def design_table():
    return merged()


@pytest.fixture(scope="module")
def design():
    return params.load(DESIGN)


@pytest.fixture(scope="module")
def tiled(design):
    from terraphase.tiler import Tiler

    tiler = Tiler(design)
    tiler.build()
    return tiler
