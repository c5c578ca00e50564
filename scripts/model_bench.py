#!/usr/bin/env python3
"""Fits the Verilog-A model at one corner from block runs, then ramps model and transistors at every code."""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks as blocks  # noqa: E402
import model_fit as fit  # noqa: E402
import ramp_runs  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "rail_monitor.osdi"
TEMPERATURES = (0, 70)
CODES = range(8)
WORKERS = 2


# BLOCK RUNS AT ONE TEMPERATURE

def block_figures(folder, header, netlist, netlist_text, temp, slope):
    """Every block figure at one temperature, in the model's terms."""
    thermal = fit.thermal_voltage(temp)

    blocks.simulate(folder, "stage_c", blocks.stage_c_deck(header, netlist, temp))
    vb, vc = waveforms.read_wrdata(folder / "stage_c.dat", ["v(sweep)", "v(vc_c)"])
    threshold_c = blocks.threshold_c(vb, vc)

    blocks.simulate(folder, "stage_b", blocks.stage_b_deck(header, netlist, temp, threshold_c))
    names = [f"i(vvb_b{index})" for index in range(len(blocks.B_RAILS_V))] + ["i(vvb_bhigh)"]
    columns = waveforms.read_wrdata(folder / "stage_b.dat", ["v(sweep)", *names])
    stage_b = blocks.stage_b_figures(columns[0], blocks.B_RAILS_V, columns[1:-1], columns[-1])

    blocks.simulate(folder, "stage_a", blocks.stage_a_deck(header, netlist, temp, stage_b["threshold_b"]))
    names = [f"i(vva_a{code})" for code in blocks.A_CODES] + ["i(vva_alow)", "i(vva_ahigh)"]
    columns = waveforms.read_wrdata(folder / "stage_a.dat", ["v(sweep)", *names])
    stage_a = blocks.stage_a_figures(columns[0], columns[1:], thermal)

    mirrors = blocks.compensation_netlist(netlist_text)
    groups = [("va", "vrail"), (mirrors["plate_rise"], "vss"), (mirrors["plate_fall"], "vrail")]
    mims = [blocks.mim_lines(netlist_text, *group) for group in groups]
    if not mims[1] or not mims[2]:
        raise MeasurementError(f"the compensation has no MIM on {mirrors['plate_rise']} or {mirrors['plate_fall']}")
    text, count = blocks.capacitance_deck(header, netlist, temp, threshold_c, sum(mims, []))
    log = blocks.simulate(folder, "capacitance", text)
    capacitances = [-blocks.printed(log, f"c{index}") for index in range(count)]
    current_c = blocks.printed(log, "current_c")
    if min(capacitances) <= 0 or current_c <= 0:
        raise MeasurementError(f"a node capacitance or MP5's current is not positive: {capacitances}, {current_c}")
    cap_b, cap_c = capacitances[:2]
    plates = []
    start = 2
    for group, lines in zip(groups, mims):
        plates.append(sum(capacitances[start:start + len(lines)]) + blocks.wire_capacitance(netlist_text, *group))
        start += len(lines)
    cap_a_rail = plates[0]
    cap_rise = mirrors["share_rise"] * plates[1]
    cap_fall = mirrors["share_fall"] * plates[2]

    def threshold(rail):
        offset = rail - stage_b["rail_ref"]
        return stage_b["threshold_b"] + stage_b["threshold_b_rail"] * offset + stage_b["threshold_b_rail2"] * offset ** 2

    drops = {code: stage_a["codes"][code]["drop"] for code in blocks.LAG_CODES}
    blocks.simulate(folder, "ramps", blocks.ramp_deck(header, netlist, temp, slope, drops))
    probes = ["v(rail)"] + [f"v({node}_{stage}{code})" for code in blocks.LAG_CODES
                            for stage, node in (("a", "va"), ("b", "va"), ("b", "vc"))]
    rail, *waves = waveforms.read_wrdata(folder / "ramps.dat", probes)

    stage = {"leak_a": stage_a["leak_a"], "dibl_a": stage_a["dibl_a"], "cap_a_rail": cap_a_rail, "thermal": thermal,
             "threshold": threshold, "cap_rise": cap_rise, "limit_rise": mirrors["limit_rise"], "cap_fall": cap_fall,
             "limit_fall": mirrors["limit_fall"], "swing_b": stage_b["swing_b"], "mirror_current": stage_b["mirror_current"],
             "hysteresis_ratio": stage_b["hysteresis_ratio"], "cap_c": cap_c, "current_c": current_c,
             "threshold_c": threshold_c}
    slope_v_per_s = slope * 1e3
    lags = {}
    for index, code in enumerate(blocks.LAG_CODES):
        va_a, va_b, vc_b = waves[3 * index:3 * index + 3]
        code_fit = stage_a["codes"][code]
        dc_rail = fit.dc_trigger(threshold, code_fit["balance"])
        lag_a = blocks.stack_crossing(rail, va_a, threshold) - dc_rail
        release_rail, release_va = blocks.release_crossing(rail, va_b, vc_b)
        lag_b = release_va - threshold(release_rail)
        try:
            cap_ground = fit.fit_stack_capacitance(stage, code_fit["drop"], code_fit["slope"], lag_a, slope_v_per_s)
        except ValueError as error:
            raise MeasurementError(f"code {code:03b} at {temp} C: {error}") from error
        cap_node, cap_gate, met_b = fit.fit_stage_b(stage, code_fit["drop"], lag_b, slope_v_per_s, cap_b)
        lags[code] = {"lag_a": lag_a, "lag_b": lag_b, "cap_a": cap_ground, "cap_b": cap_node,
                      "cap_gate": cap_gate, "cap_b_met": met_b, "rail": dc_rail}

    return {"temp": temp, "threshold_c": threshold_c, "stage_b": stage_b, "stage_a": stage_a, "cap_b": cap_b,
            "cap_c": cap_c, "current_c": current_c, "cap_a_rail": cap_a_rail, "cap_rise": cap_rise,
            "cap_fall": cap_fall, "mirrors": mirrors, "lags": lags}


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


def pin_terms(figures, name):
    """A capacitance at code 000 and the part each trim pin adds, fitted over the ramped codes by least squares."""
    codes = sorted(figures[0]["lags"])
    design = np.array([[1, *(float(code >> pin & 1) for pin in range(3))] for code in codes])
    terms = [np.linalg.lstsq(design, [figure["lags"][code][name] for code in codes], rcond=None)[0]
             for figure in figures]
    params = linear([term[0] for term in terms], name)
    for pin in range(3):
        params |= linear([term[pin + 1] for term in terms], f"{name}_pin{pin}")
    return params


def model_parameters(figures):
    """The parameters of model/rail_monitor.va from the block figures at 0 C and 70 C."""
    def each(getter):
        return [getter(figure) for figure in figures]

    codes = [figure["stage_a"]["codes"] for figure in figures]
    params = {}
    params |= linear([code[0]["drop"] for code in codes], "drop_fixed")
    params |= linear([code[0]["slope"] for code in codes], "slope_fixed")
    for pin, code in enumerate((1, 2, 4)):
        params |= linear([entry[code]["drop"] - entry[0]["drop"] for entry in codes], f"drop_pin{pin}")
        params |= linear([entry[code]["slope"] - entry[0]["slope"] for entry in codes], f"slope_pin{pin}")
    params |= logarithmic(each(lambda figure: figure["stage_a"]["leak_a"]), "leak_a")
    params["dibl_a"] = sum(each(lambda figure: figure["stage_a"]["dibl_a"])) / len(figures)
    params |= pin_terms(figures, "cap_a")
    params["cap_a_rail"] = sum(each(lambda figure: figure["cap_a_rail"])) / len(figures)
    for name in ("cap_rise", "cap_fall"):
        params[name] = sum(each(lambda figure: figure[name])) / len(figures)
    for name in ("limit_rise", "limit_fall"):
        params[name] = figures[0]["mirrors"][name]

    params |= linear(each(lambda figure: figure["stage_b"]["threshold_b"]), "threshold_b")
    for name in ("threshold_b_rail", "threshold_b_rail2"):
        params |= linear(each(lambda figure: figure["stage_b"][name]), name)
    params["rail_ref"] = figures[0]["stage_b"]["rail_ref"]
    params |= linear(each(lambda figure: figure["stage_b"]["swing_b"]), "swing_b")
    params |= linear(each(lambda figure: figure["stage_b"]["hysteresis_ratio"]), "hysteresis_ratio")
    params |= logarithmic(each(lambda figure: figure["stage_b"]["mirror_current"]), "mirror_current")
    params |= pin_terms(figures, "cap_b")
    params |= pin_terms(figures, "cap_gate")
    params["mirror_ratio"] = fit.MIRROR_RATIO
    params["mirror_vsg"] = fit.MIRROR_VSG
    params["mirror_n"] = fit.MIRROR_N

    params |= linear(each(lambda figure: figure["threshold_c"]), "threshold_c")
    params["stage_c_n"] = fit.STAGE_C_N
    params |= logarithmic(each(lambda figure: figure["current_c"]), "current_c")
    params["cap_c"] = sum(each(lambda figure: figure["cap_c"])) / len(figures)
    params["switch_width"] = fit.SWITCH_WIDTH
    return params


def model_card(params, name="rail_monitor_fit"):
    lines = [f".model {name} rail_monitor"]
    lines += [f"+ {key}={value:.9g}" for key, value in params.items()]
    return "\n".join(lines)


def model_circuit(card_path, header, temp):
    """Lines that put the model where the transistor top would be, with the kit for the load gate."""
    return [f'.include "{header}"', f'.include "{card_path}"',
            ".subckt rail_monitor vrail vss trim2 trim1 trim0 rst_n",
            "n1 vrail vss trim2 trim1 trim0 rst_n rail_monitor_fit", ".ends rail_monitor",
            f'.include "{ramp_runs.block_sim.KIT_CELLS}"', f".temp {temp}"]


# COMPARISON

def ramp_triggers(folder, text, labels):
    ramp_runs.simulate(folder, "ramps", text)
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


def run(folder):
    header, netlist, slope, vdd = corner_environment()
    if not OSDI.exists():
        raise MeasurementError(f"{OSDI} is missing (make model builds it)")
    netlist_text = netlist.read_text()
    opened = folder / "opened_core.spice"
    folder.mkdir(parents=True, exist_ok=True)
    opened.write_text(blocks.open_core(netlist_text))

    with ThreadPoolExecutor(WORKERS) as pool:
        figures = list(pool.map(lambda temp: block_figures(folder / f"blocks_{temp}c", header, opened, netlist_text,
                                                           temp, slope), TEMPERATURES))
    params = model_parameters(figures)
    card = folder / "model_card.spice"
    card.write_text(model_card(params) + "\n")
    (folder / "block_figures.json").write_text(json.dumps(figures, indent=1, default=lambda value: None))

    labels = [f"{code:03b}" for code in CODES]
    runs = [(label, ramp_runs.code_bits(code)) for code, label in zip(CODES, labels)]
    ramp = {"vdd": vdd, "slope": slope}
    jobs = []
    for temp in TEMPERATURES:
        jobs.append(("transistor", temp, folder / f"transistor_{temp}c", ramp_runs.deck(ramp, runs, temp)))
        jobs.append(("model", temp, folder / f"model_{temp}c",
                     ramp_runs.deck(ramp, runs, circuit=model_circuit(card, header, temp), pre=[f"pre_osdi {OSDI}"])))
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: ramp_triggers(job[2], job[3], labels), jobs))

    triggers = {"transistor": {}, "model": {}}
    for (kind, temp, _, _), result in zip(jobs, results):
        for code, label in zip(CODES, labels):
            triggers[kind][(code, temp)] = result[label]
    rows = ["code,temp_c,transistor_v,model_v"]
    rows += [f"{code},{temp},{triggers['transistor'][(code, temp)]:.6f},{triggers['model'][(code, temp)]:.6f}"
             for temp in TEMPERATURES for code in CODES]
    (folder / "triggers.csv").write_text("\n".join(rows) + "\n")

    figures = error_figures(triggers["transistor"], triggers["model"])
    for key in ("drop_fixed", "drop_pin0", "drop_pin1", "drop_pin2", "threshold_b"):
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
