# ------------------------------------------------------------------------------
# test_energy.py  Supply and internal energy against C vdd^2
# ------------------------------------------------------------------------------
import pytest

from isowave import arcs, ecsm, measure
from isowave.spice.run import Engine

VDD = 1.08
LOAD = 600e-15
SLEW = 18.6e-12


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def records(setup, tmp_path_factory):
    """One settled transient for each output edge, at the smallest slew and largest load."""
    kit, _, cell, bench = setup
    engine = Engine(kit, build=tmp_path_factory.mktemp("energy"), jobs=1)
    states = arcs.arc_states(cell, cell.arcs[0])
    drive = ecsm.drive_currents(engine, bench, states)
    jobs = [(state, min(cell.slews), max(cell.loads), drive[state]) for state in states]
    found = ecsm.run_settled(engine, bench, jobs)
    return {state.output_edge: record for state, record in zip(states, found)}


def load_energy():
    return LOAD * VDD ** 2


# ------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------

def test_corner_and_grid(setup):
    _, corner, cell, bench = setup
    assert bench.vdd == pytest.approx(VDD)
    assert corner.temp == 125
    assert max(cell.loads) == pytest.approx(LOAD)
    assert min(cell.slews) == pytest.approx(SLEW)


@pytest.mark.ngspice
def test_rising_output_draws_load_energy(records):
    supply = VDD * records["rise"]["q_vdd"]
    assert records["rise"]["settled"]
    assert load_energy() < supply < 1.03 * load_energy()


@pytest.mark.ngspice
def test_rising_output_internal_energy_small(records):
    internal = measure.internal_energy(records["rise"], VDD, LOAD, "rise")
    assert 0 < internal < 0.05 * load_energy()


@pytest.mark.ngspice
def test_falling_output_draws_little(records):
    # The falling edge discharges the load to ground, so the supply gives
    # only what the cell itself needs. A small negative figure is possible
    # because the input edge couples charge back into vdd.
    supply = VDD * records["fall"]["q_vdd"]
    assert records["fall"]["settled"]
    assert abs(supply) < 0.1 * load_energy()
    internal = measure.internal_energy(records["fall"], VDD, LOAD, "fall")
    assert abs(internal) < 0.05 * load_energy()


@pytest.mark.ngspice
def test_edges_differ_by_load_energy(records):
    rise = VDD * records["rise"]["q_vdd"]
    fall = VDD * records["fall"]["q_vdd"]
    assert rise - fall == pytest.approx(load_energy(), rel=0.03)
