"""The equations of model/rail_monitor.va for one stage at a time, and the fits of its ramp terms."""

import math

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
# a lag that the model meets within this at the other temperature's value keeps that value
SHARED_TOLERANCE_V = 0.3e-3
# longest step of an integration in rail volts; rtol sets the accuracy, and 0.5 mV gave the same lags to 10 uV
MAX_STEP_V = 5e-3


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def forward(x):
    """The model's junction factor: 1 - exp(-x), and x / (1 - x) when reversed."""
    return 1 - math.exp(-x) if x >= 0 else x / (1 - x)


def bounded(x):
    """exp(x), levelling off about six e-folds up, as in the model."""
    x = min(x, 40.0)
    return math.exp(x) * (1 + math.exp(-6)) / (1 + math.exp(x - 6))


def ramp_factor(extra):
    """The mirror's current on a ramp over its DC current: 1 + extra, and exp(extra) below zero, so it never reverses."""
    return 1 + extra if extra >= 0 else math.exp(extra)


# STAGE A

def limited(cap, rate, limit):
    """Current S·C of a MIM's mirror, levelled off at its limiter's leakage by tanh; zero where no MIM is drawn."""
    if cap == 0:
        return 0.0
    if limit <= 0:
        raise ValueError(f"a compensation limiter leaks {limit:g} A, not a positive current")
    return limit * math.tanh(cap * max(rate, 0.0) / limit)


def compensation(stage, rail, va, rate):
    """Net current the ramp compensation puts into va: the rising mirror's in, the falling mirror's out.

    stage holds leak_a, dibl_a, leak_level (va at which MP1 leaks leak_a), thermal, and cap_rise,
    limit_rise, cap_fall, limit_fall, where each limit is the limiter's share of MP1's fingers.
    """
    leak, dibl, thermal, level = stage["leak_a"], stage["dibl_a"], stage["thermal"], stage["leak_level"]
    inject = limited(stage["cap_rise"], rate, stage["limit_rise"] * leak) \
        * bounded(dibl * (rail - va - level)) * forward((rail - va) / thermal)
    drag = limited(stage["cap_fall"], -rate, stage["limit_fall"] * leak) \
        * bounded(dibl * (va - level)) * forward(va / thermal)
    return inject - drag


def stage_a_lag(stage, code_drop, code_slope, cap_wells, slope_v_per_s, top=1.3, ceiling=False):
    """Rail at which va reaches V_B on the ramp less the rail at which it does at DC.

    stage holds leak_a, dibl_a, leak_level, cap_va, cap_a_rail, cap_ab, cap_ac, thermal, threshold (V_B
    as a function of the rail) and the compensation's terms. va carries its own capacitance and its couplings; before
    the trip vb sits at the rail and vc at vss, so the coupling to vb counts with va's wiring to the
    rail, and the one to vc with cap_va. cap_wells is the stack's well charge that va pays for each volt
    of rail while va lies between vss and the rail, less what the compensation puts back, and may be
    below zero. Where va
    never reaches V_B below top, ceiling=True gives the lag at top.
    """
    leak, dibl, thermal = stage["leak_a"], stage["dibl_a"], stage["thermal"]
    threshold = stage["threshold"]
    cap_rail = stage["cap_a_rail"] + stage["cap_ab"]
    total = stage["cap_va"] + stage["cap_ac"] + cap_rail
    dc_rail = dc_trigger(threshold, balance(code_drop, code_slope, thermal))

    def derivative(time, state):
        rail = slope_v_per_s * time
        va = state[0]
        stack = leak * bounded((rail - va - code_drop) / code_slope) * forward((rail - va) / thermal)
        leaker = leak * bounded(dibl * (va - stage["leak_level"])) * forward(va / thermal)
        pushed = compensation(stage, rail, va, slope_v_per_s)
        wells = cap_wells * slope_v_per_s * forward(va / thermal) * forward((rail - va) / thermal)
        return [(stack - leaker + pushed - wells + cap_rail * slope_v_per_s) / total]

    def reached(time, state):
        return state[0] - threshold(slope_v_per_s * time)
    reached.terminal = True
    reached.direction = 1

    end = top / slope_v_per_s
    result = solve_ivp(derivative, (0, end), [0.0], method="BDF", events=reached, t_eval=[],
                       max_step=MAX_STEP_V / slope_v_per_s, rtol=1e-6, atol=1e-9)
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


def fit_stack_capacitance(stage, code_drop, code_slope, lag, slope_v_per_s, start=0.1e-12, limit=20e-12, top=1.3):
    """cap_wells that gives the stack's measured lag, with va's own capacitance and the compensation's
    terms in place: searched outward from zero, doubling from start, up to limit either way; a lag out of
    that reach fails."""
    def error(cap):
        return stage_a_lag(stage, code_drop, code_slope, cap, slope_v_per_s, top=top, ceiling=True) - lag

    dc_rail = dc_trigger(stage["threshold"], balance(code_drop, code_slope, stage["thermal"]))
    if not lag < top - dc_rail:
        raise ValueError(f"stage A's measured lag {lag * 1e3:.1f} mV reaches the end of the ramp")
    direction = -1.0 if error(0.0) > 0 else 1.0
    step = start
    while (error(direction * step) > 0) == (direction < 0):
        if step >= limit:
            raise ValueError(f"stage A lags {lag * 1e3:.1f} mV, out of the model's reach with cap_wells within "
                             f"{limit:g} F")
        step = min(2 * step, limit)
    low, high = sorted((direction * step / 2 if step > start else 0.0, direction * step))
    return brentq(error, low, high, xtol=1e-17)


# STAGES B AND C

# the stage B integration starts from DC this far below the DC release, since no node of the model's B
# holds a memory of the ramp for longer
B_START_BELOW_V = 0.15


def stage_b_release(stage, code_drop, cap_mirror, slope_v_per_s, top=1.3, ceiling=False):
    """va less V_B(rail) where vc first rises through half the rail, with va = rail - code_drop; where vc
    has not risen below top, ceiling=True gives that at top.

    stage holds threshold and threshold_c (functions of the rail), threshold_b_vb, swing_b,
    mirror_current, hysteresis_ratio, cap_b, cap_c, current_c and thermal. B's threshold falls by
    threshold_b_vb for each volt that vb stands above C's switching level (MN2's DIBL and MPo's output
    conductance), so vb leaves the rail a few millivolts of va before the trip, as the transistors' does. cap_mirror is the capacitance whose S·C the
    mirror carries on top of its DC current, as in the model.
    """
    thermal = stage["thermal"]
    threshold, threshold_c = stage["threshold"], stage["threshold_c"]
    mirror, swing, hysteresis = stage["mirror_current"], stage["swing_b"], stage["hysteresis_ratio"]
    per_vb = stage["threshold_b_vb"]
    leak_l = mirror / MIRROR_RATIO
    cap_b, cap_c, current_c = max(stage["cap_b"], CAP_FLOOR), stage["cap_c"], stage["current_c"]
    swing_c, swing_mirror = STAGE_C_N * thermal, MIRROR_N * thermal
    factor = ramp_factor(cap_mirror * slope_v_per_s / leak_l)

    def derivative(time, state):
        rail = slope_v_per_s * time
        vb, vc = state
        va = rail - code_drop
        held = leak_l / (1 + math.exp(-(rail - MIRROR_VSG) / swing_mirror))
        switch_on = 0.5 * (1 + math.tanh((vc - 0.5 * rail) / SWITCH_WIDTH))
        pull_up = MIRROR_RATIO * held * factor * forward((rail - vb) / thermal)
        level_c = threshold_c(rail)
        pull_down = mirror * bounded((va - threshold(rail) + per_vb * (vb - rail + level_c)) / swing) \
            * (1 + (hysteresis - 1) * switch_on) * forward(vb / thermal)
        lift = rail - vb - level_c
        up_c = current_c * bounded(lift / swing_c) * forward((rail - vc) / thermal)
        down_c = current_c * bounded(-lift / swing_c) * forward(vc / thermal)
        return [(pull_up - pull_down) / cap_b, (up_c - down_c) / cap_c]

    def released(time, state):
        rail = slope_v_per_s * time
        return state[1] - rail / 2 if rail > 0.3 else -1.0
    released.terminal = True
    released.direction = 1

    # from DC at a rail well below the release: vb at the rail and vc at vss
    start = max(dc_trigger(threshold, code_drop) - B_START_BELOW_V, 0.35)
    initial = [start, 0.0]
    end = top / slope_v_per_s
    result = solve_ivp(derivative, (start / slope_v_per_s, end), initial, method="BDF", events=released, t_eval=[],
                       max_step=MAX_STEP_V / slope_v_per_s, rtol=1e-6, atol=1e-10)
    if not len(result.t_events[0]):
        if ceiling:
            return top - code_drop - threshold(top)
        raise ValueError("vc never rises through half the rail on the model's ramp")
    rail = slope_v_per_s * result.t_events[0][0]
    return rail - code_drop - threshold(rail)


def fit_mirror_capacitance(stage, code_drop, lag, slope_v_per_s, reach=5.0, tolerance=SHARED_TOLERANCE_V):
    """cap_mirror that gives stage B's measured lag.

    It is searched where the mirror's extra current on the ramp, S·cap_mirror, lies within reach times
    its DC current either way. Below zero the mirror carries less on the ramp than at DC, as it does
    while its bias leg still settles from start-up. A lag beyond that reach by up to tolerance (too small
    a lag to tell) takes the end of the reach, and any other fails.
    """
    def error(cap):
        return stage_b_release(stage, code_drop, cap, slope_v_per_s, ceiling=True) - lag

    limit = reach * stage["mirror_current"] / MIRROR_RATIO / slope_v_per_s
    low, high = error(-limit), error(limit)
    if low > tolerance or high < -tolerance:
        raise ValueError(f"stage B lags {lag * 1e3:.1f} mV, out of the model's reach from {(low + lag) * 1e3:.1f} "
                         f"to {(high + lag) * 1e3:.1f} mV")
    if low >= 0:
        return -limit
    if high <= 0:
        return limit
    return brentq(error, -limit, limit, xtol=1e-17)


# TEMPERATURE

def shared_values(values, miss_at, tolerance=SHARED_TOLERANCE_V):
    """One ramp term at the two temperature ends: each end's own fit, or one value for both where the
    other end's fit also meets this end's lag within tolerance (a lag too small to tell the term).

    values are the two ends' own fits, and miss_at[end](value) is the model's lag at that end with that
    value less the measured lag.
    """
    cold, hot = values
    if abs(miss_at[1](cold)) <= tolerance:
        return cold, cold
    if abs(miss_at[0](hot)) <= tolerance:
        return hot, hot
    return cold, hot
