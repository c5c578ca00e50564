import pytest

import crossings

JUDGED = ("sf_27c", "sf", 27, 0.1, True)
RECORDED = ("ss_0c_fast", "ss", 0, 1.0, False)
GOOD = {"trigger_v": 0.80, "reassert_v": 0.77, "hysteresis_v": 0.03, "function": 1, "failures": [], "rise_v": 0.004, "fall_v": 0.005}
TRIMMED = {"trimmed_v": 0.79, "code": 4, "triggers": [0.6 + 0.05 * code for code in range(8)]}


def test_printed_figures():
    text = "\n".join([
        "Circuit: stage B",
        "lag_up              =  1.070000e-02",
        "trip_rise_v         =  6.230000e-01 at=  1.200000e-03",
        "lag_up = 2.5e-3",
        "note = none",
        "Error: something = 3",
    ])
    assert crossings.printed_figures(text) == {"lag_up": 2.5e-3, "trip_rise_v": 0.623}


def test_good_crossing():
    assert crossings.misses(JUDGED, GOOD, TRIMMED) == []


@pytest.mark.parametrize("change, words", [
    ({"function": 0, "failures": ["rst_n never rises through half the rail"]}, "function is 0"),
    ({"hysteresis_v": 0.061}, "hysteresis 61.0 mV"),
    ({"hysteresis_v": 0.019}, "hysteresis 19.0 mV"),
    ({"rise_v": 0.0105}, "rise lag 10.5 mV"),
    ({"fall_v": 0.0105}, "fall lag 10.5 mV"),
])
def test_judged_misses(change, words):
    found = crossings.misses(JUDGED, GOOD | change, TRIMMED)
    assert len(found) == 1 and words in found[0]


def test_recorded_crossing_judges_function_and_trim_only():
    monitor = GOOD | {"hysteresis_v": 0.15, "rise_v": 0.09}
    assert crossings.misses(RECORDED, monitor, TRIMMED) == []
    found = crossings.misses(RECORDED, monitor | {"function": 0}, TRIMMED | {"trimmed_v": 0.70, "code": 7})
    assert len(found) == 2 and "code 111" in found[1]


@pytest.mark.parametrize("trimmed", [0.7499, 0.8501])
def test_untrimmable_release(trimmed):
    found = crossings.misses(JUDGED, GOOD, TRIMMED | {"trimmed_v": trimmed})
    assert len(found) == 1 and "no code reaches" in found[0]


def test_runs_that_failed():
    assert "did not run" in crossings.misses(JUDGED, {"error": "ngspice failed"}, TRIMMED)[0]
    found = crossings.misses(JUDGED, GOOD, {"error": "no release at codes 000"})
    assert len(found) == 1 and "trim sweep" in found[0]


def test_lag_not_measured_is_a_miss():
    monitor = {key: value for key, value in GOOD.items() if key not in ("rise_v", "fall_v")}
    found = crossings.misses(JUDGED, monitor, TRIMMED)
    assert len(found) == 2 and all("not measured" in reason for reason in found)
    assert crossings.misses(RECORDED, monitor, TRIMMED) == []
