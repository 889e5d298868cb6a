# ------------------------------------------------------------------------------
# test_passive.py  Input edges that hold the output: states, records, tables, Liberty
# ------------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from isowave import arcs, ecsm, second
from isowave.kit import CellSpec, InputError, Kit, LibertyFile, PassiveSpec
from isowave.liberty.writer import LibertyWriter
from isowave.measure import MeasureError, internal_energy, reduce_passive

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "isowave.limits.toml"

VDD = 1.2
START, RAMP = 10e-12, 20e-12
T_STOP = 400e-12
LEVELS = (0.2, 0.5, 0.8)


def mux(passive):
    return CellSpec(name="mux", inputs=["A0", "A1", "S"], outputs={"X": "(!S*A0)+(S*A1)"}, arcs=[],
                    leakage_whens=[], slews=[1e-11, 2e-11], loads=[1e-15, 2e-15], passive=passive)


# ------------------------------------------------------------------------------
# States
# ------------------------------------------------------------------------------

def labels(states):
    return [state.label() for state in states]


def test_when_state_holds_the_output():
    cell = mux([])
    assert labels(arcs.passive_states(cell, PassiveSpec("S", "(A0 * A1)"))) == [
        "S:rise>X=1:A01A11", "S:fall>X=1:A01A11"]
    assert labels(arcs.passive_states(cell, PassiveSpec("S", "(!A0 * !A1)"))) == [
        "S:rise>X=0:A00A10", "S:fall>X=0:A00A10"]


def test_default_group_covers_every_state_that_holds_the_output():
    states = arcs.passive_states(mux([]), PassiveSpec("S", None))
    assert labels(states) == ["S:rise>X=0:A00A10", "S:fall>X=0:A00A10", "S:rise>X=1:A01A11", "S:fall>X=1:A01A11"]
    assert all(state.output_edge is None for state in states)
    assert states[0].start_levels() == {"A0": 0, "A1": 0, "S": 0}
    assert states[1].start_levels() == {"A0": 0, "A1": 0, "S": 1}


@pytest.mark.parametrize("spec, message", [
    (PassiveSpec("S", "(A0 * !A1)"), "moves X"),
    (PassiveSpec("S", "(S * A0)"), "names the pin itself"),
    (PassiveSpec("B", None), "not an input"),
    (PassiveSpec("S", "(A0 * !A0)"), "no state"),
])
def test_bad_passive_group_fails(spec, message):
    with pytest.raises(InputError, match=message):
        arcs.passive_states(mux([]), spec)


def test_kit_reads_the_input_pin_groups():
    kit = Kit("ihp-sg13g2")
    cell = kit.shipped(kit.corner("hot125", LIMITS)).cell("sg13g2_mux2_1")
    assert cell.passive == [PassiveSpec("S", "(A0 * A1)"), PassiveSpec("S", "(!A0 * !A1)"), PassiveSpec("S", None)]


def test_input_pin_power_related_to_another_pin_fails(tmp_path):
    kit = Kit("ihp-sg13g2")
    text = kit.shipped(kit.corner("typ25", LIMITS)).path.read_text()
    start = text.index("cell (sg13g2_mux2_1)")
    at = text.index('when : "(A0 * A1)";', text.index("pin (S)", start))
    path = tmp_path / "bad.lib"
    path.write_text(text[:at] + 'related_pin : "A0";\n' + text[at:])
    with pytest.raises(InputError, match="related to A0"):
        LibertyFile(path).cell("sg13g2_mux2_1")


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def held_run(level=1, input_edge="fall", glitch=0.0, end=None, supply_tail=0.0):
    """An input ramp that leaves the output at level, with a glitch of the given height."""
    time = np.linspace(0.0, T_STOP, 40001)
    ramp = np.clip((time - START) / RAMP, 0.0, 1.0)
    vin = VDD * (ramp if input_edge == "rise" else 1.0 - ramp)
    pulse = np.exp(-(((time - START - RAMP) / 5e-12) ** 2))
    vout = VDD * level + (-1 if level else 1) * glitch * pulse
    if end is not None:
        vout = vout + (end - vout[-1]) * (time / T_STOP) ** 8
    ivdd = -1e-4 * pulse - supply_tail
    iin = np.where((time >= START) & (time <= START + RAMP), 1e-16 / RAMP, 0.0)
    return {"time": time, "vin": vin, "vout": vout, "ivdd": ivdd, "iin": iin}


def test_held_record_keeps_charge_crossings_and_excursion():
    record = reduce_passive(held_run(glitch=0.05), VDD, "fall", 1, LEVELS, T_STOP, (START, START + RAMP))
    assert record["settled"] is True
    assert record["out"] == {}
    assert record["in"]["0.5000"] == pytest.approx(START + 0.5 * RAMP, rel=1e-6)
    assert record["bump"] == pytest.approx(0.05, rel=1e-3)
    assert record["q_vdd"] == pytest.approx(1e-4 * 5e-12 * np.sqrt(np.pi), rel=1e-3)


@pytest.mark.parametrize("end, settled", [(VDD * 0.9905, True), (VDD * 0.9895, False)])
def test_held_output_just_inside_and_past_one_percent(end, settled):
    record = reduce_passive(held_run(end=end), VDD, "fall", 1, LEVELS, T_STOP, (START, START + RAMP))
    assert record["settled"] is settled


def test_held_record_that_ends_early_fails():
    columns = held_run()
    short = {name: values[:-2000] for name, values in columns.items()}
    with pytest.raises(MeasureError, match="before the stop time"):
        reduce_passive(short, VDD, "fall", 1, LEVELS, T_STOP, (START, START + RAMP))


def test_held_record_with_a_bad_level_fails():
    with pytest.raises(ValueError):
        reduce_passive(held_run(), VDD, "fall", 2, LEVELS, T_STOP, (START, START + RAMP))


def test_held_energy_charges_no_load():
    record = {"in": {"0.5000": 1e-10}, "t_stop": 4e-10, "q_vdd": 5e-15}
    assert internal_energy(record, VDD, 1e-12, None, (0.0, 0.0)) == pytest.approx(VDD * 5e-15, rel=1e-12)
    assert internal_energy(record, VDD, 1e-12, "rise", (0.0, 0.0)) == pytest.approx(
        VDD * 5e-15 - 1e-12 * VDD ** 2, rel=1e-12)


def test_unknown_output_edge_fails():
    record = {"in": {"0.5000": 1e-10}, "t_stop": 4e-10, "q_vdd": 5e-15}
    with pytest.raises(ValueError):
        internal_energy(record, VDD, 1e-12, "held", (0.0, 0.0))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

class StubBench:
    vdd = 1.0

    @staticmethod
    def static_currents(state):
        return (0.0, 0.0)


def held_record(charge):
    return {"q_vdd": charge, "in": {"0.5000": 0.5e-9}, "t_stop": 1e-9, "bump": 0.001}


@pytest.mark.parametrize("first_larger", [True, False])
def test_default_group_takes_the_larger_energy_per_edge_and_slew(first_larger):
    cell = mux([])
    spec = PassiveSpec("S", None)
    states = arcs.passive_states(cell, spec)
    slews, load = (1e-11, 2e-11), 1e-15
    charges = {}
    for state in states:
        high = (state.level == 1) == first_larger
        charges[state] = {slews[0]: 5e-15 if high else 4e-15, slews[1]: 3e-15 if high else 3.5e-15}
    measured = {(state, slew, load): held_record(charges[state][slew]) for state in states for slew in slews}
    (table,) = ecsm.build_passive(StubBench(), [(spec, states)], measured, slews, load)
    for edge in ("rise", "fall"):
        assert table.energy[edge] == pytest.approx([5e-15, 3.5e-15], rel=1e-12)
    larger = "X=1" if first_larger else "X=0"
    assert larger in table.state["rise"][0] and larger not in table.state["rise"][1]


def test_missing_held_record_fails():
    cell = mux([])
    spec = PassiveSpec("S", "(A0 * A1)")
    states = arcs.passive_states(cell, spec)
    measured = {(states[0], 1e-11, 1e-15): held_record(1e-15)}
    with pytest.raises(KeyError):
        ecsm.build_passive(StubBench(), [(spec, states)], measured, (1e-11,), 1e-15)


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

def test_deck_energy_by_hand():
    # 10 fC from a 1.2 V supply, 1 nA before the input's midpoint at 100 ps and 2 nA after it to 1 ns
    values = {"input_half": 100e-12, "supply_charge": -10e-15, "output_high": 1.21, "output_low": 1.17,
              "start_current": 1e-9, "end_current": 2e-9}
    figures = second.passive_deck_figures(values, 1.2, 1, 1e-9)
    leakage = 1.2 * (1e-9 * 100e-12 + 2e-9 * 900e-12)
    assert figures["energy"] == pytest.approx(12e-15 - leakage, rel=1e-12)
    assert figures["bump"] == pytest.approx(0.03, rel=1e-9)
    low = second.passive_deck_figures(dict(values, output_high=0.02, output_low=-0.01), 1.2, 0, 1e-9)
    assert low["bump"] == pytest.approx(0.02, rel=1e-9)


def test_deck_midpoint_outside_the_run_fails():
    values = {"input_half": 2e-9, "supply_charge": -10e-15, "output_high": 1.2, "output_low": 1.2,
              "start_current": 0.0, "end_current": 0.0}
    with pytest.raises(second.SecondError):
        second.passive_deck_figures(values, 1.2, 1, 1e-9)


def test_deck_without_a_value_fails():
    text = "input_half = 1e-10\nsupply_charge = -1e-14\noutput_high = 1.2\noutput_low = 1.19\nstart_current = 0\n"
    with pytest.raises(second.SecondError, match="end_current"):
        second.read_measures(text, second.PASSIVE_MEASURES)


def passive_tables(value):
    index = [1e-11, 3e-11]
    return {("S", None): {"rise": (index, [value, value]), "fall": (index, [value, value])}}


@pytest.mark.parametrize("first_larger", [True, False])
@pytest.mark.parametrize("offset, passes", [(0.249e-15, True), (0.251e-15, False), (-0.251e-15, False)])
def test_written_table_against_the_worst_deck_state(first_larger, offset, passes):
    spec = PassiveSpec("S", None)
    states = arcs.passive_states(mux([]), spec)
    deck = {state: {"energy": 5e-15 if (state.level == 1) == first_larger else 4e-15} for state in states}
    rows = second.passive_table_rows([(spec, states)], passive_tables(5e-15 + offset), deck, 2e-11)
    assert len(rows) == 2
    assert all((row["ratio"] <= 1.0) is passes for row in rows)


def test_missing_written_group_fails():
    spec = PassiveSpec("S", "(A0 * A1)")
    states = arcs.passive_states(mux([]), spec)
    deck = {state: {"energy": 1e-15} for state in states}
    with pytest.raises(second.SecondError, match="no internal_power"):
        second.passive_table_rows([(spec, states)], passive_tables(1e-15), deck, 2e-11)


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def test_written_groups_read_back(tmp_path):
    kit = Kit("ihp-sg13g2")
    corner = kit.corner("hot125", LIMITS)
    shipped = kit.shipped(corner).cell("sg13g2_mux2_1")
    grid = ecsm.Grid((1e-11, 2e-11), (1e-15, 2e-15))
    passive = []
    for number, spec in enumerate(shipped.passive):
        passive.append(ecsm.PassiveTables(spec, 1e-15, energy={"rise": [-1e-16 * (number + 1), -2e-16],
                                                               "fall": [5e-15, 4e-15 + number * 1e-16]}))
    caps = {pin: {"rise": (2e-15, 1e-15, 3e-15), "fall": (2e-15, 1e-15, 3e-15)} for pin in shipped.inputs}
    result = ecsm.CellResult(shipped, corner, grid, [], caps, [("!S", 1e-9)], [], [], 0, passive=passive)
    path = tmp_path / "mux.lib"
    LibertyWriter(corner, kit.shipped(corner).header, "test").write(path, [result], {shipped.name: 18.144})
    found = second.read_passive_tables(LibertyFile(path), shipped.name)
    assert sorted(found, key=str) == sorted([("S", "(A0 * A1)"), ("S", "(!A0 * !A1)"), ("S", None)], key=str)
    index, values = found[("S", "(!A0 * !A1)")]["rise"]
    assert index == pytest.approx([1e-11, 2e-11], rel=1e-9)
    assert values == pytest.approx([-2e-16, -2e-16], rel=1e-6)
    assert found[("S", None)]["fall"][1] == pytest.approx([5e-15, 4.2e-15], rel=1e-6)


def test_written_groups_leave_out_the_group_without_when():
    cell = mux([PassiveSpec("S", "(A0 * A1)"), PassiveSpec("S", None), PassiveSpec("S", "(!A0 * !A1)")])
    groups = arcs.held_groups(cell)
    assert [spec.when for spec, _ in groups] == ["(A0 * A1)", "(!A0 * !A1)"]
    assert [len(states) for _, states in groups] == [2, 2]


# ------------------------------------------------------------------------------
# mux2_1 at hot125 on a small grid, through OpenSTA
# ------------------------------------------------------------------------------

def test_held_groups_of_mux2_carry_energy(mux2_library):
    result = mux2_library["result"]
    assert [tables.spec.when for tables in result.passive] == ["(A0 * A1)", "(!A0 * !A1)"]
    for tables in result.passive:
        # S falling turns the inner inverter's output up from the supply
        assert all(value > 1e-15 for value in tables.energy["fall"])
        assert all(rise + fall > 1e-15 for rise, fall in zip(tables.energy["rise"], tables.energy["fall"]))
        assert tables.bump < 0.05 * mux2_library["corner"].vdd


@pytest.mark.parametrize("level, when", [(1, "(A0 * A1)"), (0, "(!A0 * !A1)")])
def test_opensta_charges_an_s_toggle_that_holds_x(mux2_library, level, when):
    # S toggles 0.1 times a ns; X holds, so the internal power is the input pin's
    # table at the input slew, the mean of its rise and fall, times that rate
    from isowave.views import opensta_held_power
    result = mux2_library["result"]
    tables = next(tables for tables in result.passive if tables.spec.when == when)
    power = opensta_held_power(mux2_library["lib"], level, 0.0186)
    per_edge = 0.5 * (tables.energy["rise"][0] + tables.energy["fall"][0])
    assert power["internal"] == pytest.approx(per_edge * 0.1e9, rel=2e-3)
    assert power["switching"] == 0.0


def test_opensta_power_of_a_missing_library_fails(tmp_path):
    from isowave.views import ViewError, opensta_held_power
    with pytest.raises(ViewError, match="not found"):
        opensta_held_power(tmp_path / "absent.lib", 1, 0.0186)


def test_opensta_power_of_a_library_without_mux2_fails(small_library):
    from isowave.views import ViewError, opensta_held_power
    with pytest.raises(ViewError):
        opensta_held_power(small_library["lib"], 1, 0.0186)
