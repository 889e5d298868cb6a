# ------------------------------------------------------------------------------
# test_drive.py  Drive macromodel: subcircuit, charge sources and gates
# ------------------------------------------------------------------------------
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from isowave.drive import check, dc, model, subckt
from isowave.drive import stage as taps
from isowave.drive.pwl import PwlCurve
from isowave.kit import InputError
from isowave.spice.run import Engine, RunError

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "isowave.limits.toml"
VDD = 1.08
FF = 1e-15
LEVELS = (-0.108, 0.0, 0.45, 1.08, 1.188)
INPUTS = (None, 0.0, 0.45, 1.08, None)
BENCHES = {"quiet": "reflectometry, 50 ohm line", "curves": "stage DC sweeps on supply taps",
           "capacitance": ".ac of node and gate at the sweep's biases"}
STEP = subckt.CHARGE_STEP * VDD
FREQUENCY = 1e8

# Miller table with a knot every 0.2 V, so a charge step can hold one
MILLER_X = np.linspace(-1.4, 1.4, 15)
MILLER_FF = 0.15 + 0.1 * (MILLER_X / 1.4) ** 2 + 0.03 * MILLER_X


# ------------------------------------------------------------------------------
# Hand-built model
# ------------------------------------------------------------------------------

def curve_of(x, y):
    return PwlCurve(x=tuple(x), y=tuple(y), scale=max(abs(value) for value in y), fit_error=0.0,
                    held_out_error=0.0, held_out_fraction=0.0, passed=True, breakpoints=len(x))


def down_curve(k):
    """Pull-down of level k on node - VSS; every level differs at every corner."""
    x = (-0.13, 0.21 + 0.03 * k, 0.62 + 0.05 * k, 1.31)
    y = (-0.2, 1.0 + 0.1 * k, 1.5 + 0.07 * k, 1.8 + 0.05 * k)
    return curve_of(x, [1e-4 * (k + 0.5) * value for value in y])


def up_curve(k):
    """Pull-up of level k on VDD - node, strongest at the lowest gate."""
    x = (-0.13, 0.18 + 0.04 * k, 0.69 + 0.02 * k, 1.31)
    y = (-0.25, 0.9 + 0.08 * k, 1.35 + 0.06 * k, 1.7 + 0.03 * k)
    return curve_of(x, [1e-4 * (5.5 - k) * value for value in y])


def capacitor(name, plus, minus, x, femtofarads):
    return subckt.Capacitor(name, plus, minus, [float(value) for value in x],
                            [float(value) * FF for value in femtofarads])


def line(x, at_zero, slope):
    return [at_zero + slope * value for value in x]


def value_of(table, volts):
    """Value in fF of a linear hand table."""
    return table[1] + table[2] * volts


# linear tables in fF, straight through every rest and bias that the tests read
RAIL_VDD = ((-1.45, 0.35), 1.2, 0.3)
RAIL_VSS = ((-0.35, 1.45), 0.7, -0.25)
PIN_VDD = ((-1.45, 0.35), 0.9, 0.1)
PIN_VSS = ((-0.35, 1.45), 1.1, -0.2)


def node_capacitors(prefix):
    return [capacitor(f"{prefix}_vdd", "node", "vdd", RAIL_VDD[0], line(*RAIL_VDD)),
            capacitor(f"{prefix}_vss", "node", "vss", RAIL_VSS[0], line(*RAIL_VSS)),
            capacitor("miller", "gate", "node", MILLER_X, MILLER_FF)]


def pin_capacitors():
    return [capacitor("pin_vdd", "pin", "vdd", PIN_VDD[0], line(*PIN_VDD)),
            capacitor("pin_vss", "pin", "vss", PIN_VSS[0], line(*PIN_VSS))]


def hand_stage(node, gate, capacitors):
    return subckt.Stage(node, gate, list(LEVELS), list(INPUTS), [up_curve(k) for k in range(len(LEVELS))],
                        [down_curve(k) for k in range(len(LEVELS))], capacitors)


def hand_model(cell="sg13g2_inv_2", corner="hot125", extrapolated=False, benches=None):
    if cell == "sg13g2_buf_8":
        stages = [hand_stage("net1", "A", node_capacitors("node") + pin_capacitors()),
                  hand_stage("X", "net1", node_capacitors("output"))]
        output, default = "X", [subckt.Quiet(0, 0, 260.0, 8.0 * FF), subckt.Quiet(1, 1, 240.0, 9.0 * FF)]
    else:
        stages = [hand_stage("Y", "A", node_capacitors("output") + pin_capacitors())]
        output, default = "Y", [subckt.Quiet(0, 1, 900.0, 3.0 * FF), subckt.Quiet(1, 0, 1100.0, 2.2 * FF)]
    edges = {"rise": subckt.EdgeFit("rise", "fall", 2e-12, "lag fit on 18 grid transients"),
             "fall": subckt.EdgeFit("fall", "rise", 3e-12, "lag fit on 18 grid transients")}
    return subckt.DriveModel(
        cell=cell, corner=corner, extrapolated=extrapolated, vdd=VDD, ports=[output, "A", "VDD", "VSS"],
        related_pin="A", output=output, stages=stages, quiet=default,
        edges=edges, benches=dict(BENCHES if benches is None else benches))


def run_deck(kit, folder, lines):
    (folder / "deck.sp").write_text("\n".join(lines + [".end", ""]))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(),
                   capture_output=True, check=True, timeout=60)


def capacitor_lines(text, name):
    """The four lines of one written charge source, and the copies of the nets it reads."""
    words = {f"{kind}_{name}" for kind in ("bq", "cq", "vq", "fq")}
    found = [entry for entry in text.splitlines() if entry.split()[:1] and entry.split()[0] in words]
    assert len(found) == 4
    reads = re.search(r"pwl\(v\((\d+),(\d+)\)", found[0]).groups()
    copies = [entry for entry in text.splitlines() if entry.startswith("vread_") and entry.split()[1] in reads]
    assert len(copies) == 2
    return copies + found


def written_charges(text):
    """Charge breakpoints of every written capacitor, by name."""
    found = {}
    for entry in text.splitlines():
        match = re.match(r"bq_(\S+) \S+ 0 v = pwl\(v\([^)]*\), (.*)\)$", entry)
        if match:
            numbers = [float(value) for value in match.group(2).split(",")]
            found[match.group(1)] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return found


def check_row(ratio, state="A rise", figure="delay"):
    return {"state": state, "figure": figure, "ratio": ratio, "error": ratio * 2e-12,
            "error_pct": ratio * 5.0, "slew": 1e-11, "load": 1e-15}


def drive_result(checks, gates=None):
    return model.DriveResult(hand_model(), SimpleNamespace(name="hot125"), SimpleNamespace(name="sg13g2_inv_2"),
                             [], {}, {}, {"bound_hits": []}, checks=checks, gates=gates or {})


# ------------------------------------------------------------------------------
# Stages of the kit netlist
# ------------------------------------------------------------------------------

def test_inverter_has_one_stage(setup):
    kit, corner, cell, _ = setup
    assert dc.stages(kit, cell, "Y") == [("Y", "A")]


def test_buffer_has_two_stages(setup):
    kit, corner, _, _ = setup
    cell = kit.shipped(corner).cell("sg13g2_buf_8")
    assert dc.stages(kit, cell, "X") == [("net1", "A"), ("X", "net1")]


def test_two_input_stage_is_refused(setup):
    kit, corner, _, _ = setup
    cell = kit.shipped(corner).cell("sg13g2_nand2_1")
    with pytest.raises(InputError, match=r"\['A', 'B'\]"):
        dc.stages(kit, cell, "Y")


def test_probe_names(setup):
    _, _, cell, _ = setup
    assert dc.probe(cell, "net1") == "xdut.net1"
    assert dc.probe(cell, "Y") == "y"
    assert dc.probe(cell, "A") == "a"


# ------------------------------------------------------------------------------
# Levels along the transfer
# ------------------------------------------------------------------------------

def tanh_transfer(points=601):
    inputs = np.linspace(0.0, VDD, points)
    outputs = VDD / 2 * (1 - np.tanh((inputs - VDD / 2) / 0.03))
    return inputs, inputs.copy(), outputs


def test_levels_keep_both_ends():
    inputs, gates, outputs = tanh_transfer()
    levels = dc.choose_levels(inputs, gates, outputs, VDD)
    assert levels[0] == inputs[0] and levels[-1] == inputs[-1]
    assert np.all(np.diff(levels) > 0)


def test_levels_are_denser_where_the_output_moves():
    levels = np.array(dc.choose_levels(*tanh_transfer(), VDD))
    steps = np.diff(levels)
    middle = steps[np.argmin(np.abs(levels[:-1] - VDD / 2))]
    assert middle < steps[0] / 4 and middle < steps[-1] / 4


def test_flat_transfer_raises():
    inputs, gates, _ = tanh_transfer()
    with pytest.raises(RunError, match="never switches"):
        dc.choose_levels(inputs, gates, np.full(inputs.size, 0.7 * VDD), VDD)


@pytest.mark.parametrize("column", [0, 1, 2])
def test_nan_transfer_raises(column):
    columns = list(tanh_transfer())
    columns[column][300] = np.nan
    with pytest.raises(RunError):
        dc.choose_levels(*columns, VDD)


@pytest.mark.parametrize("columns", [
    ([0.0, 1.0], [0.0, 1.0], [VDD, 0.0]),
    ([0.0, 0.5, 1.0], [0.0, 0.5, 1.0], [VDD, 0.0]),
])
def test_short_transfer_raises(columns):
    with pytest.raises(RunError, match="short"):
        dc.choose_levels(*columns, VDD)


# ------------------------------------------------------------------------------
# Window of a stage sweep
# ------------------------------------------------------------------------------

WINDOW_BENCH = SimpleNamespace(cell=SimpleNamespace(name="sg13g2_inv_2"), node="Y", vdd=VDD)


def sweep_record(low, high, points=41):
    output = np.linspace(low, high, points)
    injected = 1e-3 * output
    return {"output": list(output), "injected": list(injected), "up": list(-0.4 * injected),
            "down": list(0.6 * injected)}


@pytest.mark.parametrize("low, high", [(-0.2, 1.1), (0.05, 1.4), (-0.107, 1.4), (-0.2, 1.187)])
def test_window_not_passing_a_rail_raises(low, high):
    with pytest.raises(RunError, match=r"never passes -0\.108 V and 1\.19 V"):
        taps._window(WINDOW_BENCH, 0.5, sweep_record(low, high))


def test_window_just_past_both_rails_passes():
    voltage, _, inside = taps._window(WINDOW_BENCH, 0.5, sweep_record(-0.109, 1.189))
    assert inside.sum() == voltage.size - 2


def test_window_keeps_samples_inside():
    voltage, columns, inside = taps._window(WINDOW_BENCH, 0.5, sweep_record(-0.2, 1.4))
    assert voltage.size == inside.size == 41 and all(column.size == 41 for column in columns)
    assert np.all(voltage[inside] >= -0.108) and np.all(voltage[inside] <= 1.188)
    assert np.all((voltage[~inside] < -0.108) | (voltage[~inside] > 1.188))
    assert 0 < inside.sum() < 41


def garbled(name, value):
    record = sweep_record(-0.2, 1.4)
    record[name] = [value] + record[name][1:]
    return record


@pytest.mark.parametrize("record", [
    sweep_record(-0.2, 1.4, points=7),
    garbled("output", np.nan),
    garbled("injected", np.inf),
    garbled("up", np.nan),
    garbled("down", -np.inf),
])
def test_garbled_window_raises(record):
    with pytest.raises(RunError, match="short or not finite"):
        taps._window(WINDOW_BENCH, 0.5, record)


# ------------------------------------------------------------------------------
# Slope at the rail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("resistance", [750.0, 1250.0])
def test_rail_slope_of_a_resistor(resistance):
    voltage = np.linspace(-0.1, 0.1, 41)
    assert model._sample_slope(voltage, voltage / resistance, 0.0108) == pytest.approx(1 / resistance, rel=1e-9)


@pytest.mark.parametrize("half_width, enough", [(0.0089, False), (0.0091, True)])
def test_rail_slope_needs_four_samples(half_width, enough):
    # samples 1 mV off a 5 mV grid: three lie within 8.9 mV of zero, four within 9.1 mV
    voltage = np.arange(-20, 21) * 0.005 + 0.001
    if enough:
        assert model._sample_slope(voltage, voltage / 1e3, half_width) == pytest.approx(1e-3, rel=1e-9)
    else:
        with pytest.raises(RunError, match="too few sweep samples"):
            model._sample_slope(voltage, voltage / 1e3, half_width)


# ------------------------------------------------------------------------------
# Pull-up and pull-down sources
# ------------------------------------------------------------------------------

def hat_weights(argument, points):
    """Weight of each level at argument: linear between neighbours, flat past the ends."""
    points = np.asarray(points, dtype=float)
    order = np.argsort(points)
    weights = np.zeros(points.size)
    for rank, k in enumerate(order):
        weights[k] = np.interp(argument, points[order], np.eye(points.size)[rank])
    return weights


def inside(curve, volts):
    assert curve.x[0] < volts < curve.x[-1]
    return float(np.interp(volts, curve.x, curve.y))


def output_current(gate, node, supply):
    """Current into the output: the pull-up on VDD - gate and VDD - node, less the pull-down
    on gate and node."""
    up = hat_weights(supply - gate, [VDD - level for level in LEVELS])
    down = hat_weights(gate, LEVELS)
    return (sum(weight * inside(up_curve(k), supply - node) for k, weight in enumerate(up))
            - sum(weight * inside(down_curve(k), node) for k, weight in enumerate(down)))


CURRENT_POINTS = [
    (0.3, 0.41),                 # off the levels and every breakpoint
    (0.7, 0.93),
    (1.13, 1.2),                 # last gate interval, last pull-down segment
    (-0.05, -0.1),               # first gate interval, last pull-up segment
    (0.45, 0.77),                # on a level
]
SUPPLIES = (VDD, 1.1 * VDD)


@pytest.mark.ngspice
def test_output_current_of_the_tables_by_hand(setup, tmp_path):
    kit = setup[0]
    lines = ["* pull-up and pull-down check", subckt.subcircuit(hand_model())]
    names = []
    for side, supply in enumerate(SUPPLIES):
        lines.append(f"vvdd{side} vdd{side} 0 {supply:.9g}")
        for number, (gate, node) in enumerate(CURRENT_POINTS):
            tag = f"{side}_{number}"
            lines += [f"va{tag} a{tag} 0 dc {gate}", f"vy{tag} y{tag} 0 dc {node}",
                      f"x{tag} y{tag} a{tag} vdd{side} 0 sg13g2_inv_2"]
            names.append(f"i(vy{tag})")
    run_deck(kit, tmp_path, lines + [".control", "op", f"wrdata current.txt {' '.join(names)}", ".endc"])

    # The current into the output leaves through its source, in at the plus end
    got = np.loadtxt(tmp_path / "current.txt", ndmin=2)[0, 1::2].reshape(len(SUPPLIES), -1)
    for side, supply in enumerate(SUPPLIES):
        wanted = [output_current(gate, node, supply) for gate, node in CURRENT_POINTS]
        assert got[side] == pytest.approx(wanted, rel=1e-6, abs=1e-12)

    # A pull-up table in absolute volts would give the corner's currents at 1.1 vdd too
    fixed = np.array([output_current(gate, node, VDD) for gate, node in CURRENT_POINTS])
    assert np.all(np.abs(got[1] - fixed) > 1e-3 * np.max(np.abs(fixed)))


# ------------------------------------------------------------------------------
# Charge sources
# ------------------------------------------------------------------------------

def integral(x, femtofarads, low, high, factor=None):
    """Charge in fC of a table between two branch voltages, by the trapezoid rule on a
    grid much finer than any of its pieces."""
    volts = np.linspace(low, high, 200001)
    values = np.interp(volts, x, femtofarads)
    if factor is not None:
        values = values * factor(volts)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(volts)))


def segment_of(volts):
    """Charge breakpoints either side of a branch voltage: odd multiples of half a step."""
    below = (np.floor(volts / STEP - 0.5) + 0.5) * STEP
    return below, below + STEP


def rounding(x, femtofarads, low, high, span=STEP, factor=None):
    """Error in fF of a step's capacitance, or with span=1 of the charge between two
    breakpoints, from charges written to six digits, each within 5e-6 of itself."""
    charges = [abs(integral(x, femtofarads, 0.0, end, factor)) for end in (low, high)]
    return 5e-6 * sum(charges) / span


def ac_capacitances(kit, folder, lines, source, biases):
    """Capacitance seen by source at each bias, from one .ac point a bias."""
    control = []
    for number, bias in enumerate(biases):
        control += [f"alter {source} dc = {bias:.9g}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"let c = real(-imag(i({source})) / (2 * pi * frequency))", f"wrdata ac{number}.txt c"]
    run_deck(kit, folder, lines + [".control"] + control + [".endc"])
    return [float(np.loadtxt(folder / f"ac{number}.txt", ndmin=2)[0, 1]) * 1e15 for number in range(len(biases))]


@pytest.mark.ngspice
def test_charge_source_capacitance_at_a_bias(setup, tmp_path):
    kit = setup[0]
    lines = ["* one written capacitor", *capacitor_lines(subckt.subcircuit(hand_model()), "miller1"),
             "va a 0 dc 0 ac 1", "vy y 0 dc 0"]

    # The charge is linear across each step of 0.05 vdd, so .ac reads the table's mean
    # over the step that holds the bias. At 0.27 V the table is linear over that step and
    # the mean is its value there; at 0.61 V the step holds the knot at 0.6 V, and the
    # step error is at most the table's largest slope in the step times the step.
    got = ac_capacitances(kit, tmp_path, lines, "va", (0.27, 0.61))
    for bias, value in zip((0.27, 0.61), got):
        low, high = segment_of(bias)
        mean = integral(MILLER_X, MILLER_FF, low, high) / STEP
        assert value == pytest.approx(mean, abs=rounding(MILLER_X, MILLER_FF, low, high))
    table = np.interp((0.27, 0.61), MILLER_X, MILLER_FF)
    assert got[0] == pytest.approx(table[0], abs=rounding(MILLER_X, MILLER_FF, *segment_of(0.27)))
    low, high = segment_of(0.61)
    pieces = (MILLER_X[1:] > low) & (MILLER_X[:-1] < high)
    assert np.count_nonzero(pieces) == 2
    slope = np.max(np.abs(np.diff(MILLER_FF) / np.diff(MILLER_X))[pieces])
    assert abs(got[1] - table[1]) <= slope * STEP
    assert abs(got[1] - table[1]) > 10 * rounding(MILLER_X, MILLER_FF, *segment_of(0.61))


@pytest.mark.ngspice
def test_charge_source_draws_the_table_integral(setup, tmp_path):
    kit = setup[0]
    low, high = -18.5 * STEP, 20.5 * STEP
    lines = ["* one written capacitor on a ramp", *capacitor_lines(subckt.subcircuit(hand_model()), "miller1"),
             f"va a 0 pwl(0 {low:.9g} 0.1n {low:.9g} 1.1n {high:.9g} 1.2n {high:.9g})", "vy y 0 dc 0",
             ".control", "tran 0.1p 1.2n 0 0.1p", "meas tran drawn integ i(va) from=0 to=1.2n",
             "echo $&drawn > drawn.txt", ".endc"]
    run_deck(kit, tmp_path, lines)

    # The ramp ends on charge breakpoints, so the written charge errs by its six digits
    # only. The time integration adds an error that falls with the step, under 1e-5 of
    # the charge at 0.1 ps.
    drawn = -float((tmp_path / "drawn.txt").read_text()) * 1e15
    wanted = integral(MILLER_X, MILLER_FF, low, high)
    assert drawn == pytest.approx(wanted, abs=rounding(MILLER_X, MILLER_FF, low, high, span=1.0) + 1e-5 * wanted)


def factors_by_hand(built):
    """(output volts, factor) of each quiet state of the one-stage hand model."""
    found = []
    for quiet in built.quiet:
        node, gate = VDD * quiet.output, VDD * quiet.level
        rails = value_of(RAIL_VDD, node - VDD) + value_of(RAIL_VSS, node)
        miller = np.interp(gate - node, MILLER_X, MILLER_FF)
        found.append((node, (quiet.capacitance / FF - miller) / rails))
    return sorted(found)


def test_output_factors_by_hand():
    built = hand_model()
    got = subckt.output_factors(built)
    wanted = factors_by_hand(built)
    assert [volts for volts, _ in got] == [0.0, VDD]
    assert [value for _, value in got] == pytest.approx([value for _, value in wanted], rel=1e-12)
    assert abs(got[0][1] - got[1][1]) > 0.2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_output_factors_follow_their_own_state(order):
    built = hand_model()
    built.quiet = [built.quiet[index] for index in order]
    assert subckt.output_factors(built) == subckt.output_factors(hand_model())


def test_output_factor_interpolates_between_the_rests():
    built = hand_model()
    (low, f_low), (high, f_high) = factors_by_hand(built)
    entry = next(item for item in built.stages[0].capacitors if item.name == "output_vss")
    volts, charge = subckt.charge_points(entry, VDD, subckt.output_factors(built))

    # Over each step the factor and table are linear, so the step's mean is their product at
    # its centre plus the product of their slopes times step squared over 12
    slope = (f_high - f_low) / (high - low)
    for centre in (0.25 * VDD, 0.5 * VDD, 0.75 * VDD):
        k = int(np.searchsorted(volts, centre))
        assert volts[k - 1] < centre < volts[k]
        factor = f_low + slope * (centre - low)
        table = value_of(RAIL_VSS, centre)
        mean = table * factor + RAIL_VSS[2] * slope * STEP ** 2 / 12
        assert (charge[k] - charge[k - 1]) / STEP == pytest.approx(mean, rel=2e-5)


@pytest.mark.ngspice
def test_output_capacitors_take_the_factor_at_the_output(setup, tmp_path):
    kit = setup[0]
    built = hand_model()
    text = subckt.subcircuit(built)
    (low, f_low), (high, f_high) = factors_by_hand(built)

    def factor(output):
        return np.interp(output, (low, high), (f_low, f_high))

    # output_vdd sits on the output less VDD, so its factor is read a vdd higher
    cases = [("output_vss1", RAIL_VSS, 0.5 * VDD, 0.0, factor),
             ("output_vdd1", RAIL_VDD, -0.75 * VDD, VDD, lambda volts: factor(volts + VDD))]
    for number, (name, table, branch, offset, scaled) in enumerate(cases):
        folder = tmp_path / name
        folder.mkdir()
        lines = [f"* {name} alone", *capacitor_lines(text, name), "vvdd vdd 0 dc 0", "vvss vss 0 dc 0",
                 "vy y 0 dc 0 ac 1"]
        got = ac_capacitances(kit, folder, lines, "vy", [branch])[0]
        start, stop = segment_of(branch)
        mean = integral(table[0], line(*table), start, stop, scaled) / STEP
        assert got == pytest.approx(mean, abs=rounding(table[0], line(*table), start, stop, factor=scaled))
        assert got == pytest.approx(value_of(table, branch) * scaled(branch), rel=1e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("level", [0, 1])
def test_written_output_capacitance_at_rest_is_the_reflection(setup, tmp_path, level):
    kit = setup[0]
    built = hand_model()
    quiet = next(entry for entry in built.quiet if entry.level == level)
    lines = ["* output at rest", subckt.subcircuit(built), f"vvdd vdd 0 {VDD}", f"va a 0 dc {VDD * level}",
             f"vy y 0 dc {VDD * quiet.output} ac 1", "x1 y a vdd 0 sg13g2_inv_2"]
    got = ac_capacitances(kit, tmp_path, lines, "vy", [VDD * quiet.output])[0]

    # Each capacitor reads its mean over the step about its branch voltage
    (low, f_low), (high, f_high) = factors_by_hand(built)

    def factor(output):
        return np.interp(output, (low, high), (f_low, f_high))

    node, gate = VDD * quiet.output, VDD * quiet.level
    parts = [(RAIL_VDD[0], line(*RAIL_VDD), node - VDD, lambda volts: factor(volts + VDD)),
             (RAIL_VSS[0], line(*RAIL_VSS), node, factor),
             (MILLER_X, MILLER_FF, gate - node, None)]
    wanted = error = 0.0
    for x, femtofarads, branch, scaled in parts:
        start, stop = segment_of(branch)
        wanted += integral(x, femtofarads, start, stop, scaled) / STEP
        error += rounding(x, femtofarads, start, stop, factor=scaled)
    assert got == pytest.approx(wanted, abs=error)

    # The factor is flat past the rest, so the rail capacitors average a kinked factor over
    # the step there, and the model's capacitance at rest is off the reflection's by up to
    # the factor's slope times an eighth of a step
    rails = quiet.capacitance / FF - np.interp(gate - node, MILLER_X, MILLER_FF)
    step_error = rails * abs(f_high - f_low) / VDD / min(f_low, f_high) * STEP / 8
    assert abs(got - quiet.capacitance / FF) <= step_error + error


# ------------------------------------------------------------------------------
# DC playback against the transistors
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_one_level_model_matches_transistor_sweep(setup, tmp_path):
    kit, corner, cell, _ = setup
    bench = taps.StageBench(kit, corner, cell, "Y", "A", "A")
    engine = Engine(kit, build=tmp_path / "build", jobs=1)
    sweep = taps.sweeps(engine, bench, [corner.vdd], 3e-3, "playback")[0]
    (up,), (down,) = model.stage_curves([sweep], model.fitted_curves([sweep], corner.vdd, "playback"), corner.vdd, {},
                                         "playback")
    built = hand_model()
    built.stages[0] = subckt.Stage("Y", "A", [corner.vdd], [corner.vdd], [up], [down],
                                   built.stages[0].capacitors)

    # The sweep is run again on the model, a little past both ends of the injected current
    injected = sweep.down - sweep.up
    margin = 0.02 * np.ptp(injected)
    start, stop = injected.min() - margin, injected.max() + margin
    lines = ["* playback", subckt.subcircuit(built), f"vvdd vdd 0 {corner.vdd}", f"va a 0 dc {corner.vdd}",
             "iout 0 y dc 0", "x1 y a vdd 0 sg13g2_inv_2", ".control",
             f"dc iout {start:.9e} {stop:.9e} {(stop - start) / 3000:.9e}", "wrdata playback.txt v(y)", ".endc"]
    run_deck(kit, tmp_path, lines)
    data = np.loadtxt(tmp_path / "playback.txt", ndmin=2)
    order = np.argsort(data[:, 1])
    voltage, current = data[order, 1], data[order, 0]

    # Each curve errs by at most its fit or held-out error at any sample
    assert voltage[0] < sweep.voltage.min() and sweep.voltage.max() < voltage[-1]
    error = np.interp(sweep.voltage, voltage, current) - injected
    bound = max(up.fit_error, up.held_out_error) + max(down.fit_error, down.held_out_error)
    assert np.max(np.abs(error)) <= bound + taps.KCL_TOLERANCE * sweep.scale
    assert bound <= 0.02 * sweep.scale


# ------------------------------------------------------------------------------
# Values and the subcircuit text
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["sg13g2_inv_2", "sg13g2_buf_8"])
def test_values_round_trip(cell):
    built = hand_model(cell)
    record = json.loads(json.dumps(subckt.values(built)))
    assert subckt.from_values(record) == built
    assert subckt.subcircuit(subckt.from_values(record)) == subckt.subcircuit(built)


def by_name(text):
    """The subcircuit with each numbered copy that an expression reads put back as its net."""
    copies = dict(re.findall(r"^vread_\S+ (\d+) (\S+) 0$", text, flags=re.MULTILINE))
    assert copies
    return re.sub(r"v\(([^()]*)\)",
                  lambda match: f"v({','.join(copies[part] for part in match.group(1).split(','))})", text)


def test_buffer_stages_are_chained():
    text = by_name(subckt.subcircuit(hand_model("sg13g2_buf_8")))
    assert "bup1 VDD stage1 i = 0" in text and "bdown1 stage1 VSS i = 0" in text
    assert "bup2 VDD X i = 0" in text and "bdown2 X VSS i = 0" in text
    assert "+ + (v(VDD,stage1) < " in text and "+ + (v(stage1,VSS) < " in text
    assert "fq_miller1 a stage1 vq_miller1 1" in text and "fq_miller2 stage1 X vq_miller2 1" in text
    assert "fq_pin_vdd1 a VDD vq_pin_vdd1 1" in text and "fq_output_vss2 X VSS vq_output_vss2 1" in text


@pytest.mark.parametrize("change", [
    lambda record: record.pop("stages"),
    lambda record: record.update(stages=5),
    lambda record: record.update(quiet="1000 ohm"),
    lambda record: record["quiet"][0].pop("capacitance"),
    lambda record: record.update(vdd="high"),
    lambda record: record.update(edges=["rise", "fall"]),
    lambda record: record["stages"][0]["levels"][0].pop("up"),
    lambda record: record["stages"][0]["capacitors"][0].pop("x"),
])
def test_garbled_values_raise(change):
    record = json.loads(json.dumps(subckt.values(hand_model())))
    change(record)
    with pytest.raises(ValueError):
        subckt.from_values(record)


@pytest.mark.parametrize("text", ["{not json", '{"cell": "sg13g2_inv_2"}', "[]"])
def test_subckt_main_refuses_bad_values(tmp_path, text):
    path = tmp_path / "sg13g2_inv_2.json"
    path.write_text(text)
    assert subckt.main([str(path)]) == 2
    assert sorted(tmp_path.iterdir()) == [path]


def test_subckt_main_refuses_values_without_a_capacitor(tmp_path):
    record = subckt.values(hand_model())
    record["stages"][0]["capacitors"] = [entry for entry in record["stages"][0]["capacitors"]
                                         if entry["name"] != "miller"]
    path = tmp_path / "sg13g2_inv_2.json"
    path.write_text(json.dumps(record))
    assert subckt.main([str(path)]) == 2
    assert sorted(tmp_path.iterdir()) == [path]


def test_subckt_main_on_a_missing_file(tmp_path):
    assert subckt.main([str(tmp_path / "sg13g2_inv_2.json")]) == 2
    assert list(tmp_path.iterdir()) == []


def test_subckt_main_writes_the_subcircuit(tmp_path):
    built = hand_model()
    path = tmp_path / "sg13g2_inv_2.json"
    path.write_text(json.dumps(subckt.values(built)))
    assert subckt.main([str(path)]) == 0
    assert (tmp_path / "sg13g2_inv_2.sp").read_text() == subckt.subcircuit(built)


def test_write_puts_both_files(tmp_path):
    built = hand_model()
    subckt.write(built, tmp_path / "drive", figures={"gates": {}})
    assert (tmp_path / "drive" / "sg13g2_inv_2.sp").read_text() == subckt.subcircuit(built)
    record = json.loads((tmp_path / "drive" / "sg13g2_inv_2.json").read_text())
    assert record["figures"] == {"gates": {}}


def header_rows(text):
    return [entry for entry in text.split(".subckt")[0].splitlines()[2:] if "extrapolation" not in entry]


def test_header_names_the_corner_and_its_vdd():
    lines = subckt.subcircuit(hand_model()).splitlines()
    assert lines[0].startswith("* sg13g2_inv_2 drive macromodel at hot125")
    assert "valid at the corner's vdd of 1.08 V" in lines[1]
    assert not any("extrapolation" in entry for entry in lines)


def test_header_marks_an_extrapolated_corner(setup):
    kit = setup[0]
    corner = kit.corner("hot150", LIMITS)
    assert corner.extrapolated
    text = subckt.subcircuit(hand_model(corner=corner.name, extrapolated=corner.extrapolated))
    assert "* hot150 is an extrapolation of the device models" in text.splitlines()[2]


@pytest.mark.parametrize("cell", ["sg13g2_inv_2", "sg13g2_buf_8"])
def test_every_value_row_names_its_bench(cell):
    rows = header_rows(subckt.subcircuit(hand_model(cell)))
    assert len(rows) == 8 + len(hand_model(cell).stages) + 2
    assert all(entry[62:].strip() for entry in rows)


def test_values_without_a_bench_raise():
    record = json.loads(json.dumps(subckt.values(hand_model())))
    record["benches"].pop("quiet")
    with pytest.raises(ValueError):
        subckt.from_values(record)


def test_lag_rows_name_their_bench_as_characterise_builds():
    rows = [entry for entry in header_rows(subckt.subcircuit(hand_model())) if "lag" in entry]
    assert [entry.split()[4:6] for entry in rows] == [["3", "ps"], ["2", "ps"]]
    assert all("lag fit" in entry for entry in rows)


def test_header_gives_the_written_rail_shares():
    built = hand_model()
    rows = header_rows(subckt.subcircuit(built))
    (_, f_low), (_, f_high) = factors_by_hand(built)
    high = next(entry for entry in rows if entry.startswith("* A=0 of it to VDD, VSS, gate"))
    low = next(entry for entry in rows if entry.startswith("* A=1 of it to VDD, VSS, gate"))
    assert f"{f_high * value_of(RAIL_VDD, 0.0):.3g}, {f_high * value_of(RAIL_VSS, VDD):.3g}, " in high
    assert f"{f_low * value_of(RAIL_VDD, -VDD):.3g}, {f_low * value_of(RAIL_VSS, 0.0):.3g}, " in low


# ------------------------------------------------------------------------------
# Worst rows and gates
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratios", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_by_state_picks_largest_ratio(ratios):
    rows = [check_row(ratio) for ratio in ratios] + [check_row(0.1, figure="slew")]
    worst = model.worst_by_state(rows)
    assert worst[("A rise", "delay")]["ratio"] == 0.7
    assert worst[("A rise", "slew")]["ratio"] == 0.1


@pytest.mark.parametrize("ratios", [(0.3, 0.7), (0.7, 0.3)])
def test_result_worst_picks_largest_ratio(ratios):
    result = drive_result([check_row(ratio, state=f"state {ratio}") for ratio in ratios])
    assert result.worst["ratio"] == 0.7
    assert drive_result([]).worst is None


@pytest.mark.parametrize("ratios", [(0.3, 0.7), (0.7, 0.3)])
def test_summary_shows_the_worst(ratios):
    rows = model.summary(drive_result([check_row(ratio) for ratio in ratios]))
    assert len(rows) == 1
    assert rows[0]["use of bound (%)"] == "70"


@pytest.mark.parametrize("name, bound, worst, passed", [
    ("dc_held_out", model.DC_BOUND, 0.0099, True),
    ("dc_held_out", model.DC_BOUND, 0.0101, False),
    ("network", model.NETWORK_BOUND, 0.0199, True),
    ("network", model.NETWORK_BOUND, 0.0201, False),
    ("check_points", model.CHECK_BOUND, 0.99, True),
    ("check_points", model.CHECK_BOUND, 1.01, False),
    ("fit_bounds", 0, 0, True),
    ("fit_bounds", 0, 1, False),
])
def test_gate_toggles_at_its_bound(name, bound, worst, passed):
    gates = {"dc_held_out": (0.0, model.DC_BOUND, True), "network": (0.0, model.NETWORK_BOUND, True),
             "check_points": (0.0, model.CHECK_BOUND, True), "fit_bounds": (0, 0, True)}
    gates[name] = (worst, bound, worst <= bound)
    assert drive_result([check_row(0.5)], gates).passed is passed


def test_bounds():
    assert (model.DC_BOUND, model.NETWORK_BOUND, model.CHECK_BOUND) == (0.01, 0.02, 1.0)


def test_no_checks_do_not_pass():
    assert not drive_result([], {"network": (0.0, model.NETWORK_BOUND, True)}).passed


def test_describe_reports_the_gates():
    result = drive_result([check_row(0.5)], {"network": (0.01, model.NETWORK_BOUND, True)})
    result.networks = {0: {"R": 900.0, "C_total": 3e-15, "C2": None}, 1: {"R": 1100.0, "C_total": 2.2e-15, "C2": 1e-15}}
    result.slopes = {0: 901.0, 1: 1099.0}
    described = model.describe(result)
    assert described["gates"]["network"] == {"worst": 0.01, "bound": 0.02, "passed": True}
    assert described["lag_ps"] == {"rise": pytest.approx(2.0), "fall": pytest.approx(3.0)}
    assert described["capacitance_ff"] == {"0": pytest.approx(3.0), "1": pytest.approx(2.2)}
    assert described["branch_capacitance_ff"] == {"0": 0.0, "1": pytest.approx(1.0)}
    assert described["output_factors"] == subckt.output_factors(result.model)
    assert described["levels"] == [len(LEVELS)]
    assert described["worst"]["ratio"] == 0.5
    assert described["passed"]


# ------------------------------------------------------------------------------
# Sign-off check entry
# ------------------------------------------------------------------------------

@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_CORNER", "hot125")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "sg13g2_inv_2.sp"

    def run():
        return check.main(["--cell", "sg13g2_inv_2", "--model", str(path), "--limits", str(LIMITS)])
    return path, run


def test_check_needs_signoff_header(signoff, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER")
    path, run = signoff
    path.write_text(subckt.subcircuit(hand_model()))
    assert run() == 2
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_check_needs_a_corner(signoff, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER")
    path, run = signoff
    path.write_text(subckt.subcircuit(hand_model()))
    assert run() == 2
    assert "no corner or work folder" in capsys.readouterr().err


def test_check_needs_the_model(signoff, capsys):
    _, run = signoff
    assert run() == 2
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("values", [
    None,
    "{not json",
    '{"figures": {}}',
    '{"figures": {"gates": {"dc_held_out": {"worst": 0.001}}}}',
])
def test_check_needs_readable_values(signoff, capsys, values):
    path, run = signoff
    path.write_text(subckt.subcircuit(hand_model()))
    if values is not None:
        path.with_suffix(".json").write_text(values)
    assert run() == 2
    assert "missing or unreadable" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def test_fault_patch_scales_the_output_capacitance(tmp_path):
    repository = Path(__file__).resolve().parents[1]
    copy = tmp_path / "copy"
    shutil.copytree(repository / "isowave", copy / "isowave")
    patch = repository / "tests" / "faults" / "buf8_cout_x1000.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)

    built = hand_model("sg13g2_buf_8")
    values = tmp_path / "sg13g2_buf_8.json"
    values.write_text(json.dumps(subckt.values(built)))
    subprocess.run([sys.executable, "-m", "isowave.drive.subckt", str(values)], cwd=copy, check=True)
    planted = written_charges(values.with_suffix(".sp").read_text())
    clean = written_charges(subckt.subcircuit(built))
    assert sorted(planted) == sorted(clean)

    # The reflectometry value times 1000 less the Miller part, which keeps its own value,
    # puts each output factor between 1000 and 1000 + 999 m / (C - m) of its own
    stage = built.stages[-1]
    most = 1000.0
    for quiet in built.quiet:
        _, _, miller = subckt.rest_capacitance(built, quiet)
        most = max(most, 1000.0 + 999.0 * miller / (quiet.capacitance - miller))
    assert most < 1040.0
    for name, (volts, charge) in clean.items():
        assert np.array_equal(planted[name][0], volts)
        if name in ("output_vdd2", "output_vss2"):
            ratio = planted[name][1] / charge
            assert np.all(ratio >= 1000.0 * (1 - 1e-5)) and np.all(ratio <= most * (1 + 1e-5))
        else:
            assert np.array_equal(planted[name][1], charge)
    assert [entry.name for entry in stage.capacitors] == ["output_vdd", "output_vss", "miller"]


# ------------------------------------------------------------------------------
# Check rows of a model that never settles
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_unsettled_model_is_a_miss_not_a_crash(setup, tmp_path):
    kit, corner, cell, bench = setup
    _, states = model.single_input_states(cell)

    # a 1 nF output capacitor: the output cannot cross before twice any stop time
    text = subckt.subcircuit(hand_model()).replace(".ends", "cbig Y VSS 1e-9\n.ends")
    engine = Engine(kit, tmp_path, 2, use_cache=False, label="unsettled")
    drive = {state: 200e-6 for state in states}
    grid_cell = SimpleNamespace(**{**vars(cell), "slews": cell.slews[:2], "loads": cell.loads[:2]})
    rows = model.check(engine, kit, corner, grid_cell, text, states, drive)
    assert rows and all(row["figure"] == "delay" and "not settled" in row["kind"] for row in rows)
    assert all(row["ratio"] > 1 for row in rows)


@pytest.mark.ngspice
def test_committed_sample_buffers_a_ramp(setup, tmp_path):
    kit = setup[0]
    sample = Path(__file__).resolve().parents[1] / "models" / "drive" / "sg13g2_buf_8_hot125.sp"
    assert "written by isowave drive sg13g2_buf_8 --corner hot125" in sample.read_text().splitlines()[0]
    run_deck(kit, tmp_path, [
        "* committed drive sample", f".include {sample}",
        "vvdd vdd 0 1.08", "va a 0 pwl(0 0 10p 0 110p 1.08)", "xdut x a vdd 0 sg13g2_buf_8",
        "cload x 0 50f", ".control", "tran 0.5p 1n", "wrdata out.dat v(x)", ".endc"])
    time, output = np.loadtxt(tmp_path / "out.dat", unpack=True)
    assert output[0] < 0.05 and output[-1] > 1.03


# ------------------------------------------------------------------------------
# Parameters in the user's deck
# ------------------------------------------------------------------------------

SAMPLE = Path(__file__).resolve().parents[1] / "models" / "drive" / "sg13g2_buf_8_hot125.sp"


def model_text(source):
    if source == "sample":
        return "sg13g2_buf_8", SAMPLE.read_text()
    return source, subckt.subcircuit(hand_model(source))


def net_names(text):
    """Ports, element nets and every net that an expression reads, numbers left out."""
    names = set()
    for entry in text.splitlines():
        words = entry.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            names.update(words[2:])
        elif words[0][0].lower() in "bcfrv":
            names.update(words[1:3])
        for argument in re.findall(r"v\(([^()]*)\)", entry):
            names.update(part.strip() for part in argument.split(","))
    return sorted(name for name in names if not name.isdigit())


def delay_beside(kit, folder, cell, text, parameters):
    """Input rise to output crossing of the model in a deck with these .param lines, or the
    ngspice output where the run fails."""
    folder.mkdir()
    lines = [f"* drive model beside {len(parameters)} parameters", text,
             *[f".param {name}={value}" for name, value in parameters.items()],
             f"vvdd vdd 0 {VDD}", "vvss vss 0 0", f"va a 0 pwl(0 0 100p 0 120p {VDD})",
             f"xdut out a vdd vss {cell}", "cload out 0 10f",
             ".control", "tran 1p 600p",
             f"meas tran delay trig v(a) val={VDD / 2} rise=1 targ v(out) val={VDD / 2} cross=1",
             "echo $&delay > delay.txt", ".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(),
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not (folder / "delay.txt").exists():
        return done.stdout + done.stderr
    return float((folder / "delay.txt").read_text())


@pytest.mark.parametrize("source", ["sample", "sg13g2_inv_2", "sg13g2_buf_8"])
def test_expressions_read_numbered_nets_only(source):
    _, text = model_text(source)
    reads = [part.strip() for argument in re.findall(r"v\(([^()]*)\)", text) for part in argument.split(",")]
    assert reads and all(part.isdigit() for part in reads)


@pytest.mark.ngspice
@pytest.mark.parametrize("source", ["sample", "sg13g2_inv_2", "sg13g2_buf_8"])
def test_model_runs_beside_parameters_named_after_its_nets(setup, tmp_path, source):
    kit = setup[0]
    cell, text = model_text(source)
    names = net_names(text)
    assert {"vdd", "vss", "gate", "a"} <= {name.lower() for name in names}

    # a value that no net voltage of the bench takes, so a substituted name would show
    parameters = {name: 2 + number for number, name in enumerate(names)}
    plain = delay_beside(kit, tmp_path / "plain", cell, text, {})
    assert isinstance(plain, float) and 5e-12 < plain < 400e-12
    for name, value in parameters.items():
        got = delay_beside(kit, tmp_path / name, cell, text, {name: value})
        assert got == pytest.approx(plain, rel=1e-9), f".param {name}={value}: {got}"
    assert delay_beside(kit, tmp_path / "every", cell, text, parameters) == pytest.approx(plain, rel=1e-9)
