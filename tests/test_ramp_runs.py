import numpy as np
import pytest

import ramp_runs

STEP = 0.5e-3


def test_code_bits():
    assert ramp_runs.code_bits(4) == {"code2": 1, "code1": 0, "code0": 0}
    assert ramp_runs.code_bits(3) == {"code2": 0, "code1": 1, "code0": 1}
    assert ramp_runs.code_bits(6) == {"code2": 1, "code1": 1, "code0": 0}


@pytest.mark.parametrize("cold, hot", [(0.78, 0.85), (0.85, 0.78)])
def test_tempco_shifts(cold, hot):
    figures = ramp_runs.tempco_figures({"cold": cold, "room": 0.80, "hot": hot})
    assert figures["shift_cold_v"] == pytest.approx(cold - 0.80)
    assert figures["shift_hot_v"] == pytest.approx(hot - 0.80)
    assert figures["trigger_0c_v"] == cold and figures["trigger_70c_v"] == hot


def test_tempco_without_room_trigger():
    figures = ramp_runs.tempco_figures({"cold": 0.78, "room": None, "hot": 0.85})
    assert "shift_cold_v" not in figures and "shift_hot_v" not in figures
    assert figures == {"trigger_0c_v": 0.78, "trigger_70c_v": 0.85}


def test_deck_under_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    runs = [(f"{code:03b}", ramp_runs.code_bits(code)) for code in range(8)]
    text = ramp_runs.deck({"slope": "0.01"}, runs, temp=70)
    lines = text.split("\n")
    assert '.include "/run/header.spice"' in lines and '.include "/run/cells.spice"' in lines
    assert not any("rail_monitor.spice" in line or "detector_core.spice" in line for line in lines)
    assert ".subckt rail_monitor vrail vss trim2 trim1 trim0 rst_n" in lines
    # the corner's temperature and slope come after the header's and the template's own
    assert lines.index(".temp 70") > lines.index('.include "/run/header.spice"')
    assert lines.index(".param slope=0.01") > lines.index(".param vdd=1.8 slope=0.1")
    assert lines.index(".param slope=0.01") < next(k for k, line in enumerate(lines) if line.startswith(".tran"))
    assert [line for line in lines if line.startswith("wrdata")] == [
        f"wrdata trigger_{code:03b}.dat v(ramp) v(rail) v(rst_n)" for code in range(8)]
    assert lines.index("alterparam code2=1") < lines.index("wrdata trigger_100.dat v(ramp) v(rail) v(rst_n)")


def test_trigger_from_file(tmp_path):
    ramp = np.arange(0, 1.8, STEP)
    out = np.where(ramp >= 0.7321, ramp, 0.0)
    time = ramp / 100
    rows = [" time v(ramp) v(rail) v(rst_n)"] + [f" {t:.10e} {r:.10e} {r:.10e} {o:.10e}" for t, r, o in zip(time, ramp, out)]
    (tmp_path / "trigger_100.dat").write_text("\n".join(rows) + "\n")
    assert ramp_runs.trigger(tmp_path, "100") == pytest.approx(0.7321, abs=1e-3)
    with pytest.raises(ramp_runs.waveforms.MeasurementError):
        ramp_runs.trigger(tmp_path, "011")


def test_failed_simulation_exits(tmp_path):
    with pytest.raises(SystemExit) as failure:
        ramp_runs.simulate(tmp_path, "broken", "broken deck\nxnothing a b no_such_cell\n.tran 1u 10u\n.end\n")
    assert "ngspice failed" in str(failure.value)
