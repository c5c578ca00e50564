import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import datasheet_plots as sheet
from waveforms import MeasurementError

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet_plots.py"
STEP = 0.5e-3           # rail volts per sample
SLOPE = 100.0           # V/s


# SYNTHETIC RUN

def triangle(vdd=1.8, hold=100):
    up = np.arange(0, vdd, STEP)
    return np.concatenate([up, np.full(hold, vdd), up[::-1]])


def monitor(rail, trigger, reassert):
    out = np.zeros_like(rail)
    high = False
    for k, value in enumerate(rail):
        high = value >= trigger or (high and value >= reassert)
        out[k] = value if high else 0.0
    return out


def write_wrdata(path, names, columns):
    rows = [" " + " ".join(f"{name:<17}" for name in names)]
    rows += [" " + "  ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def case(tmp_path):
    """The case's run with its wave files: the typical ramp releases at 0.80025 V and reasserts at 0.77025 V,
    and the current rises linearly to 6 nA (code 000) and 5 nA (code 100) at 1.8 V."""
    shutil.copytree(CASE, tmp_path / "case")
    root = tmp_path / "case"
    rail = triangle()
    time = np.arange(len(rail)) * STEP / SLOPE
    spec = root / "run" / "spec"
    write_wrdata(spec / "ramp" / "tt" / "ramp.dat", ["time", "v(ramp)", "v(rail)", "v(rst_n)"],
                 [time, rail, rail, monitor(rail, 0.8003, 0.7703)])
    for code, levels, offset in (("000", (0.6203, 0.5903), 2e-9), ("100", (0.8003, 0.7703), 1e-9)):
        write_wrdata(spec / "current" / "tt" / f"current_{code}.dat", ["time", "v(ramp)", "v(rail)", "v(rst_n)", "i(vprobe)"],
                     [time, rail, rail, monitor(rail, *levels), offset + 4e-9 * rail / 1.8])
    return root


def build(root, model=True, out=None):
    out = out or root / "out"
    sheet.build(root / "run", root / "signoff" / "rail_monitor.toml", root / "model_sweeps.csv", out, model=model)
    return out


def table_rows(text):
    """The cells of the generated list-tables in the text, one list a row."""
    rows = []
    for line in text.split("\n"):
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def tables(text):
    return [table_rows(part) for part in text.split(".. list-table::")[1:]]


# WHOLE RUN

def test_build_writes_every_fragment_and_plot(case):
    out = build(case)
    fragments = sorted(path.name for path in out.glob("*.rst"))
    assert fragments == ["characteristics.rst", "current_figure.rst", "grid.rst", "grid_shift.rst", "histogram_figure.rst", "ramp_figure.rst",
                         "ramp_lag.rst", "tempco_figure.rst", "trim.rst", "trim_figure.rst", "trim_temperature.rst"]
    for path in out.glob("*.rst"):
        assert path.read_text().split("\n")[0] == sheet.GENERATED
    for name in ("ramp", "trim", "tempco", "current", "histogram"):
        path = out / f"{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100_000
        width, height = np.frombuffer(path.read_bytes()[16:24], dtype=">u4")
        assert (width, height) == (600, 400)


def test_characteristics_figures(case):
    rows = {row[0]: row for row in table_rows((build(case) / "characteristics.rst").read_text())[1:]}
    # the trimmed trigger has only samples, so its typical figure is the nominal trim run's
    assert rows["trigger after trim at 27 C"][1:5] == ["0.750 to 0.850", "0.808", "0.826 (ss_cold, 27 C, sample 1)", "V"]
    assert rows["trigger after trim at 27 C"][5] == "rail_monitor trim, tt, ss_cold at 27 C, 3 samples at each"
    assert rows["trigger sigma before trim"][2:6] == ["15.3", "15.3 (tt, 3 samples)", "mV", "rail_monitor ramp, tt, 3 samples at tt"]
    assert rows["trigger sigma before trim"][7] == "missed, +15.3 mV against +15.0 mV"
    assert rows["stretch: untrimmed shift to 70 C"][1:4] == ["±80.0", "100.0", "100.0 (tt)"]
    assert rows["stretch: untrimmed shift to 70 C"][7] == "stretch row, missed, +100.0 mV against +80.0 mV"
    assert rows["largest step between adjacent codes"][1:4] == ["≤ 50.0", "47.0", "47.0 (tt)"]
    assert rows["releases once at every corner (1 = yes)"][4] == "none"
    assert rows["DC current"][6] == "extracted core, schematic buffer"
    assert rows["model against transistors"][2:4] == ["4.0", "4.0 (tt)"]
    assert rows["model against transistors"][6] == "Verilog-A model against the extracted core"
    assert rows["rising lag"][7] == "met"


def test_trim_and_model_tables(case):
    out = build(case)
    codes, spread = tables((out / "trim.rst").read_text())
    assert codes[0] == ["Code", "tt (V)", "tt step (mV)", "Samples at tt", "Samples at ss_cold"]
    # tt chose 100, 100, 011 and ss_cold 101, 100, 101
    assert codes[1] == ["000", "0.620", "n/a", "0", "0"]
    assert codes[4:7] == [["011", "0.761", "47.0", "1", "0"], ["100", "0.808", "47.0", "2", "1"],
                          ["101", "0.855", "47.0", "0", "2"]]
    assert [row[3:] for row in codes[7:]] == [["0", "0"], ["0", "0"]]
    # tt 0.800, 0.790, 0.810 and ss_cold 0.826, 0.776, 0.801, so least and greatest come in both orders
    assert spread == [["Corner", "Samples", "Mean (V)", "Sigma (mV)", "Least (V)", "Greatest (V)"],
                      ["tt", "3", "0.800", "10.0", "0.790", "0.810"], ["ss_cold", "3", "0.801", "25.0", "0.776", "0.826"]]
    assert "3 mismatch samples at 27 C at each of tt and ss_cold" in (out / "trim.rst").read_text()
    model = table_rows((out / "trim_temperature.rst").read_text())
    assert model[1][1:] == ["0.550", "0.700", "0.530", "0.680"]
    assert ["tt", "70", "+4.0", "101"] in model and ["ss_cold", "0", "-2.0", "000"] in model


def test_figure_captions(case):
    out = build(case)
    assert "released at 0.800 V and asserted again at 0.770 V (30.0 mV of hysteresis)" in (out / "ramp_figure.rst").read_text()
    assert "the peak is 6.0 nA at code 000 and 5.0 nA at code 100" in (out / "current_figure.rst").read_text()
    assert "Mean 0.813 V, sigma 15.3 mV" in (out / "histogram_figure.rst").read_text()
    assert "model swept from 0 to 70 C" in (out / "tempco_figure.rst").read_text()
    trim = (out / "trim_figure.rst").read_text()
    assert "one of the 3 mismatch samples at each of tt and ss_cold" in trim and "0.75 to 0.85 V window" in trim


def test_without_model(case):
    shutil.rmtree(case / "run" / "spec" / "model")
    (case / "model_sweeps.csv").unlink()
    lines = (case / "run" / "spec" / "values.csv").read_text().split("\n")
    (case / "run" / "spec" / "values.csv").write_text("\n".join(line for line in lines if not line.startswith("model_trigger")))
    with pytest.raises(MeasurementError, match="model_trigger"):
        build(case)

    out = build(case, model=False)
    rows = {row[0]: row for row in table_rows((out / "characteristics.rst").read_text())}
    assert rows["model against transistors"][2:4] == ["not measured", "not measured"]
    assert rows["model against transistors"][7] == "not measured in this run"
    assert "was not part of this run" in (out / "trim_temperature.rst").read_text()


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("path", [
    "run/spec/model/ss_cold/triggers.csv", "model_sweeps.csv", "run/spec/trim/ss_cold_temp_27_sample_2/command.log",
    "run/spec/ramp/tt_sample_3/post.log", "run/spec/tempco/ss_cold/command.log", "run/spec/lag/tt/post.log",
    "run/spec/current/tt/current_100.dat", "run/spec/ramp/tt/ramp.dat", "run/netlists/detector_core.spice",
    "run/spec/values.csv", "signoff/case_limits.toml"])
def test_missing_file_fails(case, path):
    (case / path).unlink()
    with pytest.raises(MeasurementError):
        build(case)
    assert not (case / "out").exists()


@pytest.mark.parametrize("row", ["trim_step_max,tt", "trimmed_trigger,ss_cold temp=27 sample 2", "lag_rise,ss_cold"])
def test_missing_value_row_fails(case, row):
    path = case / "run" / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().split("\n") if not line.startswith(row)))
    with pytest.raises(MeasurementError):
        build(case)


@pytest.mark.parametrize("folder", ["trim/tt_temp_27_sample_3", "trim/ss_cold_temp_27_sample_1", "ramp/tt_sample_2"])
def test_missing_sample_folder_fails(case, folder):
    shutil.rmtree(case / "run" / "spec" / folder)
    with pytest.raises(MeasurementError, match="samples"):
        build(case)
    assert not (case / "out").exists()


def test_extra_sample_folder_fails(case):
    shutil.copytree(case / "run/spec/ramp/tt_sample_3", case / "run/spec/ramp/tt_sample_5")
    with pytest.raises(MeasurementError, match="samples"):
        build(case)


@pytest.mark.parametrize("sample, line", [
    ("tt_temp_27_sample_2", "trimmed_v = 0.790000\n"), ("ss_cold_temp_27_sample_3", "code = 5\n"),
    ("tt_temp_27_sample_1", "code = 4\ntrimmed_v = 0.800000\n")])
def test_sample_without_code_or_trigger_fails(case, sample, line):
    log = case / "run" / "spec" / "trim" / sample / "command.log"
    assert line in log.read_text()
    log.write_text(log.read_text().replace(line, ""))
    with pytest.raises(MeasurementError, match="prints no"):
        build(case)


@pytest.mark.parametrize("path, old, new", [
    ("run/spec/trim/tt/command.log", "trigger_011_v = ", "trigger_011_v: "),
    ("run/spec/trim/tt/command.log", "trigger_011_v = ", "trigger_012_v = "),
    ("run/spec/trim/ss_cold_temp_27_sample_2/command.log", "code = 4", "code = 4.5"),
    ("run/spec/trim/ss_cold_temp_27_sample_2/command.log", "code = 4", "code = 8"),
    ("run/spec/trim/ss_cold_temp_27_sample_2/command.log", "code = 4", "code = -1"),
    ("run/spec/trim/tt_temp_27_sample_3/command.log", "trimmed_v = 0.810000", "trimmed_v = 0.81O000"),
    ("run/spec/trim/tt_temp_27_sample_3/command.log", "trimmed_v = 0.810000", "trimmed_v = 0.810000\ntrimmed_v = 0.8"),
    ("run/spec/tempco/tt/command.log", "0.900000", "0.9x"),
    ("run/spec/values.csv", "0.047000", "n/a"),
    ("run/spec/values.csv", "sigma of 3 samples", "sigma of three samples"),
    ("run/spec/values.csv", "trim_step_max,tt,0.047000,V", "trim_step_max,tt,0.047000,mV"),
    ("run/spec/model/tt/triggers.csv", "5,70,", "5.0,70,"),
    ("run/spec/model/tt/triggers.csv", "code,temp_c", "code,temperature"),
    ("model_sweeps.csv", "tt,4,35,0.1,", "tt,4,35,1.0,"),
])
def test_garbled_input_fails(case, path, old, new):
    target = case / path
    assert old in target.read_text()
    target.write_text(target.read_text().replace(old, new, 1))
    with pytest.raises(MeasurementError):
        build(case)


def test_run_figures_must_match_wave_files(case):
    for path, old, new in (("run/spec/ramp/tt/post.log", "trigger_v = 0.800250", "trigger_v = 0.810250"),
                           ("run/spec/current/tt/post.log", "peak_100_na = 5.0000", "peak_100_na = 10.0000"),
                           ("run/spec/values.csv", "0.015275", "0.012472"),
                           ("run/spec/trim/tt_temp_27_sample_3/command.log", "0.810000", "0.811000"),
                           ("run/spec/trim/ss_cold_temp_27_sample_1/command.log", "0.826000", "0.776000")):
        target = case / path
        text = target.read_text()
        target.write_text(text.replace(old, new))
        with pytest.raises(MeasurementError):
            build(case)
        target.write_text(text)


def test_script_exits_on_missing_run(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "nothing"), "--out", str(tmp_path / "out")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "datasheet_plots:" in done.stderr
    assert not (tmp_path / "out").exists()


# PARTS

SPEC = {"name": "row", "min": 0.75, "max": 0.85}


@pytest.mark.parametrize("values", [(0.78, 0.84), (0.84, 0.78)])
def test_worst_entry_in_both_orders(values):
    entries = [{"value": value} for value in values]
    assert sheet.worst_entry(SPEC, entries)["value"] == 0.84
    assert sheet.worst_entry({"name": "row", "max": 20}, entries)["value"] == 0.84
    assert sheet.worst_entry({"name": "row", "min": 0}, entries)["value"] == 0.78


def test_margin_sign():
    assert sheet.margin(SPEC, 0.80) == pytest.approx(0.05)
    assert sheet.margin(SPEC, 0.87) == pytest.approx(-0.02)
    assert sheet.margin(SPEC, 0.70) == pytest.approx(-0.05)


def test_limit_text():
    assert sheet.limit_text(SPEC, 1.0, "V") == "0.750 to 0.850"
    assert sheet.limit_text({"name": "row", "min": -0.15, "max": 0.15}, 1e3, "mV") == "±150.0"
    assert sheet.limit_text({"name": "row", "min": 1, "max": 1}, 1.0, "") == "1"
    with pytest.raises(MeasurementError):
        sheet.limit_text({"name": "row"}, 1.0, "V")


def test_parse_where():
    assert sheet.parse_where("ss_cold temp=27 sample 12") == {
        "corner": "ss_cold", "temp": 27.0, "slope": None, "sample": 12, "statistic": None, "count": None}
    grid = sheet.parse_where("sf slope=1.0 temp=70.0")
    assert (grid["corner"], grid["slope"], grid["temp"]) == ("sf", 1.0, 70.0)
    assert sheet.parse_where("tt, sigma of 30 samples")["count"] == 30
    assert sheet.parse_where("ff_hot")["sample"] is None
    with pytest.raises(MeasurementError):
        sheet.parse_where("ff_hot at 70 C")


def test_grid_table(case):
    rows = table_rows((build(case) / "grid.rst").read_text())
    assert rows[0] == ["Corner", "Temperature (C)", "0.1 V/ms (V)", "1 V/ms (V)"]
    assert rows[1:] == [["tt", "0", "0.741 / 0.712 (29.0 mV)", "0.755 / 0.690 (65.0 mV, outside 20.0 to 60.0 mV)"],
                        ["tt", "27", "0.801 / 0.771 (30.0 mV)", "0.812 / 0.760 (52.0 mV)"],
                        ["ss_cold", "0", "0.790 / 0.655 (135.0 mV, outside 20.0 to 60.0 mV)", "0.905 / no reassert"],
                        ["ss_cold", "27", "0.780 / 0.745 (35.0 mV)", "0.857 / 0.692 (165.0 mV, outside 20.0 to 60.0 mV)"]]


def test_grid_hysteresis_just_outside_either_limit_is_marked(case):
    folder = case / "run" / "spec" / "grid"
    for name, hysteresis in (("tt_slope_0.1_temp_0.0", "0.019900"), ("tt_slope_0.1_temp_27.0", "0.060100")):
        log = folder / name / "post.log"
        text = log.read_text()
        old = next(line for line in text.split("\n") if line.startswith("hysteresis_v"))
        log.write_text(text.replace(old, f"hysteresis_v = {hysteresis}"))
    rows = table_rows((build(case) / "grid.rst").read_text())
    assert rows[1][2] == "0.741 / 0.712 (19.9 mV, outside 20.0 to 60.0 mV)"
    assert rows[2][2] == "0.801 / 0.771 (60.1 mV, outside 20.0 to 60.0 mV)"


def test_grid_shift_table(case):
    rows = table_rows((build(case) / "grid_shift.rst").read_text())
    assert rows == [["Corner", "Slope (V/ms)", "Trigger at 27 C (V)", "Shift to 0 C (mV)"],
                    ["tt", "0.1", "0.801", "-60.0"], ["tt", "1", "0.812", "-57.0"],
                    ["ss_cold", "0.1", "0.780", "+10.0"], ["ss_cold", "1", "0.857", "+48.0"]]


@pytest.mark.parametrize("name, trigger, cell, row", [
    ("ss_cold_slope_1.0_temp_0.0", "1.044000", "+187.0 (beyond ±150.0 mV)", 4),
    ("tt_slope_0.1_temp_0.0", "0.640000", "-161.0 (beyond ±150.0 mV)", 1),
    ("tt_slope_0.1_temp_0.0", "0.652000", "-149.0", 1),
])
def test_grid_shift_beyond_the_limit_is_marked_either_way(case, name, trigger, cell, row):
    log = case / "run" / "spec" / "grid" / name / "post.log"
    text = log.read_text()
    old = next(line for line in text.split("\n") if line.startswith("trigger_v"))
    log.write_text(text.replace(old, f"trigger_v = {trigger}"))
    rows = table_rows((build(case) / "grid_shift.rst").read_text())
    assert rows[row][3] == cell


def test_grid_shift_needs_the_binding_shift_row(case):
    limits = case / "signoff" / "case_limits.toml"
    limits.write_text(limits.read_text().replace('name = "temp_shift_cold"\nfigure = "tempco.shift_cold_v"',
                                                 'name = "temp_shift_cold"\nfigure = "tempco.shift_cold_v"\nstretch = true'))
    with pytest.raises(MeasurementError, match="0 binding rows judge tempco.shift_cold_v"):
        build(case)


def test_grid_row_typical_is_the_corners_own_point(case):
    text = (build(case) / "characteristics.rst").read_text()
    row = next(row for row in table_rows(text) if row[0].startswith("releases and reasserts once at 0 and 27 C"))
    assert row[2] == "1" and "ss_cold, 0 C, 1 V/ms" in row[3]
    assert "at 0 and 27 C on 0.1 and 1 V/ms" in row[5]


def test_grid_function_zero_with_both_levels_is_marked(case):
    log = case / "run" / "spec" / "grid" / "tt_slope_1.0_temp_27.0" / "post.log"
    log.write_text(log.read_text().replace("function = 1", "function = 0"))
    rows = table_rows((build(case) / "grid.rst").read_text())
    assert rows[2] == ["tt", "27", "0.801 / 0.771 (30.0 mV)", "0.812 / 0.760 (52.0 mV) (function 0)"]


def test_grid_missing_point_fails(case):
    shutil.rmtree(case / "run" / "spec" / "grid" / "tt_slope_1.0_temp_0.0")
    with pytest.raises(MeasurementError, match="no run of tt at 0 C on 1 V/ms"):
        build(case)


def test_grid_garbled_log_fails(case):
    log = case / "run" / "spec" / "grid" / "ss_cold_slope_0.1_temp_27.0" / "post.log"
    log.write_text(log.read_text().replace("reassert_v = 0.745000", "reassert_v = 0.74.5"))
    with pytest.raises(MeasurementError):
        build(case)


def test_printed_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("note: anything\ntrigger_v = 0.8\n\nfunction = 1\n")
    assert sheet.printed_figures(path) == {"trigger_v": 0.8, "function": 1.0}
    for text in ("trigger_v = 0.8\ntrigger_v = 0.9\n", "trigger_v = nan\n", "Error: no such vector\n"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            sheet.printed_figures(path)


def test_edge_marks_known_answer():
    rail = triangle()
    time = np.arange(len(rail)) * STEP / SLOPE
    out = monitor(rail, 0.9003, 0.8503)
    marks = sheet.edge_marks(time, rail, out, rail, {"trigger_v": 0.900250, "reassert_v": 0.850250})
    assert marks["trigger"][1] == pytest.approx(0.90025, abs=1e-5)
    assert marks["reassert"][1] == pytest.approx(0.85025, abs=1e-5)
    assert marks["trigger"][0] == pytest.approx(0.90025 / SLOPE, rel=1e-4)
    assert marks["reassert"][0] > time[np.argmax(rail)]
    with pytest.raises(MeasurementError):
        sheet.edge_marks(time, rail, out, rail, {"trigger_v": 0.850250, "reassert_v": 0.900250})


def test_sample_statistics():
    mean, sigma = sheet.sample_statistics([0.80, 0.81, 0.83])
    assert mean == pytest.approx(0.813333, abs=1e-6)
    assert sigma == pytest.approx(0.0152753, abs=1e-6)
    with pytest.raises(MeasurementError):
        sheet.sample_statistics([0.8])


@pytest.mark.parametrize("order", [1, -1])
def test_trim_summary_in_both_orders(order):
    codes, triggers = np.array([4, 3, 4, 5])[::order], np.array([0.79, 0.82, 0.78, 0.81])[::order]
    summary = sheet.trim_summary(codes, triggers)
    assert summary["counts"] == [0, 0, 0, 1, 2, 1, 0, 0]
    assert (summary["samples"], summary["least"], summary["greatest"]) == (4, 0.78, 0.82)
    assert summary["mean"] == pytest.approx(0.80)
    assert summary["sigma"] == pytest.approx(0.0182574, abs=1e-6)
    with pytest.raises(MeasurementError):
        sheet.trim_summary([4], [0.80])


def test_trim_row(case):
    config = sheet.read_config(case / "signoff" / "rail_monitor.toml")
    spec, corners = sheet.trim_row(config)
    assert (spec["name"], spec["samples"], corners) == ("trimmed_trigger", 3, ["tt", "ss_cold"])
    spec["corners"] = ["ss_cold", "tt"]
    assert sheet.trim_row(config)[1] == ["tt", "ss_cold"]
    spec["corners"] = ["tt", "ff_hot"]
    with pytest.raises(MeasurementError, match="unknown"):
        sheet.trim_row(config)
    spec["corners"] = ["tt"]
    del spec["max"]
    with pytest.raises(MeasurementError, match="both limits"):
        sheet.trim_row(config)
    spec["figure"] = "trim.trigger_100_v"
    with pytest.raises(MeasurementError, match="trim.trimmed_v"):
        sheet.trim_row(config)


def test_netlist_sources(tmp_path):
    config = {"cells": {"detector_core": True, "output_buffer": False}}
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "detector_core.spice").write_text("")
    (tmp_path / "netlists" / "output_buffer.schematic.spice").write_text("")
    assert sheet.netlist_sources(tmp_path, config) == {"detector_core": "extracted", "output_buffer": "schematic"}
    assert sheet.source_text(sheet.netlist_sources(tmp_path, config)) == "extracted core, schematic buffer"
    with pytest.raises(MeasurementError, match="layout key"):
        sheet.netlist_sources(tmp_path, {"cells": {"detector_core": False, "output_buffer": False}})
    (tmp_path / "netlists" / "output_buffer.spice").write_text("")
    with pytest.raises(MeasurementError, match="both"):
        sheet.netlist_sources(tmp_path, config)


def test_list_table_refuses_blank_cell():
    with pytest.raises(MeasurementError):
        sheet.list_table(["Code", "Trigger"], [["000", ""]])
