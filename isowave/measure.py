# ------------------------------------------------------------------------------
# measure.py  Crossings, delay, slew, energy and pin charge
# ------------------------------------------------------------------------------
import numpy as np

# Output levels kept after a transient, as fractions of vdd. The ECSM set is
# dense near the rails; the slew and delay thresholds are added per library.
ECSM_LEVELS = (0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98)
SETTLE_FRACTION = 0.01          # of vdd for the output, of the peak for source currents
TAIL_FRACTION = 0.1


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossing(time, wave, level, direction):
    """Last time the wave passes level in the given direction, linear between samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size or not (np.all(np.isfinite(wave)) and np.all(np.isfinite(time))):
        raise MeasureError("waveform is empty, short or not finite")
    if direction == "rise":
        before, after = wave[:-1] < level, wave[1:] >= level
    elif direction == "fall":
        before, after = wave[:-1] > level, wave[1:] <= level
    else:
        raise ValueError(direction)
    hits = np.nonzero(before & after)[0]
    if hits.size == 0:
        raise MeasureError(f"wave never {direction}s through {level:.4g}")
    k = hits[-1]
    v0, v1 = wave[k], wave[k + 1]
    return float(time[k] + (level - v0) * (time[k + 1] - time[k]) / (v1 - v0))


def integral(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    return float(np.sum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time)))


# ------------------------------------------------------------------------------
# Transient reduction
# ------------------------------------------------------------------------------

def reduce_transient(columns, vdd, input_edge, output_edge, levels, t_stop):
    """Compact record of one transient: crossing times, charges and settling."""
    time = columns["time"]
    vin, vout = columns["vin"], columns["vout"]
    if time[-1] < t_stop * (1 - 1e-6):
        raise MeasureError(f"waveform ends at {time[-1]:.4g} s before the stop time {t_stop:.4g} s")

    # A buffer's output can settle while its inner node still draws charge, so the
    # supply and input currents must have died down as well. Their mean over the
    # last tenth is taken because trapezoidal integration rings from step to step.
    target = vdd if output_edge == "rise" else 0.0
    tail = time >= time[-1] - TAIL_FRACTION * (time[-1] - time[0])
    quiet = all(abs(integral(time[tail], columns[name][tail]) / (time[-1] - time[tail][0]))
                <= SETTLE_FRACTION * np.max(np.abs(columns[name])) for name in ("ivdd", "iin"))
    settled = bool(abs(float(vout[-1]) - target) <= SETTLE_FRACTION * vdd and quiet)
    if not settled:
        # A run cut short may not reach the outer levels yet; it is run again longer.
        return {"t_stop": float(t_stop), "v_out_end": float(vout[-1]), "settled": False}

    record = {
        "t_stop": float(t_stop),
        "in": {f"{level:.4f}": crossing(time, vin, level * vdd, input_edge) for level in levels},
        "out": {f"{level:.4f}": crossing(time, vout, level * vdd, output_edge) for level in levels},
        "q_vdd": -integral(time, columns["ivdd"]),
        "q_in": -integral(time, columns["iin"]),
        "i_vdd_start": -float(columns["ivdd"][0]),
        "i_vdd_end": -float(columns["ivdd"][-1]),
        "v_out_end": float(vout[-1]),
        "settled": True,
    }

    # Excursion beyond the starting rail before the output reaches its midpoint
    half = record["out"][f"{0.5:.4f}"]
    early = vout[time <= half]
    start_rail = 0.0 if output_edge == "rise" else vdd
    excess = (start_rail - early) if output_edge == "rise" else (early - start_rail)
    record["bump"] = float(max(0.0, excess.max())) if early.size else 0.0
    return record


def level_key(level):
    return f"{level:.4f}"


def delay(record, in_level, out_level):
    return record["out"][level_key(out_level)] - record["in"][level_key(in_level)]


def slew(record, lower, upper, edge, derate=1.0):
    t_lower = record["out"][level_key(lower)]
    t_upper = record["out"][level_key(upper)]
    span = (t_upper - t_lower) if edge == "rise" else (t_lower - t_upper)
    if span <= 0:
        raise MeasureError("output slew is not positive")
    return span / derate


def internal_energy(record, vdd, load, output_edge):
    """Supply energy of one edge, less leakage and the load's C vdd^2 where vdd charges it."""
    supply = vdd * record["q_vdd"]
    leakage = vdd * 0.5 * (record["i_vdd_start"] + record["i_vdd_end"]) * record["t_stop"]
    charged = load * vdd * vdd if output_edge == "rise" else 0.0
    return supply - leakage - charged


def pin_capacitance(record, vdd):
    """Charge drawn from the input source over the swing."""
    return abs(record["q_in"]) / vdd
