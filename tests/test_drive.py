# ------------------------------------------------------------------------------
# test_drive.py  Drive macromodel: DC fit, subcircuit and gates
# ------------------------------------------------------------------------------
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from isowave.drive import check, dc, model, subckt, switch
from isowave.drive.pwl import PwlCurve, evaluate
from isowave.kit import InputError
from isowave.spice.run import Engine, RunError

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "isowave.limits.toml"
VDD = 1.08
LEVELS = (0.0, 0.5, 1.08)
BREAKPOINTS = (
    ((-0.12, 0.4, 0.9, 1.3), (3.1e-4, 2.6e-4, 1.2e-4, -0.5e-4)),
    ((-0.1, 0.3, 0.8, 1.25), (1.7e-4, 0.9e-4, -0.6e-4, -2.2e-4)),
    ((-0.11, 0.35, 0.7, 1.2), (2.3e-4, -1.5e-4, -2.9e-4, -3.4e-4)),
)
BENCHES = {"curves": "drive DC bench, current sweeps", "network": "reflectometry, 50 ohm line",
           "miller": ".ac, gate driven and node held", "capacitance_scale": "transition fit",
           "internal": ".ac of the internal node at both input rails, mean",
           "input_capacitance": "NLDM transient bench, median over the grid"}


def curve_of(x, y):
    return PwlCurve(x=tuple(x), y=tuple(y), scale=max(abs(value) for value in y), fit_error=0.0,
                    held_out_error=0.0, held_out_fraction=0.0, passed=True, breakpoints=len(x))


def hand_model(stages=None, corner="hot125", extrapolated=False, benches=None, miller=0.0):
    if stages is None:
        curves = [curve_of(x, y) for x, y in BREAKPOINTS]
        stages = [subckt.Stage("Y", "A", list(LEVELS), list(LEVELS), curves, miller=miller)]
    edges = {edge: subckt.EdgeFit(edge, output, 1e-12, "transition fit on the grid transients")
             for edge, output in (("rise", "fall"), ("fall", "rise"))}
    return subckt.DriveModel(
        cell="sg13g2_inv_2", corner=corner, extrapolated=extrapolated, ports=["Y", "A", "VDD", "VSS"],
        related_pin="A", output="Y", stages=stages, network=subckt.Network(1000.0, 2e-15),
        capacitance_scale=1.0, internal_scale=1.0, input_capacitance=1e-15,
        edges=edges, benches=dict(BENCHES if benches is None else benches))


def run_deck(kit, folder, lines):
    (folder / "deck.sp").write_text("\n".join(lines + [".end", ""]))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(),
                   capture_output=True, check=True, timeout=60)


def check_row(ratio, state="A rise", figure="delay"):
    return {"state": state, "figure": figure, "ratio": ratio, "error": ratio * 2e-12,
            "error_pct": ratio * 5.0, "slew": 1e-11, "load": 1e-15}


def drive_result(checks, gates=None):
    return model.DriveResult(hand_model(), SimpleNamespace(name="hot125"), SimpleNamespace(name="sg13g2_inv_2"),
                             [], {}, {}, {}, checks=checks, gates=gates or {})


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


@pytest.mark.parametrize("column", [
    0,
    1,
    2,
])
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
# Window of a current sweep
# ------------------------------------------------------------------------------

def sweep_record(low, high, points=41):
    output = np.linspace(low, high, points)
    return {"output": list(output), "injected": list(1e-3 * output)}


@pytest.mark.parametrize("low, high", [(-0.2, 1.1), (0.05, 1.4)])
def test_window_not_passing_a_rail_raises(low, high):
    with pytest.raises(RunError, match=r"-0\.108 V and 1\.19 V"):
        dc._window(sweep_record(low, high), VDD)


def test_window_keeps_samples_inside():
    record = sweep_record(-0.2, 1.4)
    voltage, injected, inside = dc._window(record, VDD)
    assert voltage.size == injected.size == inside.size == 41
    assert np.all(voltage[inside] >= -0.108) and np.all(voltage[inside] <= 1.188)
    assert np.all((voltage[~inside] < -0.108) | (voltage[~inside] > 1.188))
    assert 0 < inside.sum() < 41


@pytest.mark.parametrize("record", [
    sweep_record(-0.2, 1.4, points=7),
    {"output": [np.nan] + sweep_record(-0.2, 1.4)["output"][1:], "injected": sweep_record(-0.2, 1.4)["injected"]},
    {"output": sweep_record(-0.2, 1.4)["output"], "injected": [np.inf] + sweep_record(-0.2, 1.4)["injected"][1:]},
])
def test_garbled_window_raises(record):
    with pytest.raises(RunError, match="short or not finite"):
        dc._window(record, VDD)


# ------------------------------------------------------------------------------
# Quiescent resistance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("resistance", [750.0, 1250.0])
def test_quiescent_resistance_of_a_resistor(resistance):
    # A resistor to ground takes current into the pin, so the current out of it is -v/R
    voltage = np.linspace(-0.1, 0.1, 41)
    curve = dc.Curve(dc.Level(0.0, 0.0), voltage, -voltage / resistance)
    assert dc.quiescent_resistance(curve) == pytest.approx(resistance, rel=1e-9)


def test_quiescent_resistance_needs_four_samples():
    voltage = np.array([0.0, 0.01, 0.02])
    with pytest.raises(RunError, match="too few samples"):
        dc.quiescent_resistance(dc.Curve(dc.Level(0.0, 0.0), voltage, -voltage / 1e3))


# ------------------------------------------------------------------------------
# Bilinear table of the subcircuit
# ------------------------------------------------------------------------------

def weights(gate):
    gate = min(max(gate, LEVELS[0]), LEVELS[-1])
    k = min(int(np.searchsorted(LEVELS, gate, side="right")) - 1, len(LEVELS) - 2)
    t = (gate - LEVELS[k]) / (LEVELS[k + 1] - LEVELS[k])
    result = [0.0] * len(LEVELS)
    result[k], result[k + 1] = 1 - t, t
    return result


def by_hand(gate, output):
    curves = [curve_of(x, y) for x, y in BREAKPOINTS]
    return sum(weight * float(evaluate(curve, output)) for weight, curve in zip(weights(gate), curves))


BILINEAR_POINTS = [
    (0.2, -0.05),               # first interval of both axes
    (0.8, 1.0),                 # last interval of both axes
    (0.3, 0.8),                 # off the gate grid, on a breakpoint
    (0.5, 0.55),                # on a level, off the breakpoints
    (-0.3, 0.6),                # below the gate axis
    (1.4, 0.2),                 # above the gate axis
    (0.7, -0.4),                # below every curve
    (0.9, 1.6),                 # above every curve
]


@pytest.mark.ngspice
def test_subcircuit_current_is_bilinear(setup, tmp_path):
    kit = setup[0]
    lines = ["* bilinear check", subckt.subcircuit(hand_model()), f"vvdd vdd 0 {VDD}"]
    for number, (gate, output) in enumerate(BILINEAR_POINTS):
        lines += [f"va{number} a{number} 0 dc {gate}", f"vy{number} y{number} 0 dc {output}",
                  f"x{number} y{number} a{number} vdd 0 sg13g2_inv_2"]
    names = " ".join(f"i(vy{number})" for number in range(len(BILINEAR_POINTS)))
    run_deck(kit, tmp_path, lines + [".control", "op", f"wrdata current.txt {names}", ".endc"])

    # Current out of Y flows into the plus end of its source
    got = np.loadtxt(tmp_path / "current.txt", ndmin=2)[0, 1::2]
    wanted = [by_hand(gate, output) for gate, output in BILINEAR_POINTS]
    assert got == pytest.approx(wanted, rel=1e-6, abs=1e-12)


# ------------------------------------------------------------------------------
# DC fit played back against the transistors
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_one_level_model_matches_transistor_sweep(setup, tmp_path):
    kit, corner, cell, _ = setup
    bench = dc.DcBench(kit, corner, cell, "A", "Y", "A")
    engine = Engine(kit, build=tmp_path / "build", jobs=1)
    curve = dc.fit_curves(dc.iv_curves(engine, bench, [corner.vdd], 1e-3))[0]
    stage = subckt.Stage("Y", "A", [curve.level.gate], [corner.vdd], [curve.fit])
    text = subckt.subcircuit(hand_model(stages=[stage]))

    # Sweep a little past both ends so every held-out voltage lies inside
    injected = -curve.current
    margin = 0.02 * np.ptp(injected)
    start, stop = injected.min() - margin, injected.max() + margin
    lines = ["* playback", text, f"vvdd vdd 0 {corner.vdd}", f"va a 0 dc {corner.vdd}", "iout 0 y dc 0",
             "x1 y a vdd 0 sg13g2_inv_2", ".control",
             f"dc iout {start:.9e} {stop:.9e} {(stop - start) / 3000:.9e}", "wrdata playback.txt v(y)", ".endc"]
    run_deck(kit, tmp_path, lines)
    data = np.loadtxt(tmp_path / "playback.txt", ndmin=2)
    order = np.argsort(data[:, 1])
    voltage, current = data[order, 1], -data[order, 0]

    held = np.arange(curve.voltage.size) % 2 == 1
    assert voltage[0] < curve.voltage[held].min() and curve.voltage[held].max() < voltage[-1]
    error = np.interp(curve.voltage[held], voltage, current) - curve.current[held]
    assert np.max(np.abs(error)) <= 0.01 * np.max(np.abs(curve.current))


# ------------------------------------------------------------------------------
# Values and the subcircuit text
# ------------------------------------------------------------------------------

def test_values_round_trip():
    built = hand_model(miller=0.3e-15)
    record = json.loads(json.dumps(subckt.values(built)))
    assert subckt.subcircuit(subckt.from_values(record)) == subckt.subcircuit(built)


@pytest.mark.parametrize("change", [
    lambda record: record.pop("stages"),
    lambda record: record.update(stages=5),
    lambda record: record.update(network="1000 ohm"),
    lambda record: record.update(edges=["rise", "fall"]),
])
def test_garbled_values_raise(change):
    record = json.loads(json.dumps(subckt.values(hand_model())))
    change(record)
    with pytest.raises(ValueError):
        subckt.from_values(record)


@pytest.mark.parametrize("text", ["{not json", '{"cell": "sg13g2_inv_2"}'])
def test_subckt_main_refuses_bad_values(tmp_path, text):
    path = tmp_path / "sg13g2_inv_2.json"
    path.write_text(text)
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
    head = text.split(".subckt")[0].splitlines()
    return [line for line in head[1:] if "extrapolation" not in line]


def test_header_names_the_corner():
    text = subckt.subcircuit(hand_model())
    assert text.startswith("* sg13g2_inv_2 drive macromodel at hot125")
    assert "extrapolation" not in text


def test_header_marks_an_extrapolated_corner(setup):
    kit = setup[0]
    corner = kit.corner("hot150", LIMITS)
    assert corner.extrapolated
    text = subckt.subcircuit(hand_model(corner=corner.name, extrapolated=corner.extrapolated))
    assert "* hot150 is an extrapolation of the device models" in text.splitlines()[1]


def test_every_value_row_names_its_bench():
    benches = dict(BENCHES, lag="transition fit on the grid transients")
    rows = header_rows(subckt.subcircuit(hand_model(benches=benches)))
    assert len(rows) >= 8
    assert all(line[40:].strip() for line in rows)


def test_lag_rows_name_their_bench_as_characterise_builds():
    rows = [line for line in header_rows(subckt.subcircuit(hand_model())) if "lag" in line]
    assert len(rows) == 2
    assert all("transition fit" in line for line in rows)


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
])
def test_gate_toggles_at_its_bound(name, bound, worst, passed):
    gates = {"dc_held_out": (0.0, model.DC_BOUND, True), "network": (0.0, model.NETWORK_BOUND, True),
             "check_points": (0.0, model.CHECK_BOUND, True)}
    gates[name] = (worst, bound, worst <= bound)
    assert drive_result([check_row(0.5)], gates).passed is passed


def test_bounds():
    assert (model.DC_BOUND, model.NETWORK_BOUND, model.CHECK_BOUND) == (0.01, 0.02, 1.0)


def test_no_checks_do_not_pass():
    assert not drive_result([], {"network": (0.0, model.NETWORK_BOUND, True)}).passed


def test_describe_reports_the_gates():
    result = drive_result([check_row(0.5)], {"network": (0.01, model.NETWORK_BOUND, True)})
    network = {"R": 1000.0, "C": 2e-15, "C2": None}
    result.networks, result.slopes = {0: network, 1: network}, {0: 1001.0, 1: 999.0}
    described = model.describe(result)
    assert described["gates"]["network"] == {"worst": 0.01, "bound": 0.02, "passed": True}
    assert described["lag_ps"] == {"rise": pytest.approx(1.0), "fall": pytest.approx(1.0)}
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


def test_check_needs_the_model(signoff, capsys):
    _, run = signoff
    assert run() == 2
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("values", [None, "{not json", '{"figures": {}}'])
def test_check_needs_readable_values(signoff, capsys, values):
    path, run = signoff
    path.write_text(subckt.subcircuit(hand_model()))
    if values is not None:
        path.with_suffix(".json").write_text(values)
    assert run() == 2
    assert "missing or unreadable" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Transition fit
# ------------------------------------------------------------------------------

class Figures:
    """Bench stand-in whose delay and slew are read from the record."""

    def delay(self, record, state):
        return record["delay"]

    def slew(self, record, state):
        return record["slew"]


def test_fit_points_are_grid_points_only(setup):
    _, _, cell, _ = setup
    points = switch.fit_points(cell)
    assert len(points) == len(switch.FIT_SLEWS) * len(switch.FIT_LOADS)
    assert (cell.slews[0], cell.loads[0]) in points
    assert (cell.slews[-1], cell.loads[switch.FIT_LOADS[-1]]) in points
    assert all(slew in cell.slews and load in cell.loads for slew, load in points)


@pytest.mark.parametrize("measured, modelled, shares", [
    (100e-12, 105e-12, 1.0),          # 5% of 100 ps
    (100e-12, 95e-12, -1.0),
    (20e-12, 22e-12, 1.0),            # the 2 ps floor
    (20e-12, 22.02e-12, 1.01),        # just past it
])
def test_errors_are_shares_of_the_bound(measured, modelled, shares):
    figures = Figures()
    jobs = [(None, 0.0, 0.0, 0.0)]
    got = switch.errors(figures, figures, jobs, [{"delay": measured, "slew": measured}],
                        [{"delay": modelled, "slew": measured}])
    assert got[0] == pytest.approx(shares, rel=1e-9)
    assert got[1] == 0.0


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def capacitor_values(text):
    return {line.split()[0]: float(line.split()[3]) for line in text.splitlines()
            if line[:1] == "c" and len(line.split()) == 4}


def test_fault_patch_applies_and_scales_the_output(tmp_path):
    repository = Path(__file__).resolve().parents[1]
    copy = tmp_path / "copy"
    shutil.copytree(repository / "isowave", copy / "isowave")
    patch = repository / "tests" / "faults" / "buf8_cout_x1000.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)

    built = hand_model(miller=0.5e-15)
    built.cell = "sg13g2_buf_8"
    values = tmp_path / "sg13g2_buf_8.json"
    values.write_text(json.dumps(subckt.values(built)))
    subprocess.run([sys.executable, "-m", "isowave.drive.subckt", str(values)], cwd=copy, check=True)
    planted = capacitor_values(values.with_suffix(".sp").read_text())
    clean = capacitor_values(subckt.subcircuit(built))
    assert planted["cout"] == pytest.approx(1000 * clean["cout"], rel=1e-5)
    assert planted["cmiller1"] == pytest.approx(1000 * clean["cmiller1"], rel=1e-5)
    assert planted["cin"] == pytest.approx(clean["cin"], rel=1e-5)


# ------------------------------------------------------------------------------
# Check rows of a model that never settles
# ------------------------------------------------------------------------------

def test_unsettled_model_is_a_miss_not_a_crash(setup, tmp_path):
    kit, corner, cell, bench = setup
    _, states = model.single_input_states(cell)
    # a 1 nF output capacitor: the output cannot cross before twice any stop time
    text = "\n".join(line if not line.startswith("cout") else "cout Y VSS 1e-9"
                     for line in subckt.subcircuit(hand_model()).splitlines())
    engine = Engine(kit, tmp_path, 2, use_cache=False, label="unsettled")
    drive = {state: 200e-6 for state in states}
    grid_cell = SimpleNamespace(**{**vars(cell), "slews": cell.slews[:2], "loads": cell.loads[:2]})
    rows = model.check(engine, kit, corner, grid_cell, text, states, drive)
    assert rows and all(row["figure"] == "delay" and "not settled" in row["kind"] for row in rows)
    assert all(row["ratio"] > 1 for row in rows)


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
# Fitted values on a limit of their fit
# ------------------------------------------------------------------------------

def lag_parameters(lag_value, scale_value):
    import lmfit
    parameters = lmfit.Parameters()
    parameters.add("lag_rise", value=lag_value, min=math.log10(1e-15), max=math.log10(300e-12))
    parameters.add("scale", value=scale_value, min=0.5, max=1.5)
    return parameters


def test_lag_on_its_lower_limit_is_reported():
    from isowave.drive.switch import bound_hits
    hits = bound_hits(lag_parameters(math.log10(1e-15), 1.0))
    assert [(hit["name"], hit["side"]) for hit in hits] == [("lag_rise", "lower")]
    assert hits[0]["value"] == pytest.approx(1e-15, rel=1e-9)
    assert hits[0]["limit"] == pytest.approx(1e-15, rel=1e-9)


@pytest.mark.parametrize("scale, side", [(1.5, "upper"), (0.5, "lower")])
def test_scale_on_either_limit_is_reported(scale, side):
    from isowave.drive.switch import bound_hits
    hits = bound_hits(lag_parameters(math.log10(2e-12), scale))
    assert [(hit["name"], hit["side"]) for hit in hits] == [("scale", side)]


@pytest.mark.parametrize("offset, reported", [(0.999e-3, True), (1.001e-3, False)])
def test_limit_tolerance_edges(offset, reported):
    # The scale spans 1.0, so the tolerance is 1e-3 of it
    from isowave.drive.switch import bound_hits
    hits = bound_hits(lag_parameters(math.log10(2e-12), 1.5 - offset))
    assert bool(hits) is reported


def test_values_inside_report_nothing():
    from isowave.drive.switch import bound_hits
    assert bound_hits(lag_parameters(math.log10(2e-12), 1.0)) == []
