import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from waveforms import (MeasurementError, current_figures, grid_figures, lag_figures, read_wrdata, release_figures,
                       trim_figures)

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
STEP = 0.5e-3           # rail volts per sample
SLOPE = 100.0           # V/s, the 0.1 V/ms ramp
NAMES = ["time", "v(ramp)", "v(rail)", "v(rst_n)", "i(vprobe)"]


# SYNTHETIC WAVEFORMS

def triangle(vdd=1.8, step=STEP, hold=100):
    up = np.arange(0, vdd, step)
    return np.concatenate([up, np.full(hold, vdd), up[::-1]])


def monitor(rail, trigger=0.8003, reassert=0.7703):
    out = np.zeros_like(rail)
    high = False
    for k, value in enumerate(rail):
        if value >= trigger:
            high = True
        elif value < reassert:
            high = False
        out[k] = value if high else 0.0
    return out


def rising_half(ramp):
    return np.arange(len(ramp)) <= np.argmax(ramp)


def write_wrdata(path, columns, names=NAMES):
    rows = [" " + " ".join(f"{name:<17}" for name in names)]
    rows += [" " + "  ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


def ramp_file(path, out=None, ripple=0.0, current=None, levels=(0.8003, 0.7703)):
    ramp = triangle()
    time = np.arange(len(ramp)) * STEP / SLOPE
    rail = ramp + ripple / 2 * np.sin(2 * np.pi * 10e3 * time)
    out = monitor(rail, *levels) if out is None else out
    current = np.full(len(ramp), 1e-9) if current is None else current
    return write_wrdata(path, [time, ramp, rail, out, current])


def run(script, *arguments):
    done = subprocess.run([sys.executable, str(SCRIPTS / script), *map(str, arguments)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done, figures


# RELEASE

def test_clean_edge():
    ramp = triangle()
    figures = release_figures(ramp, monitor(ramp), ramp)
    assert figures["function"] == 1
    assert figures["trigger_v"] == pytest.approx(0.8003, abs=1e-3)
    assert figures["reassert_v"] == pytest.approx(0.7703, abs=1e-3)
    assert figures["hysteresis_v"] == pytest.approx(0.030, abs=1e-3)
    assert (figures["edges"], figures["glitches"]) == (2, 0)


@pytest.mark.parametrize("height, glitches", [(0.15, 1), (0.07, 0)])
def test_bump_before_edge(height, glitches):
    ramp = triangle()
    out = monitor(ramp) + np.where(rising_half(ramp) & (ramp > 0.5) & (ramp < 0.52), height, 0.0)
    figures = release_figures(ramp, out, ramp)
    assert figures["glitches"] == glitches
    assert figures["function"] == 1 - glitches
    assert figures["edges"] == 2


@pytest.mark.parametrize("ceiling, function", [(1.65, 0), (1.75, 1)])
def test_high_at_top(ceiling, function):
    ramp = triangle()
    figures = release_figures(ramp, np.minimum(monitor(ramp), ceiling), ramp)
    assert figures["edges"] == 2
    assert figures["function"] == function


def test_rail_falling_to_zero_with_offset():
    ramp = triangle()
    out = np.maximum(monitor(ramp), 0.002)
    figures = release_figures(ramp, out, ramp)
    assert figures["edges"] == 2
    assert figures["function"] == 1
    assert figures["reassert_v"] == pytest.approx(0.7703, abs=1e-3)


def test_partly_released_output():
    ramp = triangle()
    level = np.interp(ramp, [0, 0.2, 0.3, 0.65, 0.8, 0.801, 1.8], [0, 0, 0.3, 0.3, 0.4, 0.801, 1.8])
    out = np.where(rising_half(ramp), level, monitor(ramp))
    figures = release_figures(ramp, out, ramp)
    assert figures["trigger_v"] == pytest.approx(0.80, abs=2e-3)
    assert figures["function"] == 0
    assert figures["glitches"] >= 1


@pytest.mark.parametrize("span, function", [(0.003, 1), (0.008, 0)])
def test_final_rise_span(span, function):
    ramp = triangle()
    start = 0.8 - span / 0.75              # rst_n passes 0.1 V a quarter of the way up
    fraction = np.clip((ramp - start) / (0.8 - start), 0, 1)
    out = np.where(rising_half(ramp) & (ramp < 0.8), ramp / 2 * fraction, monitor(ramp, trigger=0.8))
    figures = release_figures(ramp, out, ramp)
    assert figures["function"] == function
    assert figures["glitches"] == 1 - function


def test_high_at_gate_is_one_glitch():
    ramp = triangle()
    out = monitor(ramp) + np.where(rising_half(ramp) & (ramp > 0.2) & (ramp < 0.3), 0.15, 0.0)
    figures = release_figures(ramp, out, ramp)
    assert figures["function"] == 0
    assert figures["glitches"] == 1


@pytest.mark.parametrize("level, edges", [(0.24, 2), (0.26, 4)])
def test_crossings_below_gate_are_ignored(level, edges):
    ramp = triangle()
    pulse = rising_half(ramp) & (ramp > level - 0.004) & (ramp < level)
    out = np.where(pulse, ramp, monitor(ramp))
    assert release_figures(ramp, out, ramp)["edges"] == edges


def test_no_release():
    ramp = triangle()
    figures = release_figures(ramp, np.zeros_like(ramp), ramp)
    assert figures["function"] == 0
    assert figures["edges"] == 0
    assert "trigger_v" not in figures and "hysteresis_v" not in figures


def test_no_reassert():
    ramp = triangle()
    out = np.where(ramp > 0.8003, ramp, 0.0)
    out[~rising_half(ramp)] = ramp[~rising_half(ramp)]
    figures = release_figures(ramp, out, ramp)
    assert figures["trigger_v"] == pytest.approx(0.8003, abs=1e-3)
    assert "reassert_v" not in figures
    assert figures["function"] == 0


@pytest.mark.parametrize("hysteresis, single", [(0.030, True), (0.010, False)])
def test_ripple_edges(hysteresis, single):
    ramp = triangle()
    rail = ramp + 0.010 * np.sin(2 * np.pi * 10e3 * np.arange(len(ramp)) * STEP / SLOPE)
    figures = release_figures(rail, monitor(rail, 0.8003, 0.8003 - hysteresis), ramp)
    assert (figures["edges"] == 2) == single
    assert figures["glitches"] == 0


# TRIM

LINEAR = [0.61 + 0.048 * code for code in range(8)]


def test_trim_linear():
    figures = trim_figures(LINEAR)
    assert figures["code"] == 4
    assert figures["trimmed_v"] == pytest.approx(0.802)
    assert figures["range_down_v"] == pytest.approx(0.192)
    assert figures["range_up_v"] == pytest.approx(0.144)
    assert figures["step_max_v"] == pytest.approx(0.048)


@pytest.mark.parametrize("low, high, code", [(0.79, 0.82, 3), (0.77, 0.805, 4), (0.775, 0.825, 3), (0.75, 0.85, 3)])
def test_trim_nearest(low, high, code):
    triggers = LINEAR[:3] + [low, high] + LINEAR[5:]
    assert trim_figures(triggers)["code"] == code


@pytest.mark.parametrize("steps", [[0.05, 0.04, 0.045, 0.046, 0.047, 0.048, 0.03],
                                   [0.03, 0.048, 0.047, 0.046, 0.045, 0.04, 0.05]])
def test_trim_steps_either_order(steps):
    figures = trim_figures(np.cumsum([0.62] + steps))
    assert figures["step_max_v"] == pytest.approx(0.05)
    assert figures["step_min_v"] == pytest.approx(0.03)


def test_trim_not_monotonic():
    triggers = list(LINEAR)
    triggers[5] = triggers[6] + 0.01
    assert trim_figures(triggers)["step_min_v"] == pytest.approx(-0.010)


def test_trim_mapping():
    assert trim_figures(dict(enumerate(LINEAR)))["code"] == 4


@pytest.mark.parametrize("triggers", [LINEAR[:7], LINEAR + [1.0], LINEAR[:5] + [np.nan] + LINEAR[6:],
                                      LINEAR[:5] + [None] + LINEAR[6:], {code: LINEAR[code] for code in range(7)},
                                      {code + 1: LINEAR[code] for code in range(8)}])
def test_trim_rejects(triggers):
    with pytest.raises(MeasurementError):
        trim_figures(triggers)


# SUPPLY CURRENT

def current_trace(spike_at=None):
    ramp = triangle()
    time = np.arange(len(ramp)) * STEP / SLOPE
    up = rising_half(ramp)
    nanoamps = 2 + 3 * ramp / 1.8
    nanoamps += np.where(up & (np.abs(ramp - 0.80) < 0.03), 40, 0)
    nanoamps += np.where(~up & (np.abs(ramp - 0.77) < 0.03), 30, 0)
    nanoamps += np.where(~up & (ramp > 0.86) & (ramp < 0.90), 1, 0)
    if spike_at is not None:
        nanoamps += np.where(up & (np.abs(ramp - spike_at) < 0.002), 9, 0)
    return time, ramp, nanoamps * 1e-9


def test_current_figures():
    figures = current_figures(*current_trace(), 0.80, 0.77)
    assert figures["peak_na"] == pytest.approx(5.0)
    assert figures["above_trigger_na"] == pytest.approx(2 + 3 * 0.88 / 1.8, abs=0.01)
    assert figures["top_na"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("offset, peak", [(0.05, 5.0), (0.07, 11 + 3 * 0.87 / 1.8)])
def test_current_guard(offset, peak):
    figures = current_figures(*current_trace(0.80 + offset), 0.80, 0.77)
    assert figures["peak_na"] == pytest.approx(peak, abs=0.01)


# READING

def test_read_columns(tmp_path):
    path = ramp_file(tmp_path / "ramp.dat")
    rail, time = read_wrdata(path, ["V(RAIL)", "time"])
    assert time[1] == pytest.approx(STEP / SLOPE)
    assert rail[1] == pytest.approx(STEP)


@pytest.mark.parametrize("change", [
    lambda lines: lines.__setitem__(5, lines[5].rsplit(maxsplit=1)[0]),
    lambda lines: lines.__setitem__(5, lines[5] + " 1.0"),
    lambda lines: lines.__setitem__(5, lines[5].replace("e", "x", 1)),
    lambda lines: lines.__setitem__(5, lines[5].rsplit(maxsplit=1)[0] + " nan"),
    lambda lines: lines.__setitem__(5, lines[5].rsplit(maxsplit=1)[0] + " -inf"),
    lambda lines: lines.__setitem__(5, lines[5].rsplit(maxsplit=1)[0] + " 1e999"),
    lambda lines: lines.__setitem__(5, lines[4]),
    lambda lines: lines.insert(5, lines[6]),
    lambda lines: lines.insert(5, ""),
    lambda lines: lines.__delitem__(slice(5, None)),
    lambda lines: lines.__delitem__(0),
    lambda lines: lines.__setitem__(0, lines[0].replace("v(ramp)", "time")),
], ids=["short row", "long row", "word", "nan", "inf", "overflow", "time repeats", "time falls", "blank line",
        "few rows", "no names", "two time columns"])
def test_read_rejects(tmp_path, change):
    path = ramp_file(tmp_path / "ramp.dat")
    lines = path.read_text().split("\n")
    change(lines)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["time", "v(rail)", "v(rst_n)"])


def test_read_missing(tmp_path):
    path = ramp_file(tmp_path / "ramp.dat")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["time", "v(rail)", "v(vdd)"])
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.dat", ["time"])


# LAG

def test_lag_known():
    ramp = {"trigger_v": 0.812, "reassert_v": 0.770}
    slow = {"trigger_v": 0.800, "reassert_v": 0.776}
    figures = lag_figures(ramp, slow)
    assert figures["rise_v"] == pytest.approx(0.012)
    assert figures["fall_v"] == pytest.approx(0.006)
    assert figures["trigger_dc_v"] == 0.800 and figures["reassert_dc_v"] == 0.776
    assert figures["hysteresis_dc_v"] == pytest.approx(0.024)


def test_lag_ramp_early():
    figures = lag_figures({"trigger_v": 0.795, "reassert_v": 0.781}, {"trigger_v": 0.800, "reassert_v": 0.776})
    assert figures["rise_v"] == pytest.approx(-0.005) and figures["fall_v"] == pytest.approx(-0.005)


@pytest.mark.parametrize("missing", ["trigger_v", "reassert_v"])
@pytest.mark.parametrize("side", ["ramp", "slow"])
def test_lag_missing(missing, side):
    figures = {"ramp": {"trigger_v": 0.81, "reassert_v": 0.77}, "slow": {"trigger_v": 0.80, "reassert_v": 0.776}}
    del figures[side][missing]
    with pytest.raises(MeasurementError):
        lag_figures(figures["ramp"], figures["slow"])


# GRID

def test_grid_early_release():
    figures = grid_figures({"trigger_v": 0.717}, {"trigger_v": 0.808})
    assert figures["early_v"] == pytest.approx(-0.091)
    assert figures["trigger_reference_v"] == 0.808


def test_grid_late_release():
    figures = grid_figures({"trigger_v": 0.812}, {"trigger_v": 0.806})
    assert figures["early_v"] == pytest.approx(0.006)


@pytest.mark.parametrize("side", ["ramp", "reference"])
def test_grid_missing(side):
    figures = {"ramp": {"trigger_v": 0.81}, "reference": {"trigger_v": 0.80}}
    del figures[side]["trigger_v"]
    with pytest.raises(MeasurementError):
        grid_figures(figures["ramp"], figures["reference"])


# READERS

def test_ramp_reader(tmp_path):
    done, figures = run("release_figures.py", "ramp", ramp_file(tmp_path / "ramp.dat"))
    assert done.returncode == 0
    assert list(figures) == ["trigger_v", "reassert_v", "hysteresis_v", "function"]
    assert float(figures["hysteresis_v"]) == pytest.approx(0.030, abs=1e-3)
    assert figures["function"] == "1"


def test_ramp_reader_no_release(tmp_path):
    done, figures = run("release_figures.py", "ramp", ramp_file(tmp_path / "ramp.dat", out=np.zeros(len(triangle()))))
    assert done.returncode == 0
    assert figures == {"function": "0"}


def test_ripple_reader(tmp_path):
    done, figures = run("release_figures.py", "ripple", ramp_file(tmp_path / "ripple.dat", ripple=0.020))
    assert done.returncode == 0
    assert figures == {"edges": "2", "glitches": "0"}


@pytest.mark.parametrize("script", [["release_figures.py", "ramp"], ["release_figures.py", "ripple"], ["current_figures.py"]])
def test_readers_fail_on_bad_input(tmp_path, script):
    good = ramp_file(tmp_path / "good.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text(good.read_text().replace("e-", "e--", 1))
    prefix = "100=" if script[0] == "current_figures.py" else ""
    for arguments in ([prefix + str(tmp_path / "none.dat")], [prefix + str(bad)], [prefix + str(good), "--rail", "v(vdd)"]):
        done, figures = run(*script, *arguments)
        assert done.returncode != 0 and not figures
        assert len(done.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("order", [["000", "100"], ["100", "000"]])
def test_current_reader(tmp_path, order):
    time, ramp, drawn = current_trace()
    scale = {"000": 7 / 5, "100": 9 / 5}
    paths = {}
    for code in order:
        # the supplying source reads drawn current as negative
        paths[code] = ramp_file(tmp_path / f"{code}.dat", current=-scale[code] * drawn)
    done, figures = run("current_figures.py", *[f"{code}={paths[code]}" for code in order], "--sign", "-1")
    assert done.returncode == 0
    assert float(figures["peak_na"]) == pytest.approx(9.0, abs=0.01)
    assert float(figures["peak_000_na"]) == pytest.approx(7.0, abs=0.01)
    assert float(figures["top_100_na"]) == pytest.approx(9.0, abs=0.01)
    assert "above_trigger_000_na" in figures
    assert set(figures) == {"peak_na"} | {f"{name}_{code}_na" for name in ("peak", "above_trigger", "top") for code in order}


def test_lag_reader(tmp_path):
    fast = ramp_file(tmp_path / "ramp.dat", levels=(0.8123, 0.7603))
    slow = ramp_file(tmp_path / "slow.dat", levels=(0.8003, 0.7703))
    done, figures = run("release_figures.py", "lag", fast, slow)
    assert done.returncode == 0
    assert list(figures) == ["rise_v", "fall_v", "trigger_dc_v", "reassert_dc_v", "hysteresis_dc_v"]
    assert float(figures["rise_v"]) == pytest.approx(0.012, abs=1e-3)
    assert float(figures["fall_v"]) == pytest.approx(0.010, abs=1e-3)
    assert float(figures["hysteresis_dc_v"]) == pytest.approx(0.030, abs=1e-3)


def test_lag_reader_fails(tmp_path):
    fast = ramp_file(tmp_path / "ramp.dat")
    flat = ramp_file(tmp_path / "flat.dat", out=np.zeros(len(triangle())))
    for arguments in ([fast], [fast, tmp_path / "none.dat"], [fast, flat], [flat, fast]):
        done, figures = run("release_figures.py", "lag", *arguments)
        assert done.returncode != 0 and not figures
    done, figures = run("release_figures.py", "ramp", fast, fast)
    assert done.returncode != 0 and not figures


def test_grid_reader(tmp_path):
    early = ramp_file(tmp_path / "ramp.dat", levels=(0.7543, 0.7103))
    reference = ramp_file(tmp_path / "reference.dat", levels=(0.8003, 0.7703))
    done, figures = run("release_figures.py", "grid", early, reference)
    assert done.returncode == 0
    assert list(figures) == ["function", "trigger_v", "reassert_v", "hysteresis_v", "early_v", "trigger_reference_v"]
    assert figures["function"] == "1"
    assert float(figures["early_v"]) == pytest.approx(-0.046, abs=1e-3)
    assert float(figures["hysteresis_v"]) == pytest.approx(0.044, abs=1e-3)
    done, figures = run("release_figures.py", "grid", reference, early)
    assert float(figures["early_v"]) == pytest.approx(0.046, abs=1e-3)


def test_grid_reader_fails(tmp_path):
    ramp = ramp_file(tmp_path / "ramp.dat")
    flat = ramp_file(tmp_path / "flat.dat", out=np.zeros(len(triangle())))
    for arguments in ([ramp], [ramp, tmp_path / "none.dat"], [ramp, flat]):
        done, figures = run("release_figures.py", "grid", *arguments)
        assert done.returncode != 0 and "early_v" not in figures
    done, figures = run("release_figures.py", "grid", flat, ramp)
    assert done.returncode != 0 and figures == {"function": "0"}
