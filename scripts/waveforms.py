import math
import re
from collections.abc import Mapping
from pathlib import Path

import numpy as np

GATE_V = 0.25           # half-rail crossings count from this rail up
LOW_V = 0.1             # rst_n is low below this, and within this of the rail when high
RISE_SPAN_V = 0.005     # longest final rise of rst_n, in volts of the underlying ramp
TOP_BAND_V = 0.010      # the top of a ramp, and of the rail, in the current figures
GUARD_V = 0.060         # current samples this close to a threshold are left out
ABOVE_TRIGGER_V = (0.060, 0.100)
TRIM_TARGET_V = 0.80
TRIM_CODES = 8
MIN_ROWS = 8

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class MeasurementError(ValueError):
    pass


# READING

def read_wrdata(path, names, min_rows=MIN_ROWS):
    """Returns the named columns of an ngspice wrdata file as arrays, in the order of names."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = [word.lower() for word in lines[0].split()]
    if not header or NUMBER.fullmatch(header[0]):
        raise MeasurementError(f"{path} has no line of names (set wr_vecnames before wrdata)")
    if header.count(header[0]) > 1:
        raise MeasurementError(f"{path} repeats '{header[0]}' (set wr_singlescale before wrdata)")

    columns = []
    for name in names:
        count = header.count(name.lower())
        if count == 0:
            raise MeasurementError(f"{path} has no column '{name}' (it has {' '.join(header)})")
        if count > 1:
            raise MeasurementError(f"{path} has column '{name}' {count} times")
        columns.append(header.index(name.lower()))

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(words)} values, not {len(header)}")
        for word in words:
            if not NUMBER.fullmatch(word):
                raise MeasurementError(f"{path} line {number} holds '{word}', which is not a number")
        rows.append([float(word) for word in words])
    if len(rows) < min_rows:
        raise MeasurementError(f"{path} has {len(rows)} rows, fewer than {min_rows}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        number = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0]) + 2
        raise MeasurementError(f"{path} line {number} holds a value out of range")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = int(np.flatnonzero(steps <= 0)[0]) + 3
        raise MeasurementError(f"{path} line {number}: {header[0]} does not increase")
    return tuple(data[:, column] for column in columns)


# CROSSINGS

def crossings(signal, level=0.0):
    """Returns the fractional sample positions where signal crosses level, and +1 (up) or -1 (down) for each."""
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return index + fraction, np.where(above[index + 1], 1, -1)


def at(values, positions):
    """Interpolates values linearly at fractional sample positions."""
    return np.interp(positions, np.arange(len(values)), values)


def _first_passage(rail, level):
    if rail[0] > level:
        return 0.0
    positions, directions = crossings(rail, level)
    rising = positions[directions > 0]
    return float(rising[0]) if len(rising) else None


# RELEASE

def release_figures(rail, out, ramp):
    """Measures one ramp up and down of the rail.

    Returns a dict with trigger_v, reassert_v, hysteresis_v, function, edges and glitches, leaving out a
    figure that cannot be measured, and a list of the reasons why function is 0 under 'failures'.
    """
    rail, out, ramp = (np.asarray(values, dtype=float) for values in (rail, out, ramp))
    if not len(rail) == len(out) == len(ramp):
        raise MeasurementError("rail, rst_n and ramp differ in length")
    figures = {}
    failures = []

    # half-rail crossings with the rail at the gate level or above
    positions, directions = crossings(out - rail / 2)
    kept = at(rail, positions) >= GATE_V
    positions, directions = positions[kept], directions[kept]
    rising, falling = positions[directions > 0], positions[directions < 0]
    figures["edges"] = len(positions)

    trigger = float(rising[0]) if len(rising) else None
    if trigger is not None:
        figures["trigger_v"] = float(at(rail, trigger))
        later = falling[falling > trigger]
        if len(later):
            figures["reassert_v"] = float(at(rail, later[0]))
            figures["hysteresis_v"] = figures["trigger_v"] - figures["reassert_v"]

    # edge count and order
    peak = int(np.argmax(ramp))
    if trigger is None:
        failures.append("rst_n never rises through half the rail")
    if len(rising) != 1 or len(falling) != 1:
        failures.append(f"rst_n crosses half the rail {len(rising)} times up and {len(falling)} times down")
    elif not rising[0] < peak < falling[0]:
        failures.append("rst_n crosses half the rail on the wrong side of the ramp's top")

    # high at the top
    top = ramp >= ramp[peak] - TOP_BAND_V
    if np.any(np.abs(out[top] - rail[top]) > LOW_V):
        failures.append(f"rst_n is more than {LOW_V} V from the rail at the top of the ramp")

    start = _first_passage(rail, GATE_V)
    if start is None:
        failures.append(f"the rail never reaches {GATE_V} V")
        figures["function"] = 0
        figures["failures"] = failures
        return figures

    # low window and glitches
    end = trigger if trigger is not None else float(peak)
    glitches = 0
    high_at_start = float(at(out, start)) > LOW_V
    if high_at_start:
        failures.append(f"rst_n is above {LOW_V} V when the rail passes {GATE_V} V")

    low_positions, low_directions = crossings(out, LOW_V)
    inside = (low_positions > start) & (low_positions < end)
    falls = int(np.count_nonzero(inside & (low_directions < 0)))
    glitches += falls
    # An output already above 0.1 V at the gate counts once, by its fall when it has one.
    if high_at_start and falls == 0:
        glitches += 1

    if trigger is not None:
        rises = low_positions[(low_directions > 0) & (low_positions < trigger)]
        rise = float(rises[-1]) if len(rises) else 0.0
        window = np.arange(math.ceil(start), math.floor(rise) + 1)
        if len(window) and np.any(out[window] > LOW_V):
            failures.append(f"rst_n rises above {LOW_V} V before its final rise")
        span = float(at(ramp, trigger) - at(ramp, rise))
        if span > RISE_SPAN_V:
            failures.append(f"rst_n takes {span * 1e3:.1f} mV of ramp to rise from {LOW_V} V to half the rail")
            glitches += 1

    figures["glitches"] = glitches
    figures["function"] = 0 if failures else 1
    figures["failures"] = failures
    return figures


# LAG

def lag_figures(ramp, slow):
    """Takes the release figures of the corner's ramp and of a slow ramp, and returns the lag of each edge.

    The rising lag is the ramp trigger less the slow one, and the falling lag the slow reassert level less
    the ramp's, so both are positive when the ramp makes the output late.
    """
    for label, figures in (("ramp", ramp), ("slow ramp", slow)):
        missing = [name for name in ("trigger_v", "reassert_v") if name not in figures]
        if missing:
            raise MeasurementError(f"the {label} has no {' or '.join(missing)}")
    return {
        "rise_v": ramp["trigger_v"] - slow["trigger_v"],
        "fall_v": slow["reassert_v"] - ramp["reassert_v"],
        "trigger_dc_v": slow["trigger_v"],
        "reassert_dc_v": slow["reassert_v"],
        "hysteresis_dc_v": slow["trigger_v"] - slow["reassert_v"],
    }


# GRID

def grid_figures(ramp, reference):
    """Takes the release figures of a ramp and of the grid's slowest ramp at the same process and temperature.

    early_v is the ramp's trigger less the reference's, so it is negative when the ramp releases first.
    """
    for label, figures in (("ramp", ramp), ("reference ramp", reference)):
        if "trigger_v" not in figures:
            raise MeasurementError(f"the {label} has no trigger")
    return {"early_v": ramp["trigger_v"] - reference["trigger_v"], "trigger_reference_v": reference["trigger_v"]}


# TRIM

def nearest_code(triggers, target=TRIM_TARGET_V):
    """The code whose trigger is nearest the target, and of two equally near (within 1 nV) the lower one.

    triggers maps integer codes to numbers; the codes need not be all eight, nor in order.
    """
    codes = sorted(triggers)
    distance = np.abs(np.array([triggers[code] for code in codes], dtype=float) - target)
    return codes[int(np.flatnonzero(distance <= distance.min() + 1e-9)[0])]


def trim_figures(triggers, target=TRIM_TARGET_V):
    """Takes the triggers of codes 0 to 7 (a sequence, or a mapping from the integer code) and returns the trim figures.

    The code nearest the target is chosen, and of two codes equally near (within 1 nV) the lower one.
    """
    if isinstance(triggers, Mapping):
        missing = [code for code in range(TRIM_CODES) if code not in triggers]
        extra = [code for code in triggers if code not in range(TRIM_CODES)]
        if missing or extra:
            raise MeasurementError(f"trim codes missing {missing} or unknown {extra}")
        triggers = [triggers[code] for code in range(TRIM_CODES)]
    triggers = list(triggers)
    if len(triggers) != TRIM_CODES:
        raise MeasurementError(f"{len(triggers)} trim triggers, not {TRIM_CODES}")
    try:
        values = np.array(triggers, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"trim triggers are not all numbers: {triggers}") from None
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"trim triggers are not all finite: {triggers}")

    code = nearest_code(dict(enumerate(values)), target)
    steps = np.diff(values)
    return {
        "code": code,
        "trimmed_v": float(values[code]),
        "range_down_v": float(values[4] - values[0]),
        "range_up_v": float(values[7] - values[4]),
        "step_max_v": float(steps.max()),
        "step_min_v": float(steps.min()),
    }


# SUPPLY CURRENT

def _weights(time):
    spans = np.diff(time)
    return np.concatenate([[spans[0]], spans[:-1] + spans[1:], [spans[-1]]]) / 2


def _mean(values, weights, mask):
    if not np.any(mask):
        return None
    return float(np.sum(values[mask] * weights[mask]) / np.sum(weights[mask]))


def current_figures(time, rail, drawn, trigger_v, reassert_v, vdd=1.8):
    """Returns peak_na, above_trigger_na and top_na from the current drawn from the rail, in amperes.

    A figure whose window holds no sample is left out.
    """
    time, rail, drawn = (np.asarray(values, dtype=float) for values in (time, rail, drawn))
    if not len(time) == len(rail) == len(drawn):
        raise MeasurementError("time, rail and current differ in length")
    nanoamps = drawn * 1e9
    weights = _weights(time)
    figures = {}

    # peak away from both thresholds
    kept = (rail >= 0) & (rail <= vdd)
    kept &= (np.abs(rail - trigger_v) > GUARD_V) & (np.abs(rail - reassert_v) > GUARD_V)
    if np.any(kept):
        figures["peak_na"] = float(nanoamps[kept].max())

    # just above the trigger on the way up
    rising = np.arange(len(rail)) <= np.argmax(rail)
    low, high = (trigger_v + offset for offset in ABOVE_TRIGGER_V)
    value = _mean(nanoamps, weights, rising & (rail >= low) & (rail <= high))
    if value is not None:
        figures["above_trigger_na"] = value

    # top of the rail
    value = _mean(nanoamps, weights, np.abs(rail - vdd) <= TOP_BAND_V)
    if value is not None:
        figures["top_na"] = value
    return figures


# PRINTING

def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    if name.endswith("_na"):
        return f"{name} = {value:.4f}"
    return f"{name} = {value:.6f}"


def print_figures(figures, names):
    """Prints the named figures that were measured, one 'name = number' line each."""
    for name in names:
        if name in figures:
            print(format_figure(name, figures[name]))
