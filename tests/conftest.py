# ------------------------------------------------------------------------------
# conftest.py  Shared inv_2 bench at hot125
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from isowave.benches import CellBench
from isowave.kit import Kit

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "isowave.limits.toml"


@pytest.fixture(scope="module")
def setup():
    kit = Kit("ihp-sg13g2")
    corner = kit.corner("hot125", LIMITS)
    cell = kit.shipped(corner).cell("sg13g2_inv_2")
    return kit, corner, cell, CellBench(kit, corner, cell)
