#!/usr/bin/env python3
"""Fits the Verilog-A model at one corner from block runs, then ramps model and transistors at every code."""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks as blocks  # noqa: E402
import model_fit as fit  # noqa: E402
import ramp_runs  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "rail_monitor.osdi"
TEMPERATURES = (0, 70)
CODES = blocks.CODES
# ngspice runs and fits at once, each holding one copy of the core
WORKERS = 2
# a whole ramp of the transistors ends this far past the block runs' estimate of its trigger
STOP_PAST_V = 0.03


# BLOCK RUNS AT ONE TEMPERATURE

def read_runs(folder, names, columns):
    return [waveforms.read_wrdata(folder / f"{name}.dat", columns) for name in names]


def dc_figures(folder, header, netlist, netlist_text, temp):
    """Every DC and ac block figure at one temperature, in the model's terms (plain numbers only)."""
    thermal = fit.thermal_voltage(temp)
    rails = blocks.LEVEL_RAILS_V
    middle = rails[len(rails) // 2]

    blocks.simulate(folder, "stage_c", blocks.stage_c_deck(header, netlist, temp))
    levels = [blocks.threshold_c(lift, vc, rail) for rail, (lift, vc) in
              zip(rails, read_runs(folder, [f"stage_c_{index}" for index in range(len(rails))], ["v(sweep)", "v(vc_c)"]))]
    switch_c = blocks.level_fit(rails, levels, middle)
    level_c = blocks.polynomial(switch_c, middle)

    runs = blocks.stage_b_runs(rails, level_c)
    blocks.simulate(folder, "stage_b", blocks.stage_b_deck(header, netlist, temp, runs))
    runs = read_runs(folder, [name for name, _, _, _ in runs], ["v(sweep)", "i(vvb_b)"])
    va = runs[0][0]
    currents = [current for _, current in runs]
    stage_b = blocks.stage_b_figures(va, rails, currents[:len(rails)], currents[-2], currents[-1], level_c)

    # stage A's codes in as many decks at once as the workers left by the other temperature allow
    parts = max(1, WORKERS // len(TEMPERATURES))
    groups = [CODES[index::parts] for index in range(parts)]
    with ThreadPoolExecutor(parts) as pool:
        logs = list(pool.map(lambda index: blocks.simulate(folder, f"stage_a{index}", blocks.stage_a_deck(
            header, netlist, temp, stage_b["threshold_b"], groups[index], dibl=index == 0)), range(parts)))
    sweeps = dict(zip(CODES, read_runs(folder, [f"stage_a_{code}" for code in CODES], ["v(sweep)", "i(vva_a)"])))
    stage_a = blocks.stage_a_figures({code: drop for code, (drop, _) in sweeps.items()},
                                     {code: current for code, (_, current) in sweeps.items()},
                                     blocks.printed(logs[0], "leak_low"), blocks.printed(logs[0], "leak_high"), thermal)

    mirrors = blocks.compensation_netlist(netlist_text)
    groups = [("va", "vrail"), (mirrors["plate_rise"], "vss"), (mirrors["plate_fall"], "vrail")]
    mims = [blocks.mim_lines(netlist_text, *group) if group[0] else [] for group in groups]
    text, count = blocks.capacitance_deck(header, netlist, temp, level_c(blocks.RAIL_REF_V), stage_b["threshold_b"],
                                          sum(mims, []))
    log = blocks.simulate(folder, "capacitance", text)
    capacitances = [-blocks.printed(log, f"c{index}") for index in range(count)]
    current_c = blocks.printed(log, "current_c")
    if min(capacitances) <= 0 or current_c <= 0:
        raise MeasurementError(f"a node capacitance or MP5's current is not positive: {capacitances}, {current_c}")
    couplings = [blocks.printed(log, name) for name in ("cab", "cac")]
    if min(couplings) < 0:
        raise MeasurementError(f"va's coupling to vb or vc is below zero: {couplings}")
    plates = []
    start = 3
    for index, (group, lines) in enumerate(zip(groups, mims)):
        # va's wiring to the rail counts with or without a MIM there; a mirror's plate only with its MIM
        wired = index == 0 or bool(lines)
        plates.append(sum(capacitances[start:start + len(lines)])
                      + (blocks.wire_capacitance(netlist_text, *group) if wired else 0.0))
        start += len(lines)
    # va's admittance holds its couplings and its wiring to the rail, which the model carries apart
    cap_va = capacitances[2] - sum(couplings) - plates[0]
    if cap_va <= 0:
        raise MeasurementError(f"va carries {cap_va:g} F to vss besides its couplings and wiring, not a positive value")

    return {"temp": temp, "thermal": thermal, "threshold_c": switch_c, "levels_c": levels, "stage_b": stage_b,
            "stage_a": stage_a, "cap_b": capacitances[0], "cap_c": capacitances[1], "cap_va": cap_va,
            "cap_ab": couplings[0],
            "cap_ac": couplings[1], "current_c": current_c, "cap_a_rail": plates[0],
            "cap_rise": mirrors["share_rise"] * plates[1], "cap_fall": mirrors["share_fall"] * plates[2],
            "mirrors": mirrors}


def threshold_terms(figure):
    stage_b = figure["stage_b"]
    return stage_b["threshold_b"], stage_b["threshold_b_rail"], stage_b["threshold_b_rail2"]


def stage_terms(figure, code=None):
    """The figures of one temperature as the stage dict of model_fit, with B's threshold shifted to a
    code's where one is given."""
    reference = figure["stage_b"]["rail_ref"]
    shift = figure["lags"][code]["shift_b"] if code is not None else 0.0
    parabola = blocks.polynomial(threshold_terms(figure), reference)
    stage = {name: figure[name] for name in ("cap_va", "cap_a_rail", "cap_ab", "cap_ac", "cap_rise", "cap_fall", "cap_b",
                                              "cap_c", "current_c", "thermal")}
    stage |= {"leak_a": figure["stage_a"]["leak_a"], "dibl_a": figure["stage_a"]["dibl_a"],
              "limit_rise": figure["mirrors"]["limit_rise"], "limit_fall": figure["mirrors"]["limit_fall"],
              "threshold": lambda rail: parabola(rail) + shift, "leak_level": figure["stage_b"]["threshold_b"],
              "threshold_c": blocks.polynomial(figure["threshold_c"], reference)}
    stage |= {name: figure["stage_b"][name] for name in ("swing_b", "mirror_current", "hysteresis_ratio",
                                                         "threshold_b_vb")}
    return stage


def ramp_lags(folder, header, netlist, figure, slope, code):
    """Stage A alone at one code on the corner's ramp; B's threshold at the rail where A then reaches it;
    and B and C alone fed with va at the rail less the code's DC drop and A's lag, so that B trips at the
    rail where the whole monitor does.

    B's threshold there, less the parabola of the rails of LEVEL_RAILS_V, is the code's shift_b, and B's
    lag is taken from the parabola with that shift.
    """
    temp = figure["temp"]
    reference = figure["stage_b"]["rail_ref"]
    threshold = blocks.polynomial(threshold_terms(figure), reference)
    code_fit = figure["stage_a"]["codes"][code]
    dc_rail = fit.dc_trigger(threshold, code_fit["balance"])

    blocks.simulate(folder, "ramp_a", blocks.stage_a_ramp_deck(header, netlist, temp, slope, code,
                                                               threshold_terms(figure), reference))
    rail, va = waveforms.read_wrdata(folder / "ramp_a.dat", ["v(rail)", "v(va_a)"])
    lag_a = blocks.stack_crossing(rail, va, threshold) - dc_rail

    trip = dc_rail + lag_a
    level_c = blocks.polynomial(figure["threshold_c"], reference)
    blocks.simulate(folder, "stage_b", blocks.stage_b_deck(header, netlist, temp,
                                                           [("stage_b_trip", trip, trip - level_c(trip), 0.0)],
                                                           (threshold(trip) - 0.12, threshold(trip) + 0.06)))
    va_sweep, current = waveforms.read_wrdata(folder / "stage_b_trip.dat", ["v(sweep)", "i(vvb_b)"])
    shift = blocks.balance(va_sweep, blocks.pull_down(current)[0]) - threshold(trip)
    # A's lag again, against B's threshold at this code
    shifted = lambda value: threshold(value) + shift  # noqa: E731
    dc_rail = fit.dc_trigger(shifted, code_fit["balance"])
    lag_a = blocks.stack_crossing(rail, va, shifted) - dc_rail

    feed = code_fit["balance"] + lag_a
    blocks.simulate(folder, "ramp_b", blocks.stage_b_ramp_deck(header, netlist, temp, slope, feed))
    rail, va, vc = waveforms.read_wrdata(folder / "ramp_b.dat", ["v(rail)", "v(va_b)", "v(vc_b)"])
    release_rail, release_va = blocks.release_crossing(rail, va, vc)
    return {"lag_a": lag_a, "lag_b": release_va - threshold(release_rail) - shift, "shift_b": shift, "feed": feed,
            "rail": dc_rail}


def fit_code(code, figures, slope_v_per_s):
    """cap_a and cap_mirror of one code at both temperatures (run in a worker process)."""
    stages = [stage_terms(figure, code) for figure in figures]
    fits = [figure["stage_a"]["codes"][code] for figure in figures]
    lags = [figure["lags"][code] for figure in figures]
    try:
        cap_a = [fit.fit_stack_capacitance(stage, entry["drop"], entry["slope"], lag["lag_a"], slope_v_per_s)
                 for stage, entry, lag in zip(stages, fits, lags)]
        cap_a = fit.shared_values(cap_a, [
            lambda value, stage=stage, entry=entry, lag=lag: fit.stage_a_lag(
                stage, entry["drop"], entry["slope"], value, slope_v_per_s, ceiling=True) - lag["lag_a"]
            for stage, entry, lag in zip(stages, fits, lags)])
        cap_mirror = [fit.fit_mirror_capacitance(stage, lag["feed"], lag["lag_b"], slope_v_per_s)
                      for stage, lag in zip(stages, lags)]
        cap_mirror = fit.shared_values(cap_mirror, [
            lambda value, stage=stage, lag=lag: fit.stage_b_release(stage, lag["feed"], value, slope_v_per_s,
                                                                    ceiling=True) - lag["lag_b"]
            for stage, lag in zip(stages, lags)])
    except ValueError as error:
        raise MeasurementError(f"code {code:03b}: {error}") from error
    return {"cap_a": cap_a, "cap_mirror": cap_mirror}


# MODEL PARAMETERS

def linear(values, name):
    """Value at 0 C and slope per K from figures at the two temperature ends."""
    cold, hot = values
    return {name: cold, f"{name}_tc": (hot - cold) / (TEMPERATURES[1] - TEMPERATURES[0])}


def logarithmic(values, name):
    cold, hot = values
    if cold <= 0 or hot <= 0:
        raise MeasurementError(f"{name} is not positive at both temperatures: {cold:g}, {hot:g}")
    return {name: cold, f"{name}_tc": math.log(hot / cold) / (TEMPERATURES[1] - TEMPERATURES[0])}


def by_code(values, name):
    """One parameter for each code, name_000 to name_111, each with its slope in temperature.

    values maps each code to its figures at the two temperature ends.
    """
    if sorted(values) != list(CODES):
        raise MeasurementError(f"{name} has figures at codes {sorted(values)}, not at every code 0 to 7")
    params = {}
    for code in CODES:
        params |= linear(values[code], f"{name}_{code:03b}")
    return params


def model_parameters(figures, terms):
    """The parameters of model/rail_monitor.va from the block figures at 0 C and 70 C and the fitted ramp
    terms of each code ({code: {"cap_a": (cold, hot), "cap_mirror": (cold, hot)}})."""
    def each(getter):
        return [getter(figure) for figure in figures]

    codes = [figure["stage_a"]["codes"] for figure in figures]
    params = {}
    params |= by_code({code: [entry[code]["drop"] for entry in codes] for code in CODES}, "drop")
    params |= by_code({code: [entry[code]["slope"] for entry in codes] for code in CODES}, "slope")
    params |= by_code({code: terms[code]["cap_a"] for code in CODES}, "cap_a")
    params |= logarithmic(each(lambda figure: figure["stage_a"]["leak_a"]), "leak_a")
    params |= linear(each(lambda figure: figure["stage_a"]["dibl_a"]), "dibl_a")
    params |= linear(each(lambda figure: figure["cap_va"]), "cap_va")
    for name in ("cap_a_rail", "cap_ab", "cap_ac", "cap_rise", "cap_fall"):
        params[name] = sum(each(lambda figure: figure[name])) / len(figures)
    for name in ("limit_rise", "limit_fall"):
        # a limiter that is not drawn leaves its mirror's capacitance at zero, and the model a positive limit
        params[name] = figures[0]["mirrors"][name] or 1.0

    params |= linear(each(lambda figure: figure["stage_b"]["threshold_b"]), "threshold_b")
    for name in ("threshold_b_rail", "threshold_b_rail2", "threshold_b_vb"):
        params |= linear(each(lambda figure: figure["stage_b"][name]), name)
    params["rail_ref"] = figures[0]["stage_b"]["rail_ref"]
    params |= linear(each(lambda figure: figure["stage_b"]["swing_b"]), "swing_b")
    params |= linear(each(lambda figure: figure["stage_b"]["hysteresis_ratio"]), "hysteresis_ratio")
    params |= logarithmic(each(lambda figure: figure["stage_b"]["mirror_current"]), "mirror_current")
    params |= by_code({code: terms[code]["cap_mirror"] for code in CODES}, "cap_mirror")
    params |= by_code({code: [figure["lags"][code]["shift_b"] for figure in figures] for code in CODES}, "shift_b")
    params |= linear(each(lambda figure: figure["cap_b"]), "cap_b")
    params["mirror_ratio"] = fit.MIRROR_RATIO
    params["mirror_vsg"] = fit.MIRROR_VSG
    params["mirror_n"] = fit.MIRROR_N

    for index, suffix in enumerate(("", "_rail", "_rail2")):
        params |= linear(each(lambda figure: figure["threshold_c"][index]), f"threshold_c{suffix}")
    params["stage_c_n"] = fit.STAGE_C_N
    params |= logarithmic(each(lambda figure: figure["current_c"]), "current_c")
    params["cap_c"] = sum(each(lambda figure: figure["cap_c"])) / len(figures)
    params["switch_width"] = fit.SWITCH_WIDTH
    return params


def model_card(params, name="rail_monitor_fit"):
    lines = [f".model {name} rail_monitor"]
    lines += [f"+ {key}={value:.9g}" for key, value in params.items()]
    return "\n".join(lines)


def model_pre():
    """Control lines before a model run: the compiled model, and times printed to their full precision,
    since the model's trip takes steps of picoseconds on ramps of up to a second."""
    return [f"pre_osdi {OSDI}", "set numdgt=16"]


def model_circuit(card_path, header, temp):
    """Lines that put the model where the transistor top would be, with the kit for the load gate."""
    return [f'.include "{header}"', f'.include "{card_path}"',
            ".subckt rail_monitor vrail vss trim2 trim1 trim0 rst_n",
            "n1 vrail vss trim2 trim1 trim0 rst_n rail_monitor_fit", ".ends rail_monitor",
            f'.include "{ramp_runs.block_sim.KIT_CELLS}"', f".temp {temp}"]


# COMPARISON

def ramp_triggers(folder, name, text, labels):
    ramp_runs.simulate(folder, name, text)
    triggers = {}
    for label in labels:
        value = ramp_runs.trigger(folder, label)
        if value is None:
            raise MeasurementError(f"no trigger in {folder / f'trigger_{label}.dat'}")
        triggers[label] = value
    return triggers


def error_figures(transistor, model):
    """Worst absolute error, and the error per code and temperature, from triggers keyed by (code, temp)."""
    if set(transistor) != set(model) or not transistor:
        raise MeasurementError("the model and the transistors were not ramped at the same codes and temperatures")
    figures = {}
    for (code, temp) in sorted(transistor):
        figures[f"error_{code:03b}_{temp}c_v"] = model[(code, temp)] - transistor[(code, temp)]
    figures["error_v"] = max(abs(value) for value in figures.values())
    return figures


def corner_environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SLOPE", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"run under signoff, which sets {' '.join(missing)}")
    return (Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            float(os.environ["SIGNOFF_SLOPE"]), float(os.environ["SIGNOFF_VDD"]))


def transistor_trigger(folder, vdd, slope, temp, code, estimate):
    """The whole monitor's trigger at one code, on a ramp that ends STOP_PAST_V past the block runs'
    estimate, or at the template's end where it has not released by then."""
    label = f"{code:03b}"
    for stop in (estimate + STOP_PAST_V, None):
        params = {"vdd": vdd, "slope": slope} | ({"stop_rail": f"{stop:.4f}"} if stop else {})
        ramp_runs.simulate(folder, f"ramps_{label}", ramp_runs.deck(params, [(label, ramp_runs.code_bits(code))], temp))
        value = ramp_runs.trigger(folder, label)
        if value is not None:
            return value
    raise MeasurementError(f"no trigger in {folder / f'trigger_{label}.dat'}")


def run(folder):
    header, netlist, slope, vdd = corner_environment()
    if not OSDI.exists():
        raise MeasurementError(f"{OSDI} is missing (make model builds it)")
    netlist_text = netlist.read_text()
    opened = folder / "opened_core.spice"
    folder.mkdir(parents=True, exist_ok=True)
    opened.write_text(blocks.open_core(netlist_text))
    labels = [f"{code:03b}" for code in CODES]

    # block runs: the DC blocks of both temperatures, then A and B on the ramp at each code
    with ThreadPoolExecutor(WORKERS) as pool:
        figures = list(pool.map(lambda temp: dc_figures(folder / f"blocks_{temp}c", header, opened, netlist_text, temp),
                                TEMPERATURES))
        jobs = [(figure, code) for figure in figures for code in CODES]
        lags = list(pool.map(lambda job: ramp_lags(folder / f"blocks_{job[0]['temp']}c" / f"ramp_{job[1]:03b}", header,
                                                   opened, job[0], slope, job[1]), jobs))
    for (figure, code), lag in zip(jobs, lags):
        figure.setdefault("lags", {})[code] = lag

    # fits, one code a process
    with ProcessPoolExecutor(WORKERS) as processes:
        terms = dict(zip(CODES, processes.map(fit_code, CODES, [figures] * len(CODES), [slope * 1e3] * len(CODES))))
    (folder / "block_figures.json").write_text(json.dumps({"figures": figures, "terms": terms}, indent=1))
    params = model_parameters(figures, terms)
    card = folder / "model_card.spice"
    card.write_text(model_card(params) + "\n")

    # whole ramps of the transistors, one code a run, and of the model
    runs = [(label, ramp_runs.code_bits(code)) for code, label in zip(CODES, labels)]
    with ThreadPoolExecutor(WORKERS) as pool:
        transistor = {(code, figure["temp"]): pool.submit(
            transistor_trigger, folder / f"transistor_{figure['temp']}c", vdd, slope, figure["temp"], code,
            figure["lags"][code]["rail"] + figure["lags"][code]["lag_a"] + figure["lags"][code]["lag_b"])
            for figure in figures for code in CODES}
        model = {temp: pool.submit(ramp_triggers, folder / f"model_{temp}c", "ramps",
                                   ramp_runs.deck({"vdd": vdd, "slope": slope}, runs,
                                                  circuit=model_circuit(card, header, temp), pre=model_pre()), labels)
                 for temp in TEMPERATURES}
        triggers = {"transistor": {key: job.result() for key, job in transistor.items()},
                    "model": {(code, temp): job.result()[label] for temp, job in model.items()
                              for code, label in zip(CODES, labels)}}

    rows = ["code,temp_c,transistor_v,model_v"]
    rows += [f"{code},{temp},{triggers['transistor'][(code, temp)]:.6f},{triggers['model'][(code, temp)]:.6f}"
             for temp in TEMPERATURES for code in CODES]
    (folder / "triggers.csv").write_text("\n".join(rows) + "\n")

    figures = error_figures(triggers["transistor"], triggers["model"])
    for key in [f"drop_{label}" for label in labels] + ["threshold_b"]:
        figures[f"{key}_v"] = params[key]
    figures["hysteresis_ratio"] = params["hysteresis_ratio"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or str(folder) == ".":
        sys.exit("give --dir, or run under signoff, which sets SIGNOFF_DIR")
    try:
        figures = run(folder.resolve())
    except (MeasurementError, ValueError) as error:
        sys.exit(f"model: {error}")
    for name, value in figures.items():
        print(waveforms.format_figure(name, value))


if __name__ == "__main__":
    main()
