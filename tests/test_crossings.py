import numpy as np
import pytest

import crossings
from crossings import Pairing

JUDGED = Pairing("sf", 27, 0.1)
RECORDED = Pairing("tt", 0, 1.0)
GOOD = {"trigger_v": 0.80, "reassert_v": 0.77, "hysteresis_v": 0.03, "function": 1, "failures": [], "rise_v": 0.004, "fall_v": 0.005}
REFERENCE = {"trigger_v": 0.797, "reassert_v": 0.77, "function": 1}
TRIMMED = {"trimmed_v": 0.79, "code": 4, "triggers": [0.6 + 0.05 * code for code in range(8)], "silent": []}


def misses(pairing, monitor, reference=REFERENCE, trim=TRIMMED):
    return crossings.misses(pairing, monitor, reference, trim)


def test_printed_figures():
    text = "\n".join([
        "Circuit: stage B",
        "lag_up              =  1.070000e-02",
        "trip_rise_v         =  6.230000e-01 at=  1.200000e-03",
        "lag_up = 2.5e-3",
        "note = none",
        "Stack = 0 bytes.",
        "vb_capacitance = 2.4723865617e-14,0.0000000000e+00",
        "Error: something = 3",
    ])
    assert crossings.printed_figures(text) == {"lag_up": 2.5e-3, "trip_rise_v": 0.623, "vb_capacitance": 2.4723865617e-14}


# GRID

def test_grid_has_45_distinct_pairings():
    assert len(crossings.GRID) == 45
    assert len(set(crossings.GRID)) == 45
    assert len({pairing.name for pairing in crossings.GRID}) == 45
    assert {pairing.process for pairing in crossings.GRID} == {"tt", "ss", "ff", "sf", "fs"}
    assert {pairing.temp for pairing in crossings.GRID} == {0, 27, 70}
    assert {pairing.slope for pairing in crossings.GRID} == {0.01, 0.1, 1.0}


def test_lags_judged_flags():
    recorded = {pairing for pairing in crossings.GRID if not pairing.lags_judged}
    assert recorded == {Pairing(process, 0, 1.0) for process in ("tt", "ss", "ff", "sf", "fs")}
    assert Pairing("ss", 27, 1.0).lags_judged and Pairing("ff", 70, 1.0).lags_judged and Pairing("fs", 0, 0.1).lags_judged


def test_names_and_references():
    assert crossings.BY_NAME["tt_0c_1"] == Pairing("tt", 0, 1.0)
    assert crossings.BY_NAME["ss_27c_0p1"] == Pairing("ss", 27, 0.1)
    assert crossings.BY_NAME["ff_70c_0p01"] == Pairing("ff", 70, 0.01)
    assert Pairing("sf", 70, 1.0).reference == Pairing("sf", 70, 0.01)


def test_tasks_share_sweeps_and_add_references():
    pairings = [Pairing("tt", 0, 1.0), Pairing("tt", 27, 1.0), Pairing("tt", 27, 0.1)]
    work = crossings.tasks(pairings, crossings.ROOT / "build" / "nowhere", None)
    kinds = [task[0] for task in work]
    assert [task[1] for task in work if task[0] == "trim"] == [("tt", 1.0), ("tt", 0.1)]
    monitors = {task[1] for task in work if task[0] == "monitor"}
    assert monitors == {*pairings, Pairing("tt", 0, 0.01), Pairing("tt", 27, 0.01)}
    assert kinds.count("block") == len(crossings.BLOCK_DECKS)
    assert len(crossings.tasks(crossings.GRID, crossings.ROOT, None)) == 15 + 45 + 15 * len(crossings.BLOCK_DECKS)


# JUDGING

def test_good_pairing():
    assert misses(JUDGED, GOOD) == []
    assert misses(RECORDED, GOOD) == []


@pytest.mark.parametrize("change, words", [
    ({"function": 0, "failures": ["rst_n never rises through half the rail"]}, "function is 0"),
    ({"hysteresis_v": 0.061}, "hysteresis 61.0 mV"),
    ({"hysteresis_v": 0.019}, "hysteresis 19.0 mV"),
    ({"rise_v": 0.0105}, "rise lag 10.5 mV"),
    ({"fall_v": 0.0105}, "fall lag 10.5 mV"),
    ({"rise_v": -0.0105}, "rise lag -10.5 mV"),
    ({"fall_v": -0.0105}, "fall lag -10.5 mV"),
])
def test_judged_misses(change, words):
    found = misses(JUDGED, GOOD | change)
    assert len(found) == 1 and words in found[0]


@pytest.mark.parametrize("lag", [0.0095, -0.0095])
def test_lag_inside_limits(lag):
    assert misses(JUDGED, GOOD | {"rise_v": lag, "fall_v": lag}) == []


def test_recorded_pairing_judges_function_early_and_hysteresis_only():
    monitor = GOOD | {"rise_v": 0.09, "fall_v": -0.03}
    untrimmed = TRIMMED | {"trimmed_v": 0.70, "code": 7}
    assert misses(RECORDED, monitor, trim=untrimmed) == []
    recorded = [reason for judged, reason in crossings.checks(RECORDED, monitor, REFERENCE, untrimmed) if not judged]
    assert len(recorded) == 3 and "code 111" in recorded[-1]

    found = misses(RECORDED, monitor | {"function": 0, "trigger_v": 0.37}, trim=untrimmed)
    assert len(found) == 2 and "function is 0" in found[0] and "427.0 mV before" in found[1]

    found = misses(JUDGED, monitor, trim=untrimmed)
    assert len(found) == 3 and "code 111" in found[-1]


@pytest.mark.parametrize("hysteresis, words", [(0.15, "hysteresis 150.0 mV"), (-0.0115, "hysteresis -11.5 mV")])
def test_hysteresis_is_judged_on_1_v_per_ms_at_0_c(hysteresis, words):
    found = misses(RECORDED, GOOD | {"hysteresis_v": hysteresis})
    assert len(found) == 1 and words in found[0]


@pytest.mark.parametrize("trimmed", [0.7499, 0.8501])
def test_untrimmable_release(trimmed):
    found = misses(JUDGED, GOOD, trim=TRIMMED | {"trimmed_v": trimmed})
    assert len(found) == 1 and "no code reaches" in found[0]


def test_trim_with_a_silent_code():
    triggers = [None, 0.66, 0.71, 0.76, 0.84, 0.86, 0.88, 0.92]
    result = crossings.trim_result(triggers)
    assert result["silent"] == [0] and result["code"] == 4 and result["trimmed_v"] == 0.84
    assert crossings.trim_result([0.6 + 0.05 * code for code in range(8)])["code"] == 4
    nothing = crossings.trim_result([None] * 8)
    assert "trimmed_v" not in nothing
    assert "no code releases" in misses(JUDGED, GOOD, trim=nothing)[0]


# EARLY

@pytest.mark.parametrize("trigger, early_mv, missed", [
    (0.777, -20.0, True),
    (0.817, 20.0, False),
    (0.7875, -9.5, False),
    (0.7865, -10.5, True),
])
def test_early_from_a_pair_of_triggers(trigger, early_mv, missed):
    monitor = GOOD | {"trigger_v": trigger}
    assert crossings.early(monitor, REFERENCE) == pytest.approx(early_mv * 1e-3)
    found = misses(RECORDED, monitor)
    assert bool(found) == missed
    if missed:
        assert f"{-early_mv:.1f} mV before" in found[0]


def test_reference_pairing_is_its_own_reference():
    assert crossings.early(GOOD, GOOD) == 0


@pytest.mark.parametrize("reference, words", [
    ({"reassert_v": 0.77, "function": 0}, "reference ramp has no trigger"),
    ({"error": "ngspice failed"}, "did not run"),
])
def test_missing_reference_trigger_fails(reference, words):
    for pairing in (JUDGED, RECORDED):
        found = misses(pairing, GOOD, reference=reference)
        assert len(found) == 1 and "early not measured" in found[0] and words in found[0]


def test_missing_own_trigger_fails_early_and_hysteresis_too():
    monitor = {"function": 0, "failures": ["rst_n never rises through half the rail"]}
    found = misses(RECORDED, monitor)
    assert len(found) == 3 and "ramp has no trigger" in found[1] and "hysteresis not measured" in found[2]


# RUNS THAT FAILED

def test_runs_that_failed():
    assert "did not run" in misses(JUDGED, {"error": "ngspice failed"})[0]
    found = misses(JUDGED, GOOD, trim={"error": "ngspice failed"})
    assert len(found) == 1 and "trim sweep" in found[0]


def test_lag_not_measured_is_a_miss():
    monitor = {key: value for key, value in GOOD.items() if key not in ("rise_v", "fall_v")}
    found = misses(JUDGED, monitor)
    assert len(found) == 2 and all("not measured" in reason for reason in found)
    assert misses(RECORDED, monitor) == []


def fake_runs(monkeypatch, broken=()):
    def monitor(pairing, folder, core):
        if pairing.name in broken:
            raise SystemExit(f"ngspice failed on lag.sp at {pairing.process} {pairing.temp} C")
        return dict(GOOD)

    monkeypatch.setattr(crossings, "run_monitor", monitor)
    monkeypatch.setattr(crossings, "run_trim", lambda process, slope, folder, core: dict(TRIMMED))
    monkeypatch.setattr(crossings, "run_block", lambda deck, process, temp, folder: {"lag_up": 0.004})


def test_a_clean_run_exits_zero(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch)
    out = tmp_path / "crossings.rst"
    assert crossings.main(["--only", "tt_27c_0p1", "--dir", str(tmp_path), "--out", str(out), "-j", "1"]) == 0
    assert "1 pairings, 1 pass, 0 miss, 0 runs failed" in capsys.readouterr().out


@pytest.mark.parametrize("broken", ["tt_27c_0p1", "tt_27c_0p01"])
def test_a_run_error_exits_non_zero(monkeypatch, tmp_path, broken):
    fake_runs(monkeypatch, broken=[broken])
    out = tmp_path / "crossings.rst"
    assert crossings.main(["--only", "tt_27c_0p1", "--dir", str(tmp_path), "--out", str(out), "-j", "1"]) == 1
    page = out.read_text()
    assert "Runs that failed" in page and "ngspice failed on lag.sp at tt 27 C" in page


def test_a_block_bench_error_exits_non_zero(monkeypatch, tmp_path):
    fake_runs(monkeypatch)

    def block(deck, process, temp, folder):
        raise crossings.waveforms.MeasurementError(f"{deck.name} printed no figure")

    monkeypatch.setattr(crossings, "run_block", block)
    out = tmp_path / "crossings.rst"
    assert crossings.main(["--only", "ff_70c_0p1", "--dir", str(tmp_path), "--out", str(out), "-j", "1"]) == 1
    assert "ff, 70 C, block bench" in out.read_text()


def test_unknown_name_is_refused():
    with pytest.raises(SystemExit):
        crossings.main(["--only", "nokit_27c_0p1"])


# REPORT

def test_report_shows_all_45():
    results = []
    for pairing in crossings.GRID:
        monitor = GOOD | {"rise_v": 0.1} if pairing == RECORDED else dict(GOOD)
        blocks = {"n_detector": {"lag_up": 0.004}} if pairing.slope == 0.1 else {}
        results.append((pairing, monitor, REFERENCE, TRIMMED, blocks))
    page = crossings.report(results, {}, None)
    rows = [line for line in page.split("\n") if line.startswith("   * - ")]
    assert len(rows) == 46 + 16
    for pairing in crossings.GRID:
        assert f"   * - {pairing.title}\n" in page
        assert f"\n{pairing.title}\n{'-' * len(pairing.title)}\n" in page
    assert "     - Early (mV)" in page and "     - 3.0\n" in page
    assert page.count("     - function, early, hysteresis\n") == 5
    assert "Recorded, not judged: rise lag 100.0 mV" in page
    assert page.count("   * - tt, 0.1 V/ms\n     - 0.800\n     - 0.0\n     - 0.0\n     - passes\n") == 1
    assert page.count("     - passes\n") == 45 + 15
    assert page.rstrip().endswith("No judged miss.")
    assert "Runs that failed" not in page


# UNTRIMMED SHIFT

def shift_results(triggers):
    """Results for one process and slope, from triggers by temperature (None for a ramp with no trigger)."""
    results = []
    for temp, trigger in triggers.items():
        monitor = dict(GOOD) if trigger is None else GOOD | {"trigger_v": trigger}
        if trigger is None:
            del monitor["trigger_v"]
        results.append((Pairing("ss", temp, 1.0), monitor, REFERENCE, TRIMMED, {}))
    return results


def test_shift_from_27_c_to_each_end():
    (shift,) = crossings.shifts(shift_results({27: 0.820, 0: 1.044, 70: 0.896}))
    assert shift.title == "ss, 1 V/ms" and shift.trigger_v == 0.820
    assert shift.cold_v == pytest.approx(0.224) and shift.hot_v == pytest.approx(0.076)
    assert crossings.shift_misses(shift) == ["untrimmed shift to 0 C +224.0 mV is beyond +-150 mV"]


@pytest.mark.parametrize("cold, hot, words", [
    (0.649, 0.949, ["to 0 C -151.0 mV"]),
    (0.651, 0.951, ["to 70 C +151.0 mV"]),
    (0.951, 0.649, ["to 0 C +151.0 mV", "to 70 C -151.0 mV"]),
    (0.800 - 0.149, 0.800 + 0.149, []),
])
def test_shift_limit_in_both_directions(cold, hot, words):
    (shift,) = crossings.shifts(shift_results({0: cold, 27: 0.800, 70: hot}))
    found = crossings.shift_misses(shift)
    assert len(found) == len(words) and all(word in reason for word, reason in zip(words, found))


def test_shift_without_a_trigger_is_a_miss_and_without_a_run_is_left_out():
    (shift,) = crossings.shifts(shift_results({0: None, 27: 0.800, 70: 0.900}))
    assert shift.cold_v is None and shift.hot_v == pytest.approx(0.100)
    assert crossings.shift_misses(shift) == ["untrimmed shift to 0 C not measured: a ramp gave no trigger"]
    (shift,) = crossings.shifts(shift_results({0: 0.75, 27: None, 70: 0.900}))
    assert len(crossings.shift_misses(shift)) == 2
    assert crossings.shifts(shift_results({0: 0.75, 27: 0.800})) == []


def test_a_shift_miss_is_listed(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch)
    triggers = {0: 1.044, 27: 0.820, 70: 0.896}
    monkeypatch.setattr(crossings, "run_monitor",
                        lambda pairing, folder, core: GOOD | {"trigger_v": triggers[pairing.temp]})
    out = tmp_path / "crossings.rst"
    arguments = ["--only", "ss_0c_1", "ss_27c_1", "ss_70c_1", "--dir", str(tmp_path), "--out", str(out), "-j", "1"]
    assert crossings.main(arguments) == 0
    assert "3 pairings, 3 pass, 0 miss, 0 runs failed; 1 shifts, 1 miss" in capsys.readouterr().out
    page = out.read_text()
    assert "   * - ss, 1 V/ms\n     - 0.820\n     - 224.0\n     - 76.0\n     - misses\n" in page
    assert "- ss, 1 V/ms: untrimmed shift to 0 C +224.0 mV is beyond +-150 mV." in page.split("Judged misses")[1]


# FAST POWER-DOWN

DOWN = crossings.PowerDown("ss", 0, 1.0, "low", 10)
STRAIGHT = crossings.PowerDown("ss", 0, 1.0, "high", 0, True)
RELEASED = {"trigger_v": 1.04, "reassert_v": 0.53, "function": 1, "failures": [], "va_falling_v": 0.36}
STUCK = {"trigger_v": 1.04, "function": 0, "failures": ["rst_n crosses half the rail 1 times up and 0 times down"],
         "va_falling_v": 0.41}


def test_power_downs_are_the_cold_fast_slow_pmos_cases_at_low_passives():
    downs = [case for case in crossings.POWER_DOWNS if not case.hysteresis]
    assert {(case.process, case.temp, case.slope, case.passives) for case in downs} == {
        ("ss", 0, 1.0, "low"), ("sf", 0, 1.0, "low")}
    assert sorted(case.hold_ms for case in downs) == [0, 0, 10, 10]
    assert crossings.BY_NAME["sf_0c_1_low_hold10"] == crossings.PowerDown("sf", 0, 1.0, "low", 10)
    assert DOWN.title == "ss, 0 C, 1 V/ms, low passives, after 10 ms at the top"
    assert crossings.PowerDown("sf", 0, 1.0, "low", 0).title.endswith("straight after the rise")


def test_straight_ramps_are_every_process_and_temperature_on_1_v_per_ms_at_its_corner_passives():
    straight = [case for case in crossings.POWER_DOWNS if case.hysteresis]
    assert len(straight) == 15 and len({case.name for case in crossings.POWER_DOWNS}) == 19
    assert {(case.process, case.passives) for case in straight} == {
        ("tt", "nominal"), ("ss", "high"), ("ff", "low"), ("sf", "nominal"), ("fs", "nominal")}
    assert {case.temp for case in straight} == {0, 27, 70}
    assert all(case.slope == 1.0 and case.hold_ms == 0 for case in straight)
    assert crossings.BY_NAME["ss_0c_1_high_hold0"] == STRAIGHT


def test_power_down_judges_function():
    assert crossings.power_down_misses(DOWN, RELEASED) == []
    found = crossings.power_down_misses(DOWN, STUCK)
    assert len(found) == 1 and "function is 0" in found[0] and "0 times down" in found[0]
    assert "did not run" in crossings.power_down_misses(DOWN, {"error": "ngspice failed"})[0]


def test_straight_ramp_judges_hysteresis_too():
    assert crossings.power_down_misses(STRAIGHT, RELEASED | {"hysteresis_v": 0.03}) == []
    found = crossings.power_down_misses(STRAIGHT, RELEASED | {"hysteresis_v": 0.291})
    assert found == ["hysteresis 291.0 mV is outside 20 to 60 mV"]
    assert "hysteresis not measured" in crossings.power_down_misses(STRAIGHT, RELEASED)[0]
    assert crossings.power_down_misses(DOWN, RELEASED | {"hysteresis_v": 0.291}) == []


def test_falling_level_reads_the_falling_rail():
    time = np.linspace(0, 4, 4001)
    ramp = np.interp(time, [0, 1, 3, 4], [0, 1.8, 1.8, 0])
    signal = ramp - 0.1 + 0.05 * (time > 2)
    # up through 0.5 V at t = 0.28 with signal 0.4, down through it at t = 3.72 with signal 0.45
    assert crossings.falling_level(ramp, ramp, signal, 0.5) == pytest.approx(0.45, abs=2e-3)
    assert crossings.falling_level(ramp, ramp, signal, 1.0) == pytest.approx(0.95, abs=2e-3)
    assert crossings.falling_level(ramp, ramp, signal, -0.1) is None


def test_power_down_names_are_selected():
    pairings, downs = crossings.selected(["sf_0c_1_low_hold0", "tt_0c_1"])
    assert pairings == [Pairing("tt", 0, 1.0)] and downs == [crossings.PowerDown("sf", 0, 1.0, "low", 0)]
    assert crossings.selected(None) == (crossings.GRID, crossings.POWER_DOWNS)
    work = crossings.tasks([], crossings.ROOT / "build" / "nowhere", None, downs)
    assert [(task[0], task[1]) for task in work] == [("power_down", downs[0])]


def fake_power_downs(monkeypatch, results):
    def run(case, folder, core):
        if results[case.name] == "error":
            raise SystemExit(f"ngspice failed on ramp.sp at {case.process} {case.temp} C, low passives")
        return dict(results[case.name])

    monkeypatch.setattr(crossings, "run_power_down", run)


def test_a_power_down_miss_is_listed(monkeypatch, tmp_path, capsys):
    fake_power_downs(monkeypatch, {"ss_0c_1_low_hold0": STUCK, "sf_0c_1_low_hold10": RELEASED})
    out = tmp_path / "crossings.rst"
    arguments = ["--only", "ss_0c_1_low_hold0", "sf_0c_1_low_hold10", "--dir", str(tmp_path), "--out", str(out), "-j", "1"]
    assert crossings.main(arguments) == 0
    assert "2 pairings, 1 pass, 1 miss, 0 runs failed" in capsys.readouterr().out
    page = out.read_text()
    assert "Fast power-down with low passives" in page
    assert "   * - ss, 0 C, 1 V/ms, low passives, straight after the rise\n     - 1.040\n     - \n     - \n     - 0.410\n     - 0\n" in page
    assert "     - 0.530\n     - \n     - 0.360\n     - 1\n     - passes\n" in page
    assert "Rise and fall without a hold" not in page
    assert "- ss, 0 C, 1 V/ms, low passives, straight after the rise: function is 0: rst_n crosses" in page
    assert "sf, 0 C, 1 V/ms, low passives, after 10 ms at the top:" not in page.split("Judged misses")[1]


def test_a_power_down_error_exits_non_zero(monkeypatch, tmp_path):
    fake_power_downs(monkeypatch, {"sf_0c_1_low_hold0": "error"})
    out = tmp_path / "crossings.rst"
    assert crossings.main(["--only", "sf_0c_1_low_hold0", "--dir", str(tmp_path), "--out", str(out), "-j", "1"]) == 1
    page = out.read_text()
    assert "Runs that failed" in page and "power-down bench: ngspice failed on ramp.sp" in page
    assert "the power-down did not run" in page.split("Judged misses")[1]


def test_monitor_deck_puts_the_core_in(tmp_path):
    core = tmp_path / "core.spice"
    path = crossings.monitor_deck(crossings.LAG_DECK.read_text(), crossings.LAG_DECK, tmp_path / "run", core)
    text = path.read_text()
    assert path.name == "lag.sp" and f'.include "{core.resolve()}"' in text
    assert "../cells/rail_monitor.spice" not in text and ".subckt rail_monitor" in text
    with pytest.raises(crossings.waveforms.MeasurementError, match="no longer includes the monitor"):
        crossings.monitor_deck("Title\n.end\n", crossings.LAG_DECK, tmp_path / "bad", core)


def test_power_down_deck_saves_and_writes_va(tmp_path):
    text = crossings.power_down_deck(tmp_path / "run", None).read_text()
    assert ".control\nsave v(ramp) v(rail) v(rst_n) v(xdut.xcore.va)\nrun\n" in text
    assert "wrdata ramp.dat v(ramp) v(rail) v(rst_n) v(xdut.xcore.va)" in text


def test_power_down_deck_refuses_a_changed_ramp_bench(tmp_path, monkeypatch):
    changed = tmp_path / "ramp.sp"
    changed.write_text(crossings.RAMP_DECK.read_text().replace("wrdata ramp.dat", "wrdata other.dat"))
    monkeypatch.setattr(crossings, "RAMP_DECK", changed)
    with pytest.raises(crossings.waveforms.MeasurementError, match="no longer runs and writes ramp.dat"):
        crossings.power_down_deck(tmp_path / "run", None)
