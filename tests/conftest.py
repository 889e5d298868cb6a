# ------------------------------------------------------------------------------
# conftest.py  Shared inv_2 bench and small library at hot125
# ------------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import pytest

from isowave import ecsm
from isowave.benches import CellBench
from isowave.kit import Kit
from isowave.liberty.writer import LibertyWriter
from isowave.spice.run import Engine

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "isowave.limits.toml"


@pytest.fixture(scope="module")
def setup():
    kit = Kit("ihp-sg13g2")
    corner = kit.corner("hot125", LIMITS)
    cell = kit.shipped(corner).cell("sg13g2_inv_2")
    return kit, corner, cell, CellBench(kit, corner, cell)


@pytest.fixture(scope="session")
def small_library(tmp_path_factory):
    """inv_2 at hot125 on a 2x2 grid of small slews and loads, written as Liberty."""
    folder = tmp_path_factory.mktemp("gate")
    kit = Kit("ihp-sg13g2")
    corner = kit.corner("hot125", LIMITS)
    shipped = kit.shipped(corner).cell("sg13g2_inv_2")
    cell = dataclasses.replace(shipped, slews=[18.6e-12, 30e-12], loads=[1e-15, 2e-15])
    engine = Engine(kit, build=folder / "build", jobs=2)
    result = ecsm.characterise(engine, kit, corner, cell, refine_rounds=0)
    path = folder / "isowave_sg13g2_hot125.lib"
    LibertyWriter(corner, kit.shipped(corner).header, "test").write(path, [result], {cell.name: kit.area(cell.name)})
    header = folder / "header.spice"
    header.write_text(f".lib {kit.root / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} mos_ss\n.temp 125\n")
    return {"lib": path, "header": header, "netlist": kit.netlist, "folder": folder, "result": result}


@pytest.fixture(scope="session")
def mux2_library(tmp_path_factory):
    """mux2_1 at hot125 on a 2x2 grid, written as Liberty, with its held-output edges."""
    folder = tmp_path_factory.mktemp("mux2")
    kit = Kit("ihp-sg13g2")
    corner = kit.corner("hot125", LIMITS)
    shipped = kit.shipped(corner).cell("sg13g2_mux2_1")
    cell = dataclasses.replace(shipped, slews=[18.6e-12, 174e-12], loads=[1e-15, 10e-15])
    engine = Engine(kit, build=folder / "build", jobs=2)
    result = ecsm.characterise(engine, kit, corner, cell, refine_rounds=0)
    path = folder / "isowave_sg13g2_hot125.lib"
    LibertyWriter(corner, kit.shipped(corner).header, "test").write(path, [result], {cell.name: kit.area(cell.name)})
    return {"lib": path, "folder": folder, "result": result, "corner": corner, "kit": kit}


@pytest.fixture
def bench_environment(monkeypatch):
    """Sets the sign-off's bench variables for the small library and one run folder."""
    def apply(library, run):
        monkeypatch.setenv("SIGNOFF_HEADER", str(library["header"]))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(library["netlist"]))
        monkeypatch.setenv("SIGNOFF_CORNER", "hot125")
        monkeypatch.setenv("SIGNOFF_DIR", str(library["folder"] / run))
        monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    return apply
