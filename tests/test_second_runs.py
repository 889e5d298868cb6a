# ------------------------------------------------------------------------------
# test_second_runs.py  Pin capacitance, leakage and bump by second benches
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess

import pytest

from isowave import arcs, ecsm, measure
from isowave.spice.run import Engine

CHARGE_CURRENT = 1e-6            # 1 uA into the pin, so a few fF takes some ns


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

@pytest.mark.ngspice
def test_pin_capacitance_against_constant_current_charging(setup, tmp_path):
    """A constant current into the pin takes C vdd / I to cross the swing."""
    kit, corner, cell, bench = setup
    engine = Engine(kit, build=tmp_path / "engine", jobs=1)
    states = arcs.arc_states(cell, cell.arcs[0])
    drive = ecsm.drive_currents(engine, bench, states)
    jobs = [(state, cell.slews[2], cell.loads[0], drive[state]) for state in states]
    records = dict(zip([state.input_edge for state in states], ecsm.run_settled(engine, bench, jobs)))

    deck = f"""* pin charge by constant current
.lib cornerMOSlv.lib {corner.model_section}
.include sg13g2_stdcell.spice
.temp {corner.temp:g}
vvdd vdd 0 {corner.vdd:g}
vvss vss 0 0
iin 0 a pwl(0 0 1n 0 1.001n {CHARGE_CURRENT:g})
* Gate leakage lifts a node with no DC path, so a 1 GOhm path holds it near 0 V
rbias a 0 1e9
xdut y a vdd vss sg13g2_inv_2
cload y 0 {cell.loads[0]:g}
.control
set num_threads=1
tran 1p 40n
meas tran t_low when v(a)={0.05 * corner.vdd:g} rise=1
meas tran t_high when v(a)={0.95 * corner.vdd:g} rise=1
.endc
.end
"""
    values = run_deck(kit, tmp_path / "charge", deck)
    second = CHARGE_CURRENT * (values["t_high"] - values["t_low"]) / (0.9 * corner.vdd)
    first = measure.pin_capacitance(records["rise"], corner.vdd)

    # Both count the charge of the whole swing, the output's Miller part included
    assert first == pytest.approx(second, rel=0.10)
    assert 2e-15 < first < 20e-15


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
.lib cornerMOSlv.lib {corner.model_section}
.include sg13g2_stdcell.spice
.temp {corner.temp:g}
vvdd vdd 0 {corner.vdd:g}
vvss vss 0 0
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
    assert first == pytest.approx(second, rel=0.01)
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
.lib cornerMOSlv.lib {corner.model_section}
.include sg13g2_stdcell.spice
.temp {corner.temp:g}
.option reltol=1e-4
vvdd vdd 0 {corner.vdd:g}
vvss vss 0 0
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
    assert first["bump"] == pytest.approx(second, rel=0.02), (first["bump"], second)
    assert 0.01 < first["bump"] < 0.3
