import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402
import model_blocks as blocks  # noqa: E402
import model_fit as fit  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
THERMAL_0C = fit.thermal_voltage(0)


# NETLIST

def test_open_core_adds_va_and_vb():
    text = (CASES / "model" / "core.spice").read_text()
    opened = blocks.open_core(text)
    assert ".subckt detector_core vrail trim2 trim1 trim0 vc vss va vb" in opened


def test_open_core_fails_without_the_core_or_with_two():
    with pytest.raises(MeasurementError):
        blocks.open_core(".subckt output_buffer vrail vc rst_n vss\n.ends\n")
    line = ".subckt detector_core vrail trim2 trim1 trim0 vc vss\n.ends\n"
    with pytest.raises(MeasurementError):
        blocks.open_core(line + line)


def test_wire_capacitance_and_mim_of_the_core_only():
    text = (CASES / "model" / "core.spice").read_text()
    assert blocks.wire_capacitance(text, "va", "vrail") == pytest.approx(90e-15 + 2e-15)
    assert blocks.wire_capacitance(text, "vrail", "va") == pytest.approx(92e-15)
    assert blocks.wire_capacitance(text, "va", "vss") == pytest.approx(56e-15)
    assert blocks.mim_lines(text) == [(31.6, 31.6)]


@pytest.mark.parametrize("word, value", [("6.61e-18", 6.61e-18), ("2f", 2e-15), ("1.5p", 1.5e-12), ("3meg", 3e6)])
def test_spice_number(word, value):
    assert blocks.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["abc", "", "1.2.3f"])
def test_spice_number_fails_on_garbage(word):
    with pytest.raises(MeasurementError):
        blocks.spice_number(word)


def test_printed_value_once_only():
    log = "current_c = 3.0e-09\nc0 = -4.1e-14\n"
    assert blocks.printed(log, "current_c") == pytest.approx(3e-9)
    with pytest.raises(MeasurementError):
        blocks.printed(log, "c1")
    with pytest.raises(MeasurementError):
        blocks.printed(log + "c0 = 1\n", "c0")


# STAGE C AND STAGE B

def test_threshold_c_from_a_falling_vc():
    vb = np.linspace(0.3, 0.6, 301)
    vc = 0.8 / (1 + np.exp((vb - 0.46) / 0.005))
    assert blocks.threshold_c(vb, vc) == pytest.approx(0.34, abs=1e-4)


def test_threshold_c_fails_on_two_crossings():
    vb = np.linspace(0.3, 0.6, 301)
    vc = 0.4 + 0.3 * np.sin(vb * 40)
    with pytest.raises(MeasurementError):
        blocks.threshold_c(vb, vc)


def test_exponential_fit_known_answer():
    x = np.linspace(0.3, 0.8, 101)
    current = 2e-10 * (np.exp((x - 0.5) / 0.07) - 1)
    threshold, swing = blocks.exponential_fit(x, current, 2e-10)
    assert threshold == pytest.approx(0.5, abs=1e-4)
    assert swing == pytest.approx(0.07, rel=1e-3)


def test_exponential_fit_fails_on_a_flat_or_falling_current():
    x = np.linspace(0.3, 0.8, 101)
    with pytest.raises(MeasurementError):
        blocks.exponential_fit(x, np.zeros_like(x), 2e-10)
    with pytest.raises(MeasurementError):
        blocks.exponential_fit(x, 2e-10 * (np.exp((0.5 - x) / 0.07) - 1), 2e-10)


def source_currents(va, threshold, swing=0.065, mirror=4e-10, ratio=1.0):
    """Current into vb's source: MPo's in, MN2 and MN3's out."""
    return mirror - mirror * ratio * np.exp((va - threshold) / swing)


def test_stage_b_figures_known_answer():
    va = np.linspace(0.2, 0.75, 111)
    rails = (0.6, 0.85, 1.1)
    thresholds = (0.500, 0.495, 0.485)
    low = [source_currents(va, value) for value in thresholds]
    high = source_currents(va, 0.495, ratio=1.4)
    figures = blocks.stage_b_figures(va, rails, low, high)
    assert figures["threshold_b"] == pytest.approx(0.495, abs=2e-4)
    assert figures["mirror_current"] == pytest.approx(4e-10, rel=2e-2)
    assert figures["swing_b"] == pytest.approx(0.065, rel=1e-2)
    assert figures["hysteresis_ratio"] == pytest.approx(1.4, rel=1e-2)
    curve = np.polyfit(np.array(rails) - 0.85, thresholds, 2)
    assert figures["threshold_b_rail"] == pytest.approx(curve[1], abs=1e-3)
    assert figures["threshold_b_rail2"] == pytest.approx(curve[0], abs=1e-3)


def test_stage_b_needs_a_balance():
    va = np.linspace(0.3, 0.75, 91)
    never = np.full_like(va, 4e-10)
    with pytest.raises(MeasurementError):
        blocks.stage_b_figures(va, (0.6, 0.85, 1.1), [never] * 3, never)


# STAGE A

def stack_current(drop, leak, balance, slope, thermal=THERMAL_0C):
    return leak * (np.exp((drop - balance) / slope) * fit_forward(drop / thermal) - 1)


def fit_forward(x):
    return np.where(x >= 0, 1 - np.exp(-np.minimum(x, 50)), x)


def test_stack_fit_known_answer():
    drop = np.linspace(0, 0.55, 111)
    figures = blocks.stack_fit(drop, stack_current(drop, 3e-10, 0.24, 0.13), THERMAL_0C)
    assert figures["leak_a"] == pytest.approx(3e-10, rel=1e-6)
    assert figures["balance"] == pytest.approx(0.24, abs=5e-4)
    assert figures["drop"] == pytest.approx(0.24, abs=5e-4)
    low = blocks.stack_fit(drop, stack_current(drop, 3e-10, 0.067, 0.033), THERMAL_0C)
    assert low["drop"] == pytest.approx(0.067, abs=5e-4)
    assert low["balance"] - low["drop"] == pytest.approx(-0.033 * math.log(1 - math.exp(-low["balance"] / THERMAL_0C)),
                                                         rel=0.05)
    assert figures["slope"] == pytest.approx(0.13, rel=2e-2)


def test_stack_fit_fails_without_leak_or_balance():
    drop = np.linspace(0, 0.55, 111)
    with pytest.raises(MeasurementError):
        blocks.stack_fit(drop, -stack_current(drop, 3e-10, 0.24, 0.13), THERMAL_0C)
    with pytest.raises(MeasurementError):
        blocks.stack_fit(drop, np.full_like(drop, -3e-10), THERMAL_0C)


def test_stage_a_figures_dibl_of_the_leaker():
    drop = np.linspace(0, 0.55, 111)
    currents = [stack_current(drop, 3e-10, 0.067 + 0.0465 * code, 0.033 + 0.025 * code) for code in blocks.A_CODES]
    currents += [stack_current(drop, 3e-10 * math.exp(-0.078), 0.06, 0.03),
                 stack_current(drop, 3e-10 * math.exp(0.078), 0.07, 0.03)]
    figures = blocks.stage_a_figures(drop, currents, THERMAL_0C)
    assert figures["dibl_a"] == pytest.approx(0.78, rel=1e-3)
    assert figures["codes"][7]["balance"] == pytest.approx(0.067 + 7 * 0.0465, abs=1e-3)


# RAMP CROSSINGS

def test_stack_crossing_with_a_threshold_that_follows_the_rail():
    rail = np.linspace(0, 1.3, 2601)
    va = np.clip(rail - 0.3, 0, None)
    assert blocks.stack_crossing(rail, va, lambda value: 0.5 + 0 * value) == pytest.approx(0.8, abs=1e-3)
    assert blocks.stack_crossing(rail, va, lambda value: 0.45 + 0.1 * (value - 0.8)) == pytest.approx(0.67 / 0.9, abs=1e-3)


def test_release_crossing_ignores_the_low_rail():
    rail = np.linspace(0, 1.3, 2601)
    vc = np.where((rail > 0.1) & (rail < 0.2), rail, 0.0)
    vc = np.where(rail > 0.7, rail, vc)
    release_rail, release_va = blocks.release_crossing(rail, rail - 0.2, vc)
    assert release_rail == pytest.approx(0.7, abs=1e-3)
    assert release_va == pytest.approx(0.5, abs=1e-3)


def test_release_crossing_fails_without_a_release():
    rail = np.linspace(0, 1.3, 2601)
    with pytest.raises(MeasurementError):
        blocks.release_crossing(rail, rail - 0.2, np.zeros_like(rail))


# MODEL EQUATIONS

def plain_stage(**terms):
    """Stage A's figures with the compensation off unless given."""
    stage = {"leak_a": 3e-10, "dibl_a": 0.0, "cap_a_rail": 0.0, "thermal": THERMAL_0C, "threshold": lambda rail: 0.5,
             "cap_rise": 0.0, "limit_rise": 0.4, "cap_fall": 0.0, "limit_fall": 2.0}
    return stage | terms


def test_stage_a_lag_follows_the_charging_term():
    stage = plain_stage()
    slope_v_per_s = 100.0
    for cap in (2e-13, 4e-13):
        expected = 0.033 * math.log(1 + slope_v_per_s * cap / 3e-10)
        assert fit.stage_a_lag(stage, 0.3, 0.033, cap, slope_v_per_s) == pytest.approx(expected, rel=0.1)


def test_stage_a_capacitance_fit_returns_the_capacitance_of_its_lag():
    stage = plain_stage()
    lag = fit.stage_a_lag(stage, 0.067, 0.033, 3e-13, 100.0)
    assert fit.fit_stack_capacitance(stage, 0.067, 0.033, lag, 100.0) == pytest.approx(3e-13, rel=1e-3)


# RAMP COMPENSATION

def test_compensation_netlist_counts_fingers_and_shares():
    mirrors = blocks.compensation_netlist((CASES / "model" / "compensation.spice").read_text())
    assert mirrors["limit_rise"] == pytest.approx(2 / 4)
    assert mirrors["limit_fall"] == pytest.approx(8 / 4)
    assert mirrors["share_rise"] == pytest.approx(0.5)
    assert mirrors["share_fall"] == pytest.approx(1 / (2 + 0.105))
    assert (mirrors["plate_rise"], mirrors["plate_fall"]) == ("xa_r", "f")


@pytest.mark.parametrize("missing", [("X1 ", "X2 ", "X3 "), ("X5 ", "X6 "), ("X8 ", "X9 "), ("X10 ",), ("X11 ",),
                                     ("X14 ",)])
def test_compensation_netlist_fails_without_a_part(missing):
    text = (CASES / "model" / "compensation.spice").read_text()
    lines = [line for line in text.split("\n") if not line.startswith(missing)]
    with pytest.raises(MeasurementError):
        blocks.compensation_netlist("\n".join(lines))


def test_compensation_netlist_fails_on_two_rising_limiters_or_a_garbled_size():
    text = (CASES / "model" / "compensation.spice").read_text()
    second = "X20 xa_k xa_k va xa_k sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5\n.ends"
    with pytest.raises(MeasurementError):
        blocks.compensation_netlist(text.replace(".ends", second))
    with pytest.raises(MeasurementError):
        blocks.compensation_netlist(text.replace("w=2.9 l=0.5 m=6", "w=abc l=0.5 m=6"))


RISING = plain_stage(cap_rise=0.4e-12, limit_rise=0.4, cap_fall=0.3e-12, limit_fall=2.0)


def test_compensation_below_its_limits_is_the_mims_current():
    # 10 V/s: 4 pA against a 120 pA limit in, 3 pA against 600 pA out
    assert fit.compensation(RISING, 1.0, 0.5, 10.0) == pytest.approx(0.4e-12 * 10, rel=1e-3)
    assert fit.compensation(RISING, 1.0, 0.5, -10.0) == pytest.approx(-0.3e-12 * 10, rel=1e-3)


def test_compensation_levels_off_at_each_limiters_share():
    assert fit.compensation(RISING, 1.0, 0.5, 1e5) == pytest.approx(0.4 * 3e-10, rel=1e-3)
    assert fit.compensation(RISING, 1.0, 0.5, -1e5) == pytest.approx(-2.0 * 3e-10, rel=1e-3)
    knee = fit.compensation(RISING, 1.0, 0.5, 0.4 * 3e-10 / 0.4e-12)
    assert knee == pytest.approx(0.4 * 3e-10 * math.tanh(1), rel=1e-6)


def test_compensation_needs_headroom_and_a_real_limiter():
    assert fit.compensation(RISING, 0.5, 0.5, 1e3) == pytest.approx(0.0, abs=1e-18)
    assert fit.compensation(RISING, 1.0, 0.0, -1e3) == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(ValueError):
        fit.compensation(RISING | {"limit_rise": 0.0}, 1.0, 0.5, 1e3)
    with pytest.raises(KeyError):
        fit.compensation({key: value for key, value in RISING.items() if key != "cap_fall"}, 1.0, 0.5, -1e3)


def test_rising_compensation_leads_the_stack():
    # below its limit the rising mirror puts in what the same capacitance to vss takes out
    plain = fit.stage_a_lag(plain_stage(), 0.2, 0.05, 2e-13, 100.0)
    led = fit.stage_a_lag(plain_stage(cap_rise=2e-13, limit_rise=100.0), 0.2, 0.05, 2e-13, 100.0)
    held = fit.stage_a_lag(plain_stage(cap_rise=2e-13, limit_rise=0.01), 0.2, 0.05, 2e-13, 100.0)
    assert plain > 0.002
    assert abs(led) < 0.1 * plain
    assert held > 0.8 * plain


def test_stack_capacitance_below_zero_where_the_compensation_leads():
    stage = plain_stage(cap_a_rail=5e-14, cap_rise=1e-13)
    lag = fit.stage_a_lag(stage, 0.2, 0.05, -3e-14, 100.0)
    assert fit.fit_stack_capacitance(stage, 0.2, 0.05, lag, 100.0) == pytest.approx(-3e-14, rel=1e-2)


def test_stack_capacitance_fit_fails_out_of_reach():
    stage = plain_stage(cap_rise=1e-13)
    with pytest.raises(ValueError):
        fit.fit_stack_capacitance(stage, 0.2, 0.05, -0.2, 100.0)
    with pytest.raises(ValueError):
        fit.fit_stack_capacitance(stage, 0.2, 0.05, 0.45, 100.0)
    with pytest.raises(ValueError):
        fit.fit_stack_capacitance(stage, 0.2, 0.05, 2.0, 100.0)


def test_stack_capacitance_takes_the_floor_within_its_tolerance():
    stage = plain_stage(cap_a_rail=5e-14, cap_rise=1e-13)
    floor = fit.CAP_FLOOR - 5e-14
    lag = fit.stage_a_lag(stage, 0.2, 0.05, floor, 100.0)
    assert fit.fit_stack_capacitance(stage, 0.2, 0.05, lag - 0.5e-3, 100.0) == pytest.approx(floor)
    with pytest.raises(ValueError):
        fit.fit_stack_capacitance(stage, 0.2, 0.05, lag - 1.5e-3, 100.0)


def test_lag_past_the_ramp_is_capped_only_on_request():
    stage = plain_stage()
    with pytest.raises(ValueError):
        fit.stage_a_lag(stage, 0.2, 0.2, 1e-9, 100.0)
    top_lag = fit.stage_a_lag(stage, 0.2, 0.2, 1e-9, 100.0, ceiling=True)
    assert top_lag == pytest.approx(1.3 - fit.dc_trigger(stage["threshold"], fit.balance(0.2, 0.2, THERMAL_0C)))


def test_dc_trigger_solves_the_rail():
    assert fit.dc_trigger(lambda rail: 0.5 - 0.02 * (rail - 0.85), 0.3) == pytest.approx((0.8 + 0.017) / 1.02)


# COMPARISON AND PARAMETERS

def test_error_picks_the_largest_magnitude_in_either_order():
    transistor = {(0, 0): 0.600, (1, 0): 0.650}
    for model in ({(0, 0): 0.603, (1, 0): 0.645}, {(0, 0): 0.595, (1, 0): 0.653}):
        figures = model_bench.error_figures(transistor, model)
        assert figures["error_v"] == pytest.approx(0.005)
    assert model_bench.error_figures(transistor, {(0, 0): 0.603, (1, 0): 0.645})["error_001_0c_v"] == pytest.approx(-0.005)


def test_error_fails_when_runs_differ():
    with pytest.raises(MeasurementError):
        model_bench.error_figures({(0, 0): 0.6}, {(0, 70): 0.6})
    with pytest.raises(MeasurementError):
        model_bench.error_figures({}, {})


def test_linear_and_logarithmic_terms():
    assert model_bench.linear((1.0, 8.0), "x") == {"x": 1.0, "x_tc": pytest.approx(0.1)}
    terms = model_bench.logarithmic((1e-10, 1e-10 * math.exp(7)), "i")
    assert terms["i_tc"] == pytest.approx(0.1)
    with pytest.raises(MeasurementError):
        model_bench.logarithmic((0.0, 1e-10), "i")


def test_pin_terms_recover_each_pin():
    def caps(base, pins):
        return {code: {"cap_a": base + sum(pins[pin] for pin in range(3) if code >> pin & 1)} for code in blocks.A_CODES}
    figures = [{"lags": caps(1e-13, (1e-14, 2e-14, 4e-14))}, {"lags": caps(2e-13, (3e-14, 2e-14, 1e-14))}]
    params = model_bench.pin_terms(figures, "cap_a")
    assert params["cap_a"] == pytest.approx(1e-13)
    assert params["cap_a_pin0"] == pytest.approx(1e-14)
    assert params["cap_a_pin2"] == pytest.approx(4e-14)
    assert params["cap_a_pin0_tc"] == pytest.approx(2e-14 / 70)
