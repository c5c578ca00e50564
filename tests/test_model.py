import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402
import model_blocks as blocks  # noqa: E402
import model_fit as fit  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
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


def test_mim_without_a_size_fails():
    text = (CASES / "model" / "core.spice").read_text().replace("w=31.6 l=31.6", "w=31.6")
    with pytest.raises(MeasurementError):
        blocks.mim_lines(text)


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


# RAMP COMPENSATION IN THE NETLIST

def compensation_text(*dropped):
    text = (CASES / "model" / "compensation.spice").read_text()
    return "\n".join(line for line in text.split("\n") if line.split(" ")[0] not in dropped)


def test_compensation_netlist_counts_fingers_and_shares():
    mirrors = blocks.compensation_netlist(compensation_text())
    assert mirrors["limit_rise"] == pytest.approx(2 / 4)
    assert mirrors["limit_fall"] == pytest.approx(8 / 4)
    assert mirrors["share_rise"] == pytest.approx(0.5)
    assert mirrors["share_fall"] == pytest.approx(1 / (2 + 0.105))
    assert (mirrors["plate_rise"], mirrors["plate_fall"]) == ("xa_r", "f")


def test_compensation_of_the_rising_mirror_only():
    mirrors = blocks.compensation_netlist((CASES / "model" / "compensation_rising.spice").read_text())
    assert mirrors["limit_rise"] == pytest.approx(2 / 4)
    assert mirrors["share_rise"] == pytest.approx(0.5)
    assert mirrors["plate_rise"] == "xa_r"
    assert (mirrors["limit_fall"], mirrors["share_fall"], mirrors["plate_fall"]) == (0.0, 0.0, None)


def test_compensation_netlist_falling_copy_without_limiter():
    text = compensation_text("X8", "X9").replace("X14 xa_n vss f vss", "X14 va vss f vss")
    mirrors = blocks.compensation_netlist(text)
    assert mirrors["limit_fall"] == blocks.UNLIMITED
    assert mirrors["share_fall"] == pytest.approx(1 / (2 + 0.105))
    assert mirrors["plate_fall"] == "f"
    assert mirrors["limit_rise"] == pytest.approx(2 / 4)


@pytest.mark.parametrize("dropped, expected", [
    (("X5", "X6"), {"limit_rise": 0.0, "share_rise": 0.0, "plate_rise": None, "share_fall": 1 / 2.105}),
    (("X10",), {"limit_rise": 0.5, "share_rise": 0.0, "plate_rise": None}),
    (("X11",), {"share_rise": 0.0, "plate_rise": None}),
    (("X8", "X9"), {"limit_fall": 0.0, "share_fall": 0.0, "plate_fall": None, "share_rise": 0.5}),
    (("X14",), {"limit_fall": 2.0, "share_fall": 0.0, "plate_fall": None}),
    (("X17",), {"share_fall": 1 / 2, "plate_fall": "f"}),
    (("X18", "X19"), {"share_rise": 0.5, "share_fall": 1 / 2.105}),
])
def test_compensation_netlist_gives_zero_for_a_part_not_drawn(dropped, expected):
    mirrors = blocks.compensation_netlist(compensation_text(*dropped))
    for name, value in expected.items():
        assert mirrors[name] == (pytest.approx(value) if isinstance(value, float) else value)


def test_compensation_netlist_fails_without_mp1():
    with pytest.raises(MeasurementError):
        blocks.compensation_netlist(compensation_text("X1", "X2", "X3"))


def test_compensation_netlist_fails_on_two_rising_limiters_or_a_garbled_size():
    text = compensation_text()
    second = "X20 xa_k xa_k va xa_k sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5\n.ends"
    with pytest.raises(MeasurementError):
        blocks.compensation_netlist(text.replace(".ends", second))
    with pytest.raises(MeasurementError):
        blocks.compensation_netlist(text.replace("w=2.9 l=0.5 m=6", "w=abc l=0.5 m=6"))


# LEVELS AGAINST THE RAIL

def test_level_fit_recovers_a_parabola():
    rails = (0.55, 0.85, 1.15)
    values = [0.3 + 0.5 * (rail - 0.85) + 0.2 * (rail - 0.85) ** 2 for rail in rails]
    terms = blocks.level_fit(rails, values, 0.85)
    assert terms == pytest.approx((0.3, 0.5, 0.2))
    assert blocks.polynomial(terms, 0.85)(1.0) == pytest.approx(0.3 + 0.5 * 0.15 + 0.2 * 0.15 ** 2)


def test_level_fit_needs_three_rails():
    with pytest.raises(MeasurementError):
        blocks.level_fit((0.55, 0.85), (0.3, 0.4), 0.85)
    with pytest.raises(MeasurementError):
        blocks.level_fit((0.55, 0.85, 1.15), (0.3, 0.4), 0.85)


def test_level_expression_is_the_parabola():
    terms = (0.6, -0.01, 0.03)
    expression = blocks.level_expression(terms, 0.85)
    assert eval(expression.replace("v(rail)", "0.7")) == pytest.approx(blocks.polynomial(terms, 0.85)(0.7))


# STAGE C AND STAGE B

def test_threshold_c_from_a_rising_vc():
    lift = np.linspace(0.16, 0.6, 56)
    vc = 0.8 / (1 + np.exp(-(lift - 0.34) / 0.01))
    assert blocks.threshold_c(lift, vc, 0.8) == pytest.approx(0.34, abs=1e-3)
    assert blocks.threshold_c(lift, vc * 1.1 / 0.8, 1.1) == pytest.approx(0.34, abs=1e-3)


def test_threshold_c_fails_on_two_crossings():
    lift = np.linspace(0.16, 0.6, 56)
    vc = 0.4 + 0.3 * np.sin(lift * 40)
    with pytest.raises(MeasurementError):
        blocks.threshold_c(lift, vc, 0.8)


def test_log_crossing_is_exact_for_an_exponential():
    x = np.arange(0.2, 0.75, 0.01)
    assert blocks.log_crossing(x, np.exp((x - 0.4937) / 0.07)) == pytest.approx(0.4937, abs=1e-9)


def test_log_crossing_fails_unless_it_passes_once():
    x = np.arange(0.2, 0.75, 0.01)
    with pytest.raises(MeasurementError):
        blocks.log_crossing(x, np.full_like(x, 0.5))
    with pytest.raises(MeasurementError):
        blocks.log_crossing(x, 1 + 0.5 * np.sin(x * 40))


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
    va = np.arange(0.2, 0.75, 0.01)
    rails = (0.55, 0.85, 1.15)
    thresholds = (0.500, 0.495, 0.485)
    low = [source_currents(va, value) for value in thresholds]
    # with vb half as far below the rail as C's switching level of 0.4 V, V_B is 4 mV lower
    half = source_currents(va, 0.491)
    high = source_currents(va, 0.495, ratio=1.4)
    figures = blocks.stage_b_figures(va, rails, low, half, high, lambda rail: 0.4)
    assert figures["threshold_b"] == pytest.approx(0.495, abs=2e-5)
    assert figures["mirror_current"] == pytest.approx(4e-10, rel=2e-2)
    assert figures["swing_b"] == pytest.approx(0.065, rel=1e-2)
    assert figures["hysteresis_ratio"] == pytest.approx(1.4, rel=1e-2)
    assert figures["threshold_b_vb"] == pytest.approx(0.004 / 0.2, rel=1e-2)
    curve = np.polyfit(np.array(rails) - 0.85, thresholds, 2)
    assert figures["threshold_b_rail"] == pytest.approx(curve[1], abs=1e-4)
    assert figures["threshold_b_rail2"] == pytest.approx(curve[0], abs=1e-4)


def test_stage_b_needs_a_balance():
    va = np.arange(0.3, 0.75, 0.01)
    never = np.full_like(va, 4e-10)
    with pytest.raises(MeasurementError):
        blocks.stage_b_figures(va, (0.55, 0.85, 1.15), [never] * 3, never, never, lambda rail: 0.4)


def test_balance_needs_mpo_below_the_threshold():
    va = np.arange(0.3, 0.75, 0.01)
    with pytest.raises(MeasurementError):
        blocks.balance(va, -source_currents(va, 0.5) + 8e-10)


def test_stage_b_runs_hold_vb_at_c_s_level():
    runs = blocks.stage_b_runs((0.55, 0.85, 1.15), lambda rail: 0.4 * rail)
    assert [name for name, _, _, _ in runs] == ["stage_b_0", "stage_b_1", "stage_b_2", "stage_b_half", "stage_b_high"]
    assert runs[0][1:] == pytest.approx((0.55, 0.33, 0.0))
    assert runs[3][1:] == pytest.approx((0.85, 0.85 - 0.17, 0.0))
    assert runs[4][1:] == pytest.approx((0.85, 0.51, 0.85))


# STAGE A

def stack_current(drop, leak, balance, slope, thermal=THERMAL_0C):
    return leak * (np.exp((drop - balance) / slope) * fit_forward(drop / thermal) - 1)


def fit_forward(x):
    return np.where(x >= 0, 1 - np.exp(-np.minimum(x, 50)), x)


def stack_zero(drop, slope):
    """vrail - va at which stack_current crosses zero."""
    return brentq(lambda x: (x - drop) / slope + math.log(1 - math.exp(-x / THERMAL_0C)), 1e-3, 1.0)


def test_stack_fit_known_answer_on_the_sweep_s_steps():
    drop = np.arange(0, blocks.A_SPAN_V + 1e-9, blocks.A_STEP_V)
    figures = blocks.stack_fit(drop, stack_current(drop, 3e-10, 0.2437, 0.13), THERMAL_0C)
    assert figures["leak_a"] == pytest.approx(3e-10, rel=1e-6)
    assert figures["balance"] == pytest.approx(stack_zero(0.2437, 0.13), abs=5e-5)
    assert figures["drop"] == pytest.approx(0.2437, abs=5e-4)
    assert figures["slope"] == pytest.approx(0.13, rel=2e-2)
    # at code 000 the factor 1 - exp(-x / V_T) moves the zero 2 mV above the exponential's own drop
    low = blocks.stack_fit(drop, stack_current(drop, 3e-10, 0.067, 0.033), THERMAL_0C)
    assert low["balance"] == pytest.approx(stack_zero(0.067, 0.033), abs=2e-4)
    assert low["balance"] - 0.067 > 1.5e-3
    assert low["drop"] == pytest.approx(0.067, abs=5e-4)


def test_stack_fit_fails_without_leak_or_balance():
    drop = np.arange(0, 0.62, 0.01)
    with pytest.raises(MeasurementError):
        blocks.stack_fit(drop, -stack_current(drop, 3e-10, 0.24, 0.13), THERMAL_0C)
    with pytest.raises(MeasurementError):
        blocks.stack_fit(drop, np.full_like(drop, -3e-10), THERMAL_0C)


def test_stage_a_figures_each_code_and_the_leaker_s_dibl():
    drop = np.arange(0, 0.62, 0.01)
    currents = {code: stack_current(drop, 3e-10, 0.067 + 0.0465 * code, 0.033 + 0.025 * code) for code in blocks.CODES}
    drops = {code: drop for code in blocks.CODES}
    figures = blocks.stage_a_figures(drops, currents, 3e-10 * math.exp(-0.078), 3e-10 * math.exp(0.078), THERMAL_0C)
    assert figures["dibl_a"] == pytest.approx(0.78, rel=1e-3)
    assert figures["codes"][3]["balance"] == pytest.approx(0.067 + 3 * 0.0465, abs=1e-3)
    assert figures["codes"][7]["balance"] == pytest.approx(0.067 + 7 * 0.0465, abs=1e-3)


def test_stage_a_figures_fail_without_code_000_or_a_leak():
    drop = np.arange(0, 0.62, 0.01)
    currents = {1: stack_current(drop, 3e-10, 0.11, 0.06)}
    with pytest.raises(MeasurementError):
        blocks.stage_a_figures({1: drop}, currents, 1e-10, 2e-10, THERMAL_0C)
    currents[0] = stack_current(drop, 3e-10, 0.067, 0.033)
    with pytest.raises(MeasurementError):
        blocks.stage_a_figures({0: drop, 1: drop}, currents, 0.0, 2e-10, THERMAL_0C)


# DECKS

def test_stage_a_deck_sets_every_code_on_one_core():
    text = blocks.stage_a_deck("header.spice", "core.spice", 0, 0.5, codes=(3, 6))
    assert text.count("detector_core") == 1
    assert "alter et2_a gain = 0\nalter et1_a gain = 1\nalter et0_a gain = 1" in text
    assert "alter et2_a gain = 1\nalter et1_a gain = 1\nalter et0_a gain = 0" in text
    assert "print leak_low" in text and "print leak_high" in text
    assert "leak_low" not in blocks.stage_a_deck("header.spice", "core.spice", 0, 0.5, codes=(1,), dibl=False)


def test_ramp_decks_stop_past_the_level_they_record():
    text = blocks.stage_a_ramp_deck("header.spice", "core.spice", 0, 0.1, 5, (0.5, 0.0, 0.0), 0.85)
    assert re.search(r"stop when v\(past\) > 0\.01\n", text)
    assert "bpast past 0 v = v(va_a) - (0.5 + 0 * (v(rail) - 0.85) + 0 * (v(rail) - 0.85) * (v(rail) - 0.85))" in text
    text = blocks.stage_b_ramp_deck("header.spice", "core.spice", 0, 0.1, 0.25)
    assert "stop when v(past) > 0" in text and "vdrop rail q 0.250000" in text
    assert text.count("detector_core") == 1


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

def test_forward_and_ramp_factor():
    assert fit.forward(1.0) == pytest.approx(1 - math.exp(-1))
    assert fit.forward(-1.0) == pytest.approx(-0.5)
    assert -1 < fit.forward(-1e6) < -0.99
    assert fit.ramp_factor(0.5) == pytest.approx(1.5)
    assert fit.ramp_factor(-0.5) == pytest.approx(math.exp(-0.5))
    assert fit.ramp_factor(-1e-9) == pytest.approx(1.0)
    assert fit.bounded(0.0) == pytest.approx(1.0)
    assert fit.bounded(2.0) == pytest.approx(math.exp(2), rel=0.02)
    assert fit.bounded(30.0) == pytest.approx(math.exp(6) + 1, rel=1e-6)


def plain_stage(**terms):
    """Stage A's figures with the compensation and couplings off unless given."""
    stage = {"leak_a": 3e-10, "dibl_a": 0.0, "leak_level": 0.5, "cap_va": 1e-13, "cap_a_rail": 0.0, "cap_ab": 0.0,
             "cap_ac": 0.0, "thermal": THERMAL_0C, "threshold": lambda rail: 0.5, "cap_rise": 0.0, "limit_rise": 0.4,
             "cap_fall": 0.0, "limit_fall": 2.0}
    return stage | terms


def test_stage_a_lag_follows_the_charging_term():
    slope_v_per_s = 100.0
    for cap in (2e-13, 4e-13):
        expected = 0.033 * math.log(1 + slope_v_per_s * cap / 3e-10)
        assert fit.stage_a_lag(plain_stage(cap_va=cap), 0.3, 0.033, 0.0, slope_v_per_s) == pytest.approx(expected, rel=0.1)
        # the wells' charge per volt of rail lags as much as the same capacitance on va
        wells = fit.stage_a_lag(plain_stage(cap_va=1e-15), 0.3, 0.033, cap, slope_v_per_s)
        assert wells == pytest.approx(expected, rel=0.1)


def test_couplings_to_the_rail_and_to_vb_lead():
    plain = fit.stage_a_lag(plain_stage(), 0.2, 0.05, 1e-13, 100.0)
    assert fit.stage_a_lag(plain_stage(cap_ab=5e-14), 0.2, 0.05, 1e-13, 100.0) < plain
    assert fit.stage_a_lag(plain_stage(cap_a_rail=5e-14), 0.2, 0.05, 1e-13, 100.0) < plain
    assert fit.stage_a_lag(plain_stage(cap_ac=5e-14), 0.2, 0.05, 1e-13, 100.0) > plain


@pytest.mark.parametrize("cap", [3e-13, -4e-14])
def test_stack_capacitance_fit_returns_the_capacitance_of_its_lag(cap):
    stage = plain_stage(cap_rise=1e-13)
    lag = fit.stage_a_lag(stage, 0.067, 0.033, cap, 100.0)
    assert fit.fit_stack_capacitance(stage, 0.067, 0.033, lag, 100.0) == pytest.approx(cap, rel=1e-3)


def test_stack_capacitance_fit_fails_out_of_reach():
    stage = plain_stage(cap_rise=1e-13)
    with pytest.raises(ValueError):
        fit.fit_stack_capacitance(stage, 0.2, 0.05, -0.6, 100.0)
    with pytest.raises(ValueError):
        fit.fit_stack_capacitance(stage, 0.2, 0.05, 2.0, 100.0)


def test_lag_past_the_ramp_is_capped_only_on_request():
    stage = plain_stage()
    with pytest.raises(ValueError):
        fit.stage_a_lag(stage, 0.2, 0.2, 1e-9, 100.0)
    top_lag = fit.stage_a_lag(stage, 0.2, 0.2, 1e-9, 100.0, ceiling=True)
    assert top_lag == pytest.approx(1.3 - fit.dc_trigger(stage["threshold"], fit.balance(0.2, 0.2, THERMAL_0C)))


def test_dc_trigger_solves_the_rail():
    assert fit.dc_trigger(lambda rail: 0.5 - 0.02 * (rail - 0.85), 0.3) == pytest.approx((0.8 + 0.017) / 1.02)


# RAMP COMPENSATION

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


def test_a_mirror_not_drawn_puts_nothing_in():
    stage = RISING | {"cap_fall": 0.0, "limit_fall": 0.0}
    assert fit.compensation(stage, 1.0, 0.5, -10.0) == 0.0
    assert fit.compensation(stage | {"cap_rise": 0.0, "limit_rise": 0.0}, 1.0, 0.5, 10.0) == 0.0


def test_rising_compensation_leads_the_stack():
    # below its limit the rising mirror puts in what the same capacitance to vss takes out
    plain = fit.stage_a_lag(plain_stage(cap_va=2e-13), 0.2, 0.05, 0.0, 100.0)
    led = fit.stage_a_lag(plain_stage(cap_va=2e-13, cap_rise=2e-13, limit_rise=100.0), 0.2, 0.05, 0.0, 100.0)
    held = fit.stage_a_lag(plain_stage(cap_va=2e-13, cap_rise=2e-13, limit_rise=0.01), 0.2, 0.05, 0.0, 100.0)
    assert plain > 0.002
    assert abs(led) < 0.1 * plain
    assert held > 0.8 * plain


# STAGES B AND C

def plain_b(**terms):
    stage = {"thermal": THERMAL_0C, "threshold": lambda rail: 0.5, "threshold_c": lambda rail: 0.4 * rail,
             "threshold_b_vb": 0.02, "swing_b": 0.07, "mirror_current": 1e-9, "hysteresis_ratio": 1.4,
             "cap_b": 3.5e-14, "cap_c": 3.5e-14, "current_c": 3e-9}
    return stage | terms


def test_stage_b_lag_grows_with_vb_s_charge_and_the_mirror_s_extra_current():
    stage = plain_b()
    slow = fit.stage_b_release(stage, 0.2, 0.0, 0.1)
    plain = fit.stage_b_release(stage, 0.2, 0.0, 100.0)
    assert abs(slow) < 1e-3
    assert plain > 3e-3
    assert fit.stage_b_release(plain_b(cap_b=7e-14), 0.2, 0.0, 100.0) > plain
    # S·cap_mirror of 20 pA is a tenth of I_L, a swing times ln 1.1 more
    assert fit.stage_b_release(stage, 0.2, 2e-13, 100.0) - plain == pytest.approx(0.07 * math.log(1.1), rel=0.3)
    assert fit.stage_b_release(stage, 0.2, -2e-13, 100.0) < plain


@pytest.mark.parametrize("cap", [1.5e-13, -1e-13])
def test_mirror_capacitance_fit_returns_the_capacitance_of_its_lag(cap):
    stage = plain_b()
    lag = fit.stage_b_release(stage, 0.2, cap, 100.0)
    assert fit.fit_mirror_capacitance(stage, 0.2, lag, 100.0) == pytest.approx(cap, rel=1e-3)


def test_stage_b_release_past_the_ramp_is_capped_only_on_request():
    stage = plain_b(mirror_current=1e-12)
    with pytest.raises(ValueError):
        fit.stage_b_release(stage, 0.2, 1e-12, 100.0)
    assert fit.stage_b_release(stage, 0.2, 1e-12, 100.0, ceiling=True) == pytest.approx(1.3 - 0.2 - 0.5)


def test_mirror_capacitance_fit_fails_out_of_reach():
    stage = plain_b()
    with pytest.raises(ValueError):
        fit.fit_mirror_capacitance(stage, 0.2, 0.5, 100.0)
    with pytest.raises(ValueError):
        fit.fit_mirror_capacitance(stage, 0.2, -0.5, 100.0)


def test_mirror_capacitance_takes_the_end_of_its_reach_within_tolerance():
    stage = plain_b()
    limit = 5.0 * 1e-9 / 5 / 100.0
    top = fit.stage_b_release(stage, 0.2, limit, 100.0)
    assert fit.fit_mirror_capacitance(stage, 0.2, top + 0.2e-3, 100.0) == pytest.approx(limit)
    with pytest.raises(ValueError):
        fit.fit_mirror_capacitance(stage, 0.2, top + 0.5e-3, 100.0)


# TEMPERATURE

def miss(lag, sensitivity, target):
    return lambda value: lag + sensitivity * value - target


@pytest.mark.parametrize("order", [0, 1])
def test_shared_values_keep_one_value_where_an_end_cannot_tell(order):
    # the well-conditioned end's value serves the other, whose lag moves 1 mV for each 10 pF
    ends = [(2e-13, miss(0.0, 1e10, 2e-3)), (5e-12, miss(0.0, 1e7, 0.05e-3))]
    if order:
        ends.reverse()
    values = fit.shared_values([value for value, _ in ends], [function for _, function in ends])
    assert values == pytest.approx((2e-13, 2e-13))


def test_shared_values_keep_both_where_both_ends_tell():
    ends = [(2e-13, miss(0.0, 1e10, 2e-3)), (1e-13, miss(0.0, 1e10, 1e-3))]
    assert fit.shared_values([value for value, _ in ends], [function for _, function in ends]) == (2e-13, 1e-13)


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


def test_by_code_gives_each_code_its_own_value():
    values = {code: (1e-13 * code, 1e-13 * code + 7e-15) for code in blocks.CODES}
    params = model_bench.by_code(values, "cap_a")
    assert params["cap_a_101"] == pytest.approx(5e-13)
    assert params["cap_a_011_tc"] == pytest.approx(1e-16)
    assert len(params) == 16
    del values[6]
    with pytest.raises(MeasurementError):
        model_bench.by_code(values, "cap_a")


def synthetic_figure(temp):
    codes = {code: {"leak_a": 1e-10, "drop": 0.06 + 0.05 * code, "balance": 0.07 + 0.05 * code,
                    "slope": 0.03 + 0.02 * code} for code in blocks.CODES}
    lags = {code: {"lag_a": 1e-3, "lag_b": 1e-2, "shift_b": 1e-4, "feed": 0.1, "rail": 0.6} for code in blocks.CODES}
    stage_b = {"threshold_b": 0.5, "threshold_b_rail": 0.01, "threshold_b_rail2": 0.0, "threshold_b_vb": 0.02,
               "rail_ref": 0.85, "swing_b": 0.07, "mirror_current": 1e-9, "hysteresis_ratio": 1.4}
    return {"temp": temp, "stage_a": {"codes": codes, "leak_a": 1e-10, "dibl_a": 1.0}, "stage_b": stage_b,
            "threshold_c": (0.35, 0.5, 0.1), "lags": lags, "cap_va": 2e-13, "cap_a_rail": 1e-14, "cap_ab": 3e-15,
            "cap_ac": 5e-16, "cap_rise": 4e-13, "cap_fall": 0.0, "cap_b": 3.5e-14, "cap_c": 3.5e-14, "current_c": 3e-9,
            "mirrors": {"limit_rise": 0.4, "limit_fall": 0.0}}


def test_model_parameters_are_the_model_s_own():
    terms = {code: {"cap_a": (1e-13, 1e-13), "cap_mirror": (5e-14, 2e-14)} for code in blocks.CODES}
    params = model_bench.model_parameters([synthetic_figure(0), synthetic_figure(70)], terms)
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", (ROOT / "model" / "rail_monitor.va").read_text()))
    assert set(params) <= declared
    assert params["limit_fall"] > 0
    assert params["drop_110"] == pytest.approx(0.36)
    assert params["cap_mirror_010_tc"] == pytest.approx(-3e-14 / 70)
