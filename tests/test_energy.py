# ------------------------------------------------------------------------------
# test_energy.py  Supply and internal energy against C vdd^2
# ------------------------------------------------------------------------------
import pytest

from isowave import arcs, ecsm, measure
from isowave.benches import CellBench
from isowave.spice.run import Engine, RunError

VDD = 1.08
LOAD = 600e-15
SLEW = 18.6e-12
STOP_FACTORS = (1, 2, 4)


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


@pytest.fixture(scope="module")
def stretched(setup, tmp_path_factory):
    """The rising output's point run at 1, 2 and 4 times its stop time."""
    kit, _, cell, bench = setup
    engine = Engine(kit, build=tmp_path_factory.mktemp("stretched"), jobs=1)
    state = rising_state(cell)
    drive = ecsm.drive_currents(engine, bench, [state])
    t_stop, t_max = bench.stop_time(SLEW, LOAD, state.input_edge, drive[state])
    return engine.run([bench.transient_point(state, SLEW, LOAD, factor * t_stop, t_max) for factor in STOP_FACTORS])


def load_energy():
    return LOAD * VDD ** 2


def rising_state(cell):
    return next(state for state in arcs.arc_states(cell, cell.arcs[0]) if state.output_edge == "rise")


def edge_state(cell, edge):
    return next(state for state in arcs.arc_states(cell, cell.arcs[0]) if state.output_edge == edge)


def internal(setup, record, edge):
    _, _, cell, bench = setup
    return measure.internal_energy(record, VDD, LOAD, edge, bench.static_currents(edge_state(cell, edge)))


# ------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------

def test_corner_and_grid(setup):
    _, corner, cell, bench = setup
    assert bench.vdd == pytest.approx(VDD, rel=1e-6, abs=0)
    assert corner.temp == 125
    assert max(cell.loads) == pytest.approx(LOAD, rel=1e-6, abs=0)
    assert min(cell.slews) == pytest.approx(SLEW, rel=1e-6, abs=0)


@pytest.mark.ngspice
def test_rising_output_draws_load_energy(records):
    supply = VDD * records["rise"]["q_vdd"]
    assert records["rise"]["settled"]
    assert load_energy() < supply < 1.03 * load_energy()


@pytest.mark.ngspice
def test_rising_output_internal_energy_small(setup, records):
    assert 0 < internal(setup, records["rise"], "rise") < 0.05 * load_energy()


@pytest.mark.ngspice
def test_falling_output_draws_little(setup, records):
    # The falling edge discharges the load to ground, so the supply gives
    # only what the cell itself needs. A small negative figure is possible
    # because the input edge couples charge back into vdd.
    supply = VDD * records["fall"]["q_vdd"]
    assert records["fall"]["settled"]
    assert abs(supply) < 0.1 * load_energy()
    assert abs(internal(setup, records["fall"], "fall")) < 0.05 * load_energy()


@pytest.mark.ngspice
def test_edges_differ_by_load_energy(records):
    rise = VDD * records["rise"]["q_vdd"]
    fall = VDD * records["fall"]["q_vdd"]
    assert rise - fall == pytest.approx(load_energy(), rel=0.03, abs=0)


# ------------------------------------------------------------------------------
# Leakage from the static bench
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_internal_energy_does_not_follow_stop_time(setup, stretched):
    energies = [internal(setup, record, "rise") for record in stretched]
    assert all(record["settled"] for record in stretched)
    assert [record["t_stop"] for record in stretched] == pytest.approx(
        [factor * stretched[0]["t_stop"] for factor in STOP_FACTORS], rel=1e-9, abs=0)
    assert max(energies) - min(energies) < 0.01 * min(energies), energies


@pytest.mark.ngspice
def test_static_supply_is_the_leakage_of_each_end(setup, stretched):
    _, _, cell, bench = setup
    start, end = bench.static_currents(rising_state(cell))
    assert 0 < start < 1e-7 and 0 < end < 1e-7
    assert start != end


def test_static_supply_keeps_the_drawn_current(setup):
    kit, corner, cell, _ = setup
    bench = CellBench(kit, corner, cell)
    bench.keep_static_supply({"A": 0}, {"ivdd": -2.5e-10})
    bench.keep_static_supply({"A": 1}, {"ivdd": -8.5e-10})
    assert bench.static_currents(rising_state(cell)) == [8.5e-10, 2.5e-10]


@pytest.mark.parametrize("current", [float("nan"), float("inf")])
def test_failed_static_point_raises(setup, current):
    kit, corner, cell, _ = setup
    bench = CellBench(kit, corner, cell)
    with pytest.raises(RunError):
        bench.keep_static_supply({"A": 0}, {"ivdd": current})


def test_transient_key_does_not_follow_the_static_run(setup):
    # The record holds only what its own waveform gives, so a cached transient
    # stays valid whatever leakage the static script finds
    kit, corner, cell, _ = setup
    bench = CellBench(kit, corner, cell)
    state = rising_state(cell)
    bare = bench.transient_point(state, SLEW, LOAD, 1e-9, 1e-12)
    bench.keep_static_supply({"A": 0}, {"ivdd": -2.5e-10})
    bench.keep_static_supply({"A": 1}, {"ivdd": -8.5e-10})
    after = bench.transient_point(state, SLEW, LOAD, 1e-9, 1e-12)
    assert (after.header, after.body, after.reduction) == (bare.header, bare.body, bare.reduction)


def test_energy_without_static_run_fails(setup):
    # A bench whose static script has not run has no leakage to subtract
    kit, corner, cell, _ = setup
    bench = CellBench(kit, corner, cell)
    state = rising_state(cell)
    assert bench.static_currents(state) is None
    record = {"q_vdd": 7e-13, "t_stop": 1e-9, "in": {"0.5000": 2.5e-11}, "out": {}, "bump": 0.0}
    with pytest.raises(RunError, match="static supply"):
        ecsm._figures(bench, state, record, LOAD)
