# ------------------------------------------------------------------------------
# test_gate.py  Check-point comparison and the sign-off bench
# ------------------------------------------------------------------------------
import dataclasses
import os
from pathlib import Path

import numpy as np
import pytest

from isowave import arcs, ecsm, gate
from isowave.grid import Grid
from isowave.kit import ArcSpec, Kit
from isowave.liberty.writer import LibertyWriter
from isowave.spice.run import Engine

REPOSITORY = Path(__file__).resolve().parent.parent
LIMITS = REPOSITORY / "signoff" / "isowave.limits.toml"


# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("measured, expected", [
    (10e-12, 2e-12), (40e-12, 2e-12), (41e-12, 2.05e-12), (100e-12, 5e-12), (-100e-12, 5e-12)])
def test_bound_is_five_percent_or_two_ps(measured, expected):
    assert ecsm.bound(measured) == pytest.approx(expected, rel=1e-6, abs=0)


# ------------------------------------------------------------------------------
# Comparison on made-up records
# ------------------------------------------------------------------------------

class StubBench:
    vdd = 1.0

    @staticmethod
    def delay(record, state):
        return record["delay"]

    @staticmethod
    def slew(record, state):
        return record["slew"]

    @staticmethod
    def static_currents(state):
        return (0.0, 0.0)


def record(delay, slew):
    return {"delay": delay, "slew": slew, "q_vdd": 0.0,
            "in": {"0.5000": 0.5e-9}, "t_stop": 1e-9, "bump": 0.0}


def two_state_arc():
    """A non-unate arc with two side states that both give a rising output."""
    spec = ArcSpec("Y", "A", None, None, "non_unate", "combinational")
    states = [arcs.ArcState("Y", "A", "rise", "rise", (("B", 1),)),
              arcs.ArcState("Y", "A", "fall", "rise", (("B", 0),))]
    return spec, states


def compare(delays, check_delay_by_state, table_delay=100e-12):
    """Rows for a 2x2 grid of constant table values and one set of measured delays."""
    spec, states = two_state_arc()
    grid = Grid((1e-11, 2e-11), (1e-15, 2e-15))
    measured = {}
    for slew in grid.slews:
        for load in grid.loads:
            for state in states:
                measured[(state, slew, load)] = record(delays[state.input_edge], 50e-12)
    for check in grid.check_points():
        for state in states:
            measured[(state, check.slew, check.load)] = record(check_delay_by_state[state.input_edge], 50e-12)
    table = ecsm.ArcTables(spec, delay={"rise": [[table_delay] * 2] * 2}, slew={"rise": [[50e-12] * 2] * 2})
    return ecsm.check_rows(StubBench(), [(spec, states)], [table], measured, grid, 0)


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_slowest_state_is_compared(order):
    slow, fast = order
    rows = compare({slow: 100e-12, fast: 80e-12}, {slow: 100e-12, fast: 80e-12})
    assert all(row["measured"] == pytest.approx(100e-12, rel=1e-6, abs=0) for row in rows if row["figure"] == "delay")
    assert max(row["ratio"] for row in rows) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("offset, passes", [(4.99e-12, True), (5.01e-12, False)])
def test_limit_at_five_percent(offset, passes):
    # Measured 100 ps at every check point, so the bound is 5 ps
    rows = compare({"rise": 100e-12, "fall": 90e-12}, {"rise": 100e-12, "fall": 90e-12},
                   table_delay=100e-12 + offset)
    assert (max(row["ratio"] for row in rows) <= 1.0) is passes


@pytest.mark.parametrize("offset, passes", [(1.99e-12, True), (2.01e-12, False)])
def test_limit_at_two_ps(offset, passes):
    rows = compare({"rise": 20e-12, "fall": 10e-12}, {"rise": 20e-12, "fall": 10e-12},
                   table_delay=20e-12 + offset)
    assert (max(row["ratio"] for row in rows) <= 1.0) is passes


# ------------------------------------------------------------------------------
# The bench on a small written library
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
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


def bench_environment(monkeypatch, library, run):
    monkeypatch.setenv("SIGNOFF_HEADER", str(library["header"]))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(library["netlist"]))
    monkeypatch.setenv("SIGNOFF_CORNER", "hot125")
    monkeypatch.setenv("SIGNOFF_DIR", str(library["folder"] / run))
    monkeypatch.chdir(REPOSITORY)


@pytest.mark.ngspice
def test_bench_prints_its_figures(small_library, monkeypatch, capsys):
    bench_environment(monkeypatch, small_library, "run")
    code = gate.main(["--cell", "sg13g2_inv_2", "--lib", str(small_library["lib"])])
    printed = capsys.readouterr().out
    assert code == 0
    figures = dict(line.split(" = ") for line in printed.splitlines())
    grid_checks = len(Grid((1, 2), (1, 2)).check_points())
    assert int(figures["checked_points"]) == grid_checks * 2 * 2
    assert 0.0 <= float(figures["worst_use_of_bound_pct"])

    # The bench runs the same checks as the characterisation, on a second run
    own = max(row["ratio"] for row in small_library["result"].checks)
    assert float(figures["worst_use_of_bound_pct"]) == pytest.approx(100 * own, rel=0.05, abs=1.0)


@pytest.mark.ngspice
def test_bench_fails_on_a_shifted_table(small_library, monkeypatch, capsys, tmp_path):
    # 3 ps later at every entry puts each check past the 2 ps floor
    text = small_library["lib"].read_text()
    shifted = []
    for line in text.splitlines():
        if line.strip().startswith('"') and "cell_rise" in "\n".join(shifted[-8:]):
            values = [float(value) + 0.003 for value in line.strip().strip('",\\ ').split(",")]
            line = line[: line.index('"')] + '"' + ", ".join(f"{value:.6g}" for value in values) + '"' + \
                (", \\" if line.rstrip().endswith(", \\") else " \\")
        shifted.append(line)
    path = tmp_path / "shifted.lib"
    path.write_text("\n".join(shifted) + "\n")
    bench_environment(monkeypatch, small_library, "shifted")
    assert gate.main(["--cell", "sg13g2_inv_2", "--lib", str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["worst_use_of_bound_pct"]) > 100


def test_bench_outside_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    assert gate.main(["--cell", "sg13g2_inv_2", "--lib", str(tmp_path / "x.lib"), "--corner", "hot125",
                      "--build", str(tmp_path)]) == 2


def test_bench_on_a_missing_library_fails(small_library, monkeypatch):
    bench_environment(monkeypatch, small_library, "missing")
    assert gate.main(["--cell", "sg13g2_inv_2", "--lib", str(small_library["folder"] / "none.lib")]) == 2


def test_bench_on_a_cell_left_out_fails(small_library, monkeypatch):
    bench_environment(monkeypatch, small_library, "left_out")
    assert gate.main(["--cell", "sg13g2_buf_8", "--lib", str(small_library["lib"])]) == 2


def test_bench_on_an_unknown_corner_fails(small_library, monkeypatch):
    bench_environment(monkeypatch, small_library, "corner")
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    assert gate.main(["--cell", "sg13g2_inv_2", "--lib", str(small_library["lib"])]) == 2


def test_written_tables_read_back(small_library):
    from isowave.kit import LibertyFile
    from isowave.liberty.tables import read_timing_tables

    library = LibertyFile(small_library["lib"])
    (tables,) = read_timing_tables(library, "sg13g2_inv_2")
    (arc,) = small_library["result"].arcs
    for edge in ("rise", "fall"):
        assert np.allclose(tables[f"cell_{edge}"], arc.delay[edge], rtol=1e-5, atol=0)
        assert np.allclose(tables[f"{edge}_transition"], arc.slew[edge], rtol=1e-5, atol=0)
    assert library.cell("sg13g2_inv_2").loads == pytest.approx([1e-15, 2e-15], rel=1e-6, abs=0)
    assert library.header["nom_temperature"] == 125
