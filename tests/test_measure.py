# ------------------------------------------------------------------------------
# test_measure.py  Crossings, transient records, energy and pin charge
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from isowave.measure import (MeasureError, crossing, delay, internal_energy, level_key, pin_capacitance,
                             reduce_transient, slew)

VDD = 1.2
TAU = 10e-12
RAMP = 2e-12
START = 5e-12
T50 = START + 0.5 * RAMP
T_STOP = T50 + 20 * TAU
C_LOAD = 10e-15
C_IN = 2e-15
LEVELS = (0.2, 0.5, 0.8)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_last_rising_crossing():
    assert crossing([0, 1, 2, 3, 4], [0, 1, 0, 1, 0], 0.5, "rise") == pytest.approx(2.5)


def test_last_falling_crossing():
    assert crossing([0, 1, 2, 3, 4], [0, 1, 0, 1, 0], 0.5, "fall") == pytest.approx(3.5)


def test_crossing_ignores_other_direction():
    assert crossing([0, 1, 2, 3], [1, 0, 1, 1], 0.5, "fall") == pytest.approx(0.5)
    assert crossing([0, 1, 2, 3], [1, 0, 1, 1], 0.5, "rise") == pytest.approx(1.5)


def test_crossing_is_linear_between_samples():
    assert crossing([0.0, 1.0, 2.0], [0.0, 0.2, 1.0], 0.6, "rise") == pytest.approx(1.5)
    assert crossing([0.0, 1e-12, 3e-12], [1.2, 1.0, 0.2], 0.4, "fall") == pytest.approx(2.5e-12)


def test_crossing_on_a_sample():
    assert crossing([0, 1, 2, 3], [0.0, 0.5, 0.5, 1.0], 0.5, "rise") == pytest.approx(1.0)


@pytest.mark.parametrize("wave, direction", [
    ([0.0, 0.2, 0.4, 0.49], "rise"),
    ([1.0, 0.8, 0.6, 0.51], "fall"),
    ([0.0, 0.2, 0.8, 1.0], "fall"),
    ([1.0, 0.8, 0.2, 0.0], "rise"),
    ([0.5, 0.5, 0.5, 0.5], "rise"),
])
def test_wave_that_never_crosses_raises(wave, direction):
    with pytest.raises(MeasureError):
        crossing([0, 1, 2, 3], wave, 0.5, direction)


def test_wave_just_reaching_level_crosses():
    assert crossing([0, 1, 2, 3], [0.0, 0.2, 0.4, 0.5], 0.5, "rise") == pytest.approx(3.0)


@pytest.mark.parametrize("time, wave", [
    ([], []),
    ([0.0], [0.0]),
    ([0, 1, 2], [0.0, 1.0]),
    ([0, 1, 2], [0.0, float("nan"), 1.0]),
    ([0, 1, 2], [0.0, float("inf"), 1.0]),
    ([0, 1, 2], [float("-inf"), 0.0, 1.0]),
    ([0, float("nan"), 2], [0.0, 1.0, 1.0]),
    ([0, float("inf"), 2], [0.0, 1.0, 1.0]),
], ids=["empty", "one_sample", "sizes_differ", "nan_wave", "inf_wave", "minus_inf_wave", "nan_time", "inf_time"])
def test_bad_waveform_raises(time, wave):
    with pytest.raises(MeasureError):
        crossing(time, wave, 0.5, "rise")


def test_unknown_direction_raises():
    with pytest.raises(ValueError):
        crossing([0, 1], [0, 1], 0.5, "up")


# ------------------------------------------------------------------------------
# Delay and slew
# ------------------------------------------------------------------------------

def record(input_times, output_times):
    return {"in": {level_key(level): value for level, value in input_times.items()},
            "out": {level_key(level): value for level, value in output_times.items()}}


RISING = record({0.5: 10e-12}, {0.2: 20e-12, 0.5: 25e-12, 0.8: 35e-12})
FALLING = record({0.5: 10e-12}, {0.8: 18e-12, 0.5: 22e-12, 0.2: 30e-12})


def test_level_key():
    assert level_key(0.5) == "0.5000"
    assert level_key(0.02) == "0.0200"


def test_delay():
    assert delay(RISING, 0.5, 0.5) == pytest.approx(15e-12)
    assert delay(FALLING, 0.5, 0.5) == pytest.approx(12e-12)


def test_rising_slew():
    assert slew(RISING, 0.2, 0.8, "rise") == pytest.approx(15e-12)


def test_falling_slew():
    assert slew(FALLING, 0.2, 0.8, "fall") == pytest.approx(12e-12)


def test_slew_derate():
    assert slew(RISING, 0.2, 0.8, "rise", derate=0.6) == pytest.approx(25e-12)


@pytest.mark.parametrize("edge, lower, upper", [
    ("rise", 35e-12, 20e-12),
    ("rise", 20e-12, 20e-12),
    ("fall", 18e-12, 30e-12),
    ("fall", 30e-12, 30e-12),
])
def test_slew_not_positive_raises(edge, lower, upper):
    with pytest.raises(MeasureError):
        slew(record({}, {0.2: lower, 0.8: upper}), 0.2, 0.8, edge)


@pytest.mark.parametrize("edge, lower, upper", [("rise", 20e-12, 20.001e-12), ("fall", 20.001e-12, 20e-12)])
def test_smallest_positive_slew(edge, lower, upper):
    assert slew(record({}, {0.2: lower, 0.8: upper}), 0.2, 0.8, edge) == pytest.approx(1e-15, rel=1e-3)


# ------------------------------------------------------------------------------
# Energy and pin charge
# ------------------------------------------------------------------------------

ENERGY = {"q_vdd": 5e-14, "i_vdd_start": 1e-9, "i_vdd_end": 3e-9, "t_stop": 1e-8}


def test_internal_energy_rising_output():
    # 1.2 * 5e-14 - 1.2 * 2e-9 * 1e-8 - 1e-14 * 1.44
    assert internal_energy(ENERGY, VDD, 1e-14, "rise") == pytest.approx(4.5576e-14, rel=1e-12)


def test_internal_energy_falling_output():
    # 1.2 * 5e-14 - 1.2 * 2e-9 * 1e-8
    assert internal_energy(ENERGY, VDD, 1e-14, "fall") == pytest.approx(5.9976e-14, rel=1e-12)


def test_falling_output_energy_does_not_depend_on_load():
    assert internal_energy(ENERGY, VDD, 0.0, "fall") == internal_energy(ENERGY, VDD, 5e-13, "fall")


def test_pin_capacitance():
    assert pin_capacitance({"q_in": 2.4e-15}, VDD) == pytest.approx(2e-15, rel=1e-12)
    assert pin_capacitance({"q_in": -2.4e-15}, VDD) == pytest.approx(2e-15, rel=1e-12)


# ------------------------------------------------------------------------------
# Transient records
# ------------------------------------------------------------------------------

def step_response(output_edge="rise", final=1.0, supply_tail=0.0, input_tail=0.0, dip=0.0, stop=T_STOP):
    """Ideal RC output behind a fast input ramp, with the supply and input currents it draws."""
    time = np.linspace(0.0, stop, 200001)
    after = np.clip(time - T50, 0.0, None)
    decay = np.where(time >= T50, np.exp(-after / TAU), 0.0)
    charging = decay / TAU
    ramp = np.clip((time - START) / RAMP, 0.0, 1.0)
    on_ramp = (time >= START) & (time <= START + RAMP)
    started = time >= T50

    if output_edge == "rise":
        vin = VDD * ramp
        vout = np.where(started, final * VDD * (1.0 - decay), 0.0)
        ivdd = -C_LOAD * VDD * charging
    else:
        vin = VDD * (1.0 - ramp)
        vout = np.where(started, VDD - final * VDD * (1.0 - decay), VDD)
        ivdd = -0.1 * C_LOAD * VDD * charging
    iin = np.where(on_ramp, -C_IN * VDD / RAMP, 0.0)

    # A dip below the starting rail ahead of the output's midpoint
    if dip:
        vout = vout - dip * np.exp(-(((time - T50) / (0.2 * TAU)) ** 2)) * (time <= T50)

    # Constant currents that keep flowing once the edge has passed; each is a set
    # share of the current's own peak, so that peak includes the tail.
    ivdd = ivdd - np.where(started, supply_tail / (1.0 - supply_tail) * np.max(np.abs(ivdd)), 0.0)
    iin = iin - np.where(started, input_tail / (1.0 - input_tail) * np.max(np.abs(iin)), 0.0)
    return {"time": time, "vin": vin, "vout": vout, "ivdd": ivdd, "iin": iin}


def reduce(columns, output_edge="rise", stop=T_STOP):
    input_edge = "rise" if output_edge == "rise" else "fall"
    return reduce_transient(columns, VDD, input_edge, output_edge, LEVELS, stop)


def test_rc_step_delay_and_slew():
    result = reduce(step_response())
    assert delay(result, 0.5, 0.5) == pytest.approx(TAU * math.log(2), rel=1e-6)
    assert slew(result, 0.2, 0.8, "rise") == pytest.approx(TAU * math.log(4), rel=1e-6)
    assert result["in"]["0.5000"] == pytest.approx(T50, rel=1e-9)
    assert result["in"]["0.2000"] == pytest.approx(START + 0.2 * RAMP, rel=1e-9)


def test_rc_step_falling_delay_and_slew():
    result = reduce(step_response("fall"), "fall")
    assert delay(result, 0.5, 0.5) == pytest.approx(TAU * math.log(2), rel=1e-6)
    assert slew(result, 0.2, 0.8, "fall") == pytest.approx(TAU * math.log(4), rel=1e-6)


def test_rc_step_charges():
    # The output starts between samples, so the charge is good to about half a step.
    result = reduce(step_response())
    assert result["q_vdd"] == pytest.approx(C_LOAD * VDD, rel=1e-4)
    assert result["q_in"] == pytest.approx(C_IN * VDD, rel=1e-6)
    assert pin_capacitance(result, VDD) == pytest.approx(C_IN, rel=1e-6)
    assert result["t_stop"] == T_STOP
    assert result["v_out_end"] == pytest.approx(VDD, rel=1e-6)
    assert result["i_vdd_start"] == 0.0
    assert abs(result["i_vdd_end"]) < 1e-8 * C_LOAD * VDD / TAU


def test_rc_step_energy_is_near_zero():
    # An ideal RC load draws exactly C vdd^2 from the supply.
    result = reduce(step_response())
    assert abs(internal_energy(result, VDD, C_LOAD, "rise")) < 1e-4 * C_LOAD * VDD ** 2


def test_rc_step_settles():
    assert reduce(step_response())["settled"] is True
    assert reduce(step_response("fall"), "fall")["settled"] is True


def test_record_keeps_every_level():
    result = reduce(step_response())
    assert sorted(result["in"]) == sorted(result["out"]) == ["0.2000", "0.5000", "0.8000"]


def test_waveform_ending_before_stop_raises():
    with pytest.raises(MeasureError):
        reduce(step_response(), stop=T_STOP * 1.01)


def test_waveform_just_short_of_stop_raises():
    with pytest.raises(MeasureError):
        reduce(step_response(), stop=T_STOP * (1 + 2e-6))


def test_waveform_within_stop_tolerance_passes():
    result = reduce(step_response(), stop=T_STOP * (1 + 5e-7))
    assert result["t_stop"] == pytest.approx(T_STOP * (1 + 5e-7))


def test_output_short_of_its_rail_asks_for_a_rerun():
    # A run cut short is refused as unsettled, so it is run again for longer.
    result = reduce(step_response(final=0.7))
    assert result["settled"] is False
    assert "out" not in result


def test_settled_run_whose_input_never_switches_raises():
    columns = step_response()
    columns["vin"] = np.zeros_like(columns["vin"])
    with pytest.raises(MeasureError):
        reduce(columns)


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
@pytest.mark.parametrize("final, settled", [(0.98, False), (0.9895, False), (0.9905, True), (0.995, True)])
def test_output_settle_limit(output_edge, final, settled):
    assert reduce(step_response(output_edge, final=final), output_edge)["settled"] is settled


@pytest.mark.parametrize("share, settled", [(0.02, False), (0.0105, False), (0.0095, True), (0.005, True)])
def test_supply_current_tail(share, settled):
    assert reduce(step_response(supply_tail=share))["settled"] is settled


@pytest.mark.parametrize("share, settled", [(0.02, False), (0.005, True)])
def test_input_current_tail(share, settled):
    assert reduce(step_response(input_tail=share))["settled"] is settled


def test_no_bump_on_a_clean_edge():
    assert reduce(step_response())["bump"] == 0.0
    assert reduce(step_response("fall"), "fall")["bump"] == 0.0


def test_bump_below_starting_rail():
    result = reduce(step_response(dip=0.03))
    assert result["bump"] == pytest.approx(0.03, rel=1e-3)
