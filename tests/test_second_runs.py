# ------------------------------------------------------------------------------
# test_second_runs.py  Pin capacitance, leakage and bump by second benches
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess

import pytest

from isowave import arcs, ecsm, measure
from isowave.benches import RAMP_START
from isowave.spice.run import Engine

RAMP_CHARGE_TOLERANCE = 0.01


def supplied(corner):
    """Models, temperature and supplies of a plain deck at the corner."""
    return (f".lib cornerMOSlv.lib {corner.model_section}\n.include sg13g2_stdcell.spice\n"
            f".temp {corner.temp:g}\n.option reltol=1e-4\nvvdd vdd 0 {corner.vdd:g}\nvvss vss 0 0")


def run_deck(kit, folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(),
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout[-2000:]
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


# ------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ramp_charges(setup, tmp_path_factory):
    """Pin capacitance of both input edges at 329 ps and 130 fF, from the project's
    records and from ngspice's own integral of the source current in a plain deck."""
    kit, corner, cell, bench = setup
    slew, load = cell.slews[3], cell.loads[3]
    folder = tmp_path_factory.mktemp("ramp_charge")
    engine = Engine(kit, build=folder / "engine", jobs=1)
    states = arcs.arc_states(cell, cell.arcs[0])
    drive = ecsm.drive_currents(engine, bench, states)
    records = ecsm.run_settled(engine, bench, [(state, slew, load, drive[state]) for state in states])

    figures = {}
    for state, record in zip(states, records):
        edge = state.input_edge
        full = bench.full_ramp(slew, edge)
        _, t_max = bench.stop_time(slew, load, edge, drive[state])
        start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
        deck = f"""* pin charge during the input ramp
{supplied(corner)}
va a 0 pulse({start:g} {end:g} {RAMP_START:.6e} {full:.6e} {full:.6e} 1 2)
xdut y a vdd vss sg13g2_inv_2
cload y 0 {load:g}
.control
set num_threads=1
tran {t_max:.6e} {record["t_stop"]:.6e} 0 {t_max:.6e}
meas tran q_ramp integ i(va) from={RAMP_START:.6e} to={RAMP_START + full:.6e}
meas tran q_run integ i(va) from=0 to={record["t_stop"]:.6e}
.endc
.end
"""
        values = run_deck(kit, folder / edge, deck)
        figures[edge] = {"first": measure.pin_capacitance(record, corner.vdd, edge),
                         "ramp": abs(values["q_ramp"]) / corner.vdd,
                         "run": abs(values["q_run"]) / corner.vdd}
    return figures


@pytest.mark.ngspice
@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_pin_capacitance_against_ngspice_integral(ramp_charges, edge, other):
    mine, theirs = ramp_charges[edge], ramp_charges[other]
    assert mine["first"] == pytest.approx(mine["ramp"], rel=RAMP_CHARGE_TOLERANCE, abs=0)
    assert 2e-15 < mine["first"] < 20e-15

    # The edges differ by more than twice the tolerance here, so a swapped edge fails
    assert abs(mine["ramp"] - theirs["ramp"]) > 2 * RAMP_CHARGE_TOLERANCE * mine["ramp"]
    assert mine["first"] != pytest.approx(theirs["ramp"], rel=RAMP_CHARGE_TOLERANCE, abs=0)


@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_is_less_than_the_whole_run(ramp_charges, edge):
    # The input keeps drawing charge after its ramp, while the output settles
    mine = ramp_charges[edge]
    assert mine["first"] < 0.9 * mine["run"]


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("level", [0, 1])
def test_leakage_against_an_operating_point(setup, tmp_path, level):
    """Power of every source at a DC state, from a plain op deck without the probe."""
    kit, corner, cell, bench = setup
    engine = Engine(kit, build=tmp_path / "engine", jobs=1)
    point = bench.static_point({"A": level}, f"leakage A={level}", False)
    first = bench.static_power(engine.run([point])[0], {"A": level})

    volts = corner.vdd if level else 0.0
    deck = f"""* leakage by op
{supplied(corner)}
va a 0 {volts:g}
xdut y a vdd vss sg13g2_inv_2
.control
set num_threads=1
op
let total = -(v(vdd) * i(vvdd) + v(a) * i(va))
print total
.endc
.end
"""
    second = run_deck(kit, tmp_path / "op", deck)["total"]
    assert first == pytest.approx(second, rel=0.01, abs=0)
    assert first > 0


# ------------------------------------------------------------------------------
# Out-of-swing bump
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_bump_against_a_measured_maximum(setup, tmp_path):
    """Excursion above vdd before a falling output's midpoint, by ngspice's own max."""
    kit, corner, cell, bench = setup
    slew, load = cell.slews[0], cell.loads[0]
    engine = Engine(kit, build=tmp_path / "engine", jobs=1)
    state = next(state for state in arcs.arc_states(cell, cell.arcs[0]) if state.output_edge == "fall")
    drive = ecsm.drive_currents(engine, bench, [state])
    (first,) = ecsm.run_settled(engine, bench, [(state, slew, load, drive[state])])
    half = first["out"][measure.level_key(0.5)]

    full = bench.full_ramp(slew, "rise")
    deck = f"""* bump by max
{supplied(corner)}
va a 0 pulse(0 {corner.vdd:g} 10p {full:g} {full:g} 1 2)
xdut y a vdd vss sg13g2_inv_2
cload y 0 {load:g}
.control
set num_threads=1
tran 1p {half * 1.2:g} 0 1p
meas tran peak max v(y) from=0 to={half:g}
.endc
.end
"""
    second = run_deck(kit, tmp_path / "bump", deck)["peak"] - corner.vdd
    assert first["bump"] == pytest.approx(second, rel=0.02, abs=0), (first["bump"], second)
    assert 0.01 < first["bump"] < 0.3
