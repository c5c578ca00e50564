"""The equations of model/rail_monitor.va for one stage at a time, and the fits of its capacitances."""

import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

BOLTZMANN_OVER_Q = 8.617333262e-5
# device constants of the model, not fitted
STAGE_C_N = 1.4
MIRROR_N = 1.4
MIRROR_RATIO = 5
MIRROR_VSG = 0.2
SWITCH_WIDTH = 0.05
CAP_FLOOR = 1e-15


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def forward(x):
    return 1 - math.exp(-x) if x >= 0 else x


def bounded(x):
    x = min(x, 40.0)
    return math.exp(x) / (1 + math.exp(x - 10))


# STAGE A

def limited(cap, rate, limit):
    """Current S·C of a MIM's mirror, levelled off at its limiter's leakage by tanh."""
    if limit <= 0:
        raise ValueError(f"a compensation limiter leaks {limit:g} A, not a positive current")
    return limit * math.tanh(cap * max(rate, 0.0) / limit)


def compensation(stage, rail, va, rate):
    """Net current the ramp compensation puts into va: the rising mirror's in, the falling mirror's out.

    stage holds leak_a, dibl_a, thermal, threshold, and cap_rise, limit_rise, cap_fall, limit_fall, where
    each limit is the limiter's share of MP1's fingers.
    """
    leak, dibl, thermal, threshold = stage["leak_a"], stage["dibl_a"], stage["thermal"], stage["threshold"](rail)
    inject = limited(stage["cap_rise"], rate, stage["limit_rise"] * leak) \
        * bounded(dibl * (rail - va - threshold)) * forward((rail - va) / thermal)
    drag = limited(stage["cap_fall"], -rate, stage["limit_fall"] * leak) \
        * bounded(dibl * (va - threshold)) * forward(va / thermal)
    return inject - drag


def stage_a_lag(stage, code_drop, code_slope, cap_ground, slope_v_per_s, top=1.3, ceiling=False):
    """Rail at which va reaches V_B on the ramp less the rail at which it does at DC.

    stage holds leak_a, dibl_a, cap_a_rail, thermal, threshold (V_B as a function of the rail) and the
    compensation's terms. Where va never reaches V_B below top, ceiling=True gives the lag at top.
    """
    leak, dibl, cap_rail, thermal = stage["leak_a"], stage["dibl_a"], stage["cap_a_rail"], stage["thermal"]
    threshold = stage["threshold"]
    total = max(cap_ground + cap_rail, CAP_FLOOR)
    dc_rail = dc_trigger(threshold, balance(code_drop, code_slope, thermal))

    def derivative(time, state):
        rail = slope_v_per_s * time
        va = state[0]
        stack = leak * bounded((rail - va - code_drop) / code_slope) * forward((rail - va) / thermal)
        leaker = leak * bounded(dibl * (va - threshold(rail))) * forward(va / thermal)
        pushed = compensation(stage, rail, va, slope_v_per_s)
        return [(stack - leaker + pushed + cap_rail * slope_v_per_s) / total]

    def reached(time, state):
        return state[0] - threshold(slope_v_per_s * time)
    reached.terminal = True
    reached.direction = 1

    end = top / slope_v_per_s
    result = solve_ivp(derivative, (0, end), [0.0], method="BDF", events=reached, t_eval=[],
                       max_step=0.5e-3 / slope_v_per_s, rtol=1e-6, atol=1e-9)
    if not result.success:
        raise ValueError(f"the stage A integration failed: {result.message}")
    if not len(result.t_events[0]):
        if ceiling:
            return top - dc_rail
        raise ValueError("va never reaches V_B on the model's ramp")
    return slope_v_per_s * result.t_events[0][0] - dc_rail


def balance(code_drop, code_slope, thermal):
    """vrail - va at which the model's stack carries I_A, a little above drop where f(x) is below 1."""
    return brentq(lambda x: (x - code_drop) / code_slope + math.log(forward(x / thermal)), 1e-6, code_drop + 1.0)


def dc_trigger(threshold, drop):
    """Rail at which rail - drop equals V_B(rail), by bisection."""
    return brentq(lambda rail: rail - drop - threshold(rail), 0.0, 3.0)


def fit_stack_capacitance(stage, code_drop, code_slope, lag, slope_v_per_s, start=0.1e-12, limit=20e-12, top=1.3,
                          tolerance=1e-3):
    """Capacitance from va to vss that gives the stack's measured lag, with the compensation's terms in place.

    It may fall below zero as far as va keeps CAP_FLOOR in all, where the compensation alone leads more
    than the stack lags. A lag that even that misses by up to tolerance takes the floor, and any other
    lag outside the range fails.
    """
    def error(cap):
        return stage_a_lag(stage, code_drop, code_slope, cap, slope_v_per_s, top=top, ceiling=True) - lag

    dc_rail = dc_trigger(stage["threshold"], balance(code_drop, code_slope, stage["thermal"]))
    if not lag < top - dc_rail:
        raise ValueError(f"stage A's measured lag {lag * 1e3:.1f} mV reaches the end of the ramp")
    low = CAP_FLOOR - stage["cap_a_rail"]
    miss = error(low)
    if miss > tolerance:
        raise ValueError(f"stage A lags {lag * 1e3:.1f} mV, less than the model gives with va at "
                         f"{CAP_FLOOR:g} F ({(miss + lag) * 1e3:.1f} mV)")
    if miss >= 0:
        return low
    high = max(start, low)
    while error(high) < 0:
        if high >= limit:
            raise ValueError(f"stage A lags {lag * 1e3:.1f} mV, more than the model gives with {limit:g} F on va")
        low, high = high, min(2 * high, limit)
    return brentq(error, low, high, xtol=1e-17)


# STAGES B AND C

def stage_b_release(stage, code_drop, cap_b, cap_gate, slope_v_per_s, top=1.3):
    """va less V_B(rail) where vc first rises through half the rail, with va = rail - drop.

    stage holds threshold (function of the rail), swing_b, mirror_current, hysteresis_ratio, cap_c,
    current_c, threshold_c and thermal.
    """
    thermal = stage["thermal"]
    threshold = stage["threshold"]
    mirror, swing, hysteresis = stage["mirror_current"], stage["swing_b"], stage["hysteresis_ratio"]
    leak_l = mirror / MIRROR_RATIO
    cap_c, current_c, threshold_c = stage["cap_c"], stage["current_c"], stage["threshold_c"]
    swing_c, swing_mirror = STAGE_C_N * thermal, MIRROR_N * thermal
    cap_b = max(cap_b, CAP_FLOOR)
    cap_gate = max(cap_gate, CAP_FLOOR)

    def derivative(time, state):
        rail = slope_v_per_s * time
        gate, vb, vc = state
        va = rail - code_drop
        held = leak_l * bounded((rail - gate - MIRROR_VSG) / swing_mirror) * forward((rail - gate) / thermal)
        switch_on = 0.5 * (1 + math.tanh((vc - 0.5 * rail) / SWITCH_WIDTH))
        pull_up = MIRROR_RATIO * held * forward((rail - vb) / thermal)
        pull_down = mirror * bounded((va - threshold(rail)) / swing) * (1 + (hysteresis - 1) * switch_on) \
            * forward(vb / thermal)
        lift = rail - vb - threshold_c
        up_c = current_c * bounded(lift / swing_c) * forward((rail - vc) / thermal)
        down_c = current_c * bounded(-lift / swing_c) * forward(vc / thermal)
        return [(held - leak_l * forward(gate / thermal)) / cap_gate, (pull_up - pull_down) / cap_b,
                (up_c - down_c) / cap_c]

    def released(time, state):
        rail = slope_v_per_s * time
        return state[2] - rail / 2 if rail > 0.3 else -1.0
    released.terminal = True
    released.direction = 1

    end = top / slope_v_per_s
    result = solve_ivp(derivative, (0, end), [0.0, 0.0, 0.0], method="BDF", events=released, t_eval=[],
                       max_step=0.5e-3 / slope_v_per_s, rtol=1e-6, atol=1e-10)
    if not len(result.t_events[0]):
        raise ValueError("vc never rises through half the rail on the model's ramp")
    rail = slope_v_per_s * result.t_events[0][0]
    return rail - code_drop - threshold(rail)


def fit_stage_b(stage, code_drop, lag, slope_v_per_s, cap_measured, limit=5e-12):
    """vb's capacitance and the mirror gate's that give stage B's measured lag.

    Up to the lag of vb's measured capacitance only vb's capacitance is fitted, with the gate's at zero.
    Beyond it, vb keeps its measured capacitance and the gate's takes the rest, as the mirror's extra
    current on a fast ramp. Returns (cap_b, cap_gate, met).
    """
    def error_b(cap):
        return stage_b_release(stage, code_drop, cap, 0.0, slope_v_per_s) - lag

    def error_gate(cap):
        return stage_b_release(stage, code_drop, cap_measured, cap, slope_v_per_s) - lag

    if error_b(CAP_FLOOR) >= 0:
        return CAP_FLOOR, 0.0, False
    if error_b(cap_measured) >= 0:
        return brentq(error_b, CAP_FLOOR, cap_measured, xtol=1e-17), 0.0, True
    if error_gate(limit) < 0:
        return cap_measured, limit, False
    return cap_measured, brentq(error_gate, 0.0, limit, xtol=1e-17), True
