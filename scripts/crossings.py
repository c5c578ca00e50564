#!/usr/bin/env python3
"""Runs the shortest bench of each block once at the crossings outside CI and writes doc/crossings.rst."""

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_sim  # noqa: E402
import ramp_runs  # noqa: E402
import waveforms  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LAG_DECK = ROOT / "benches" / "lag.sp"
BLOCK_DECKS = sorted((ROOT / "benches" / "blocks").glob("*.sp"))
TRIM_WINDOW_V = (0.75, 0.85)
HYSTERESIS_WINDOW_V = (0.02, 0.06)
LAG_MAX_V = 0.010
FALLING_PROBE_V = 0.5

# name, process, temperature, slope in V/ms, and whether the rows are judged there or only recorded
CROSSINGS = [
    ("ss_0c_fast", "ss", 0, 1.0, False),
    ("ss_0c_slow", "ss", 0, 0.01, True),
    ("ss_70c_fast", "ss", 70, 1.0, True),
    ("ss_70c_slow", "ss", 70, 0.01, True),
    ("ff_0c_fast", "ff", 0, 1.0, True),
    ("ff_0c_slow", "ff", 0, 0.01, True),
    ("sf_27c", "sf", 27, 0.1, True),
    ("fs_27c", "fs", 27, 0.1, True),
]

# inner nets of the monitor written beside the output on the crossing's ramp; an extracted core is flat,
# so stage B's mirror gate is xb_g there
PROBES = {"va": "v(xdut.xcore.va)", "vb": "v(xdut.xcore.vb)", "vc": "v(xdut.vc)", "gate": "v(xdut.xcore.xb.g)"}
EXTRACTED_PROBES = PROBES | {"gate": "v(xdut.xcore.xb_g)"}


def probes(core):
    return EXTRACTED_PROBES if core else PROBES


PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.I)


# RUNS

def printed_figures(text):
    """The 'name = number' lines that ngspice printed, the last value of each name winning."""
    figures = {}
    for line in text.split("\n"):
        match = PRINTED.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


def probed_deck(folder, core):
    """The lag deck with the inner nets added to its ramp file, and the core extracted where one is given."""
    columns = " ".join(probes(core).values())
    text = LAG_DECK.read_text().replace("save v(ramp) v(rail) v(rst_n)", f"save v(ramp) v(rail) v(rst_n) {columns}")
    text = text.replace("wrdata lag_ramp.dat v(ramp) v(rail) v(rst_n)", f"wrdata lag_ramp.dat v(ramp) v(rail) v(rst_n) {columns}")
    if text.count(columns) != 3:
        raise waveforms.MeasurementError(f"{LAG_DECK} no longer writes lag_ramp.dat as expected")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "lag.sp"
    include = ".include ../cells/rail_monitor.spice"
    if include not in text:
        raise waveforms.MeasurementError(f"{LAG_DECK} no longer includes the monitor as expected")
    path.write_text(text.replace(include, "\n".join(ramp_runs.monitor_lines(core))))
    return path


def run_monitor(process, temp, slope, folder, core):
    block_sim.run(probed_deck(folder, core), folder, process, temp, params=[("slope", slope)])
    columns = ["v(ramp)", "v(rail)", "v(rst_n)", *probes(core).values()]
    ramp, rail, out, va, _, _, gate = waveforms.read_wrdata(folder / "lag_ramp.dat", columns)
    figures = waveforms.release_figures(rail, out, ramp)
    slow = waveforms.release_figures(*waveforms.read_wrdata(folder / "lag_slow.dat", ["v(rail)", "v(rst_n)", "v(ramp)"]))
    result = {key: figures[key] for key in ("trigger_v", "reassert_v", "hysteresis_v", "function", "failures") if key in figures}
    if "trigger_v" in slow and "reassert_v" in slow and "reassert_v" in figures:
        result |= waveforms.lag_figures(figures, slow)
    top = int(ramp.argmax())
    below = (rail[top:] <= FALLING_PROBE_V).nonzero()[0]
    if len(below):
        result["va_falling_v"] = float(va[top + below[0]])
    if "trigger_v" in figures:
        at_trigger = int((rail >= figures["trigger_v"]).nonzero()[0][0])
        result["mirror_vsg_v"] = float(rail[at_trigger] - gate[at_trigger])
    return result


def run_trim(process, slope, folder, core):
    runs = [(f"{code:03b}", ramp_runs.code_bits(code)) for code in range(8)]
    ramp_runs.simulate(folder, "trim", ramp_runs.deck({"slope": slope}, runs, temp=27, process=process, core=core))
    triggers = [ramp_runs.trigger(folder, label) for label, _ in runs]
    if any(value is None for value in triggers):
        missing = [label for (label, _), value in zip(runs, triggers) if value is None]
        raise waveforms.MeasurementError(f"no release at codes {' '.join(missing)}")
    figures = waveforms.trim_figures(triggers)
    return {"trimmed_v": figures["trimmed_v"], "code": figures["code"], "triggers": triggers}


def run_block(deck, process, temp, slope, folder):
    return printed_figures(block_sim.run(deck, folder, process, temp, params=[("slope", slope)]))


def job(task):
    """One simulation of one crossing; a failure is returned as text, since a crossing's failures are recorded."""
    kind, crossing, deck, folder, core = task
    name, process, temp, slope, _ = crossing
    try:
        if kind == "monitor":
            return task, run_monitor(process, temp, slope, folder, core)
        if kind == "trim":
            return task, run_trim(process, slope, folder, core)
        return task, run_block(deck, process, temp, slope, folder)
    except (waveforms.MeasurementError, SystemExit, OSError) as error:
        return task, {"error": str(error) or type(error).__name__}


# JUDGING

def misses(crossing, monitor, trim):
    """The reasons why a crossing fails, as short sentences."""
    name, process, temp, slope, judged = crossing
    found = []
    if "error" in monitor:
        return [f"the ramp did not run: {monitor['error']}"]
    if monitor.get("function") != 1:
        found.append("function is 0: " + "; ".join(monitor.get("failures", [])))
    if "error" in trim:
        found.append(f"the trim sweep at 27 C did not run: {trim['error']}")
    elif not TRIM_WINDOW_V[0] <= trim["trimmed_v"] <= TRIM_WINDOW_V[1]:
        found.append(f"no code reaches 0.80 V +- 50 mV at 27 C (nearest {trim['trimmed_v']:.3f} V at code {trim['code']:03b})")
    if judged:
        hysteresis = monitor.get("hysteresis_v")
        if hysteresis is not None and not HYSTERESIS_WINDOW_V[0] <= hysteresis <= HYSTERESIS_WINDOW_V[1]:
            found.append(f"hysteresis {1e3 * hysteresis:.1f} mV is outside 20 to 60 mV")
        for edge in ("rise", "fall"):
            lag = monitor.get(f"{edge}_v")
            if lag is None:
                found.append(f"{edge} lag not measured: the ramp or the slow ramp has no trigger or reassert")
            elif lag > LAG_MAX_V:
                found.append(f"{edge} lag {1e3 * lag:.1f} mV is over 10 mV")
    return found


# REPORT

def millivolts(value):
    return "" if value is None else f"{1e3 * value:.1f}"


def volts(value):
    return "" if value is None else f"{value:.3f}"


def report(results, core):
    netlist = ("the detector core extracted from its layout (``signoff extract``) and the output buffer's schematic"
               if core else "the schematic with estimated loads")
    lines = [
        "Crossings",
        "=========",
        "",
        "This page is written by ``make crossings`` (scripts/crossings.py), which runs the lag bench (code 100, the",
        "crossing's ramp and one 1000 times slower) and the trim sweep of the eight codes at 27 C on the crossing's",
        f"ramp on {netlist}, and each block bench in benches/blocks/ once on the blocks' schematics.",
        "A crossing fails when ``function`` is 0, when no trim code brings the trigger to 0.80 V +- 50 mV at 27 C, or,",
        "except at ss and 0 C on the 1 V/ms ramp, where lag and hysteresis are only recorded, when the hysteresis",
        "leaves 20 to 60 mV or an edge lags more than 10 mV.",
        "",
        "Summary",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Trigger (V)",
        "     - Reassert (V)",
        "     - Hysteresis (mV)",
        "     - Lag up / down (mV)",
        "     - Function",
        "     - Trimmed at 27 C (V, code)",
        "     - Result",
    ]
    details = []
    for crossing, monitor, trim, blocks in results:
        name, process, temp, slope, judged = crossing
        found = misses(crossing, monitor, trim)
        trimmed = "" if "error" in trim else f"{trim['trimmed_v']:.3f} ({trim['code']:03b})"
        lag = ""
        if "rise_v" in monitor:
            lag = f"{millivolts(monitor['rise_v'])} / {millivolts(monitor['fall_v'])}"
        lines += [
            f"   * - {process}, {temp} C, {slope:g} V/ms",
            f"     - {volts(monitor.get('trigger_v'))}",
            f"     - {volts(monitor.get('reassert_v'))}",
            f"     - {millivolts(monitor.get('hysteresis_v'))}",
            f"     - {lag}",
            f"     - {monitor.get('function', '')}",
            f"     - {trimmed}",
            f"     - {'fails' if found else 'passes'}",
        ]
        title = f"{process}, {temp} C, {slope:g} V/ms"
        details += [title, "-" * len(title), ""]
        details += [f"- {reason}" for reason in found] or ["- No miss."]
        if "mirror_vsg_v" in monitor:
            details.append(f"- The mirror's V_SG is {monitor['mirror_vsg_v']:.3f} V at the trigger.")
        if "va_falling_v" in monitor:
            details.append(f"- ``va`` is {monitor['va_falling_v']:.3f} V as the falling rail passes {FALLING_PROBE_V} V.")
        if "triggers" in trim:
            details.append("- Triggers at 27 C, codes 000 to 111 (V): " + ", ".join(f"{value:.3f}" for value in trim["triggers"]) + ".")
        for deck, figures in blocks.items():
            if "error" in figures:
                details.append(f"- Block bench {deck} did not run: {figures['error']}")
            else:
                shown = ", ".join(f"{key} = {value:.4g}" for key, value in figures.items())
                details.append(f"- Block bench {deck}: {shown}.")
        details.append("")
    return "\n".join(lines + [""] + details)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "crossings", help="run folders, one for each simulation")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "crossings.rst")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--core", type=Path, help="extracted netlist of detector_core for the monitor's runs")
    parser.add_argument("--only", nargs="+", choices=[crossing[0] for crossing in CROSSINGS], help="some crossings, while working")
    arguments = parser.parse_args()
    crossings = [crossing for crossing in CROSSINGS if not arguments.only or crossing[0] in arguments.only]
    if arguments.core and not arguments.core.is_file():
        sys.exit(f"crossings: no extracted core at {arguments.core}")

    tasks = []
    for crossing in crossings:
        base = arguments.dir.resolve() / crossing[0]
        tasks.append(("monitor", crossing, None, base / "monitor", arguments.core))
        tasks.append(("trim", crossing, None, base / "trim", arguments.core))
        tasks += [("block", crossing, deck, base / deck.stem, None) for deck in BLOCK_DECKS]
    with ProcessPoolExecutor(arguments.jobs) as pool:
        done = {(task[0], task[1][0], task[2]): figures for task, figures in pool.map(job, tasks)}

    results = []
    for crossing in crossings:
        blocks = {deck.stem: done[("block", crossing[0], deck)] for deck in BLOCK_DECKS}
        results.append((crossing, done[("monitor", crossing[0], None)], done[("trim", crossing[0], None)], blocks))
    arguments.out.write_text(report(results, arguments.core))

    failed = [crossing[0] for crossing, monitor, trim, _ in results if misses(crossing, monitor, trim)]
    print(f"crossings: {len(crossings) - len(failed)} pass, {len(failed)} fail{': ' + ' '.join(failed) if failed else ''}")
    print(f"written to {arguments.out}")


if __name__ == "__main__":
    main()
