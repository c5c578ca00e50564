#!/usr/bin/env python3
"""Runs the monitor over the grid of processes, temperatures and rail slopes and writes doc/crossings.rst."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from itertools import product
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_sim  # noqa: E402
import ramp_runs  # noqa: E402
import waveforms  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LAG_DECK = ROOT / "benches" / "lag.sp"
RAMP_DECK = ROOT / "benches" / "ramp.sp"
BLOCK_DECKS = sorted((ROOT / "benches" / "blocks").glob("*.sp"))

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (0, 27, 70)
SLOPES = (0.01, 0.1, 1.0)     # V/ms
REFERENCE_SLOPE = 0.01        # early is measured from this ramp's trigger
BLOCK_SLOPE = 0.1
TRIM_TEMP = 27

TRIM_WINDOW_V = (0.75, 0.85)
HYSTERESIS_WINDOW_V = (0.02, 0.06)
SHIFT_MAX_V = 0.150           # untrimmed, from 27 C to 0 C and to 70 C
LAG_MAX_V = 0.010
EARLY_MAX_V = 0.010
FALLING_PROBE_V = 0.5

# inner nets of the monitor written beside the output on the pairing's ramp; an extracted core is flat,
# so stage B's mirror gate is xb_g there
PROBES = {"va": "v(xdut.xcore.va)", "vb": "v(xdut.xcore.vb)", "vc": "v(xdut.vc)", "gate": "v(xdut.xcore.xb.g)"}
EXTRACTED_PROBES = PROBES | {"gate": "v(xdut.xcore.xb_g)"}

# A figure ends its line or goes on with meas's "at=" or an AC value's imaginary part, so ngspice's
# "Stack = 0 bytes." is not read as one.
PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s*$|,|\s+[a-z]+\s*=)", re.I)


# GRID

class Pairing(NamedTuple):
    process: str
    temp: int
    slope: float

    @property
    def name(self):
        return f"{self.process}_{self.temp}c_{self.slope:g}".replace(".", "p")

    @property
    def title(self):
        return f"{self.process}, {self.temp} C, {self.slope:g} V/ms"

    @property
    def lags_judged(self):
        """Whether the lags and the trim reach are judged; function, early and hysteresis are judged everywhere."""
        return not (self.slope == max(SLOPES) and self.temp == min(TEMPERATURES))

    @property
    def reference(self):
        return Pairing(self.process, self.temp, REFERENCE_SLOPE)


GRID = [Pairing(*values) for values in product(PROCESSES, TEMPERATURES, SLOPES)]


# The grid runs with nominal passives and holds the top for a tenth of the rise. A fast power-down at slow
# PMOS and 0 C also depends on the falling MIM's current, which follows the kit's capacitor corner while the
# wells' charge does not, so it is run again with low passives, straight after the rise and after a long hold
# at the top. The fastest ramp is also run straight back down at each process with its CI corner's passives,
# where the falling edge comes before the stages have settled, and there the hysteresis is judged too.
class PowerDown(NamedTuple):
    process: str
    temp: int
    slope: float
    passives: str
    hold_ms: float
    hysteresis: bool = False

    @property
    def name(self):
        return f"{self.process}_{self.temp}c_{self.slope:g}_{self.passives}_hold{self.hold_ms:g}".replace(".", "p")

    @property
    def title(self):
        hold = "straight after the rise" if self.hold_ms == 0 else f"after {self.hold_ms:g} ms at the top"
        return f"{self.process}, {self.temp} C, {self.slope:g} V/ms, {self.passives} passives, {hold}"


CORNER_PASSIVES = {"tt": "nominal", "ss": "high", "ff": "low", "sf": "nominal", "fs": "nominal"}
POWER_DOWNS = [PowerDown(process, 0, 1.0, "low", hold) for process in ("ss", "sf") for hold in (0, 10)]
POWER_DOWNS += [PowerDown(process, temp, max(SLOPES), CORNER_PASSIVES[process], 0, True)
                for process in PROCESSES for temp in TEMPERATURES]
BY_NAME = {case.name: case for case in GRID + POWER_DOWNS}


def probes(core):
    return EXTRACTED_PROBES if core else PROBES


# RUNS

def printed_figures(text):
    """The 'name = number' lines that ngspice printed, the last value of each name winning."""
    figures = {}
    for line in text.split("\n"):
        match = PRINTED.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


def monitor_deck(text, source, folder, core):
    """Writes a deck of benches/ to folder, with the core extracted where one is given."""
    include = ".include ../cells/rail_monitor.spice"
    if include not in text:
        raise waveforms.MeasurementError(f"{source} no longer includes the monitor as expected")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / source.name
    path.write_text(text.replace(include, "\n".join(ramp_runs.monitor_lines(core))))
    return path


def probed_deck(folder, core):
    """The lag deck with the inner nets added to its ramp file, and the core extracted where one is given."""
    columns = " ".join(probes(core).values())
    text = LAG_DECK.read_text().replace("save v(ramp) v(rail) v(rst_n)", f"save v(ramp) v(rail) v(rst_n) {columns}")
    text = text.replace("wrdata lag_ramp.dat v(ramp) v(rail) v(rst_n)", f"wrdata lag_ramp.dat v(ramp) v(rail) v(rst_n) {columns}")
    if text.count(columns) != 3:
        raise waveforms.MeasurementError(f"{LAG_DECK} no longer writes lag_ramp.dat as expected")
    return monitor_deck(text, LAG_DECK, folder, core)


def run_monitor(pairing, folder, core):
    block_sim.run(probed_deck(folder, core), folder, pairing.process, pairing.temp, params=[("slope", pairing.slope)])
    columns = ["v(ramp)", "v(rail)", "v(rst_n)", *probes(core).values()]
    ramp, rail, out, va, _, _, gate = waveforms.read_wrdata(folder / "lag_ramp.dat", columns)
    figures = waveforms.release_figures(rail, out, ramp)
    slow = waveforms.release_figures(*waveforms.read_wrdata(folder / "lag_slow.dat", ["v(rail)", "v(rst_n)", "v(ramp)"]))
    result = {key: figures[key] for key in ("trigger_v", "reassert_v", "hysteresis_v", "function", "failures") if key in figures}
    if "trigger_v" in slow and "reassert_v" in slow and "reassert_v" in figures:
        result |= waveforms.lag_figures(figures, slow)
    falling = falling_level(rail, ramp, va, FALLING_PROBE_V)
    if falling is not None:
        result["va_falling_v"] = falling
    if "trigger_v" in figures:
        at_trigger = int((rail >= figures["trigger_v"]).nonzero()[0][0])
        result["mirror_vsg_v"] = float(rail[at_trigger] - gate[at_trigger])
    return result


def power_down_deck(folder, core):
    """The ramp bench, saving only what the power-down reads and writing va beside the output."""
    columns = "v(ramp) v(rail) v(rst_n) v(xdut.xcore.va)"
    text = RAMP_DECK.read_text().replace(".control\nrun\n", f".control\nsave {columns}\nrun\n")
    text = text.replace("wrdata ramp.dat v(ramp) v(rail) v(rst_n)", f"wrdata ramp.dat {columns}")
    if text.count(columns) != 2:
        raise waveforms.MeasurementError(f"{RAMP_DECK} no longer runs and writes ramp.dat as expected")
    return monitor_deck(text, RAMP_DECK, folder, core)


def run_power_down(case, folder, core):
    params = [("slope", case.slope), ("hold_time", case.hold_ms * 1e-3)]
    block_sim.run(power_down_deck(folder, core), folder, case.process, case.temp, params=params, passives=case.passives)
    ramp, rail, out, va = waveforms.read_wrdata(folder / "ramp.dat", ["v(ramp)", "v(rail)", "v(rst_n)", "v(xdut.xcore.va)"])
    figures = waveforms.release_figures(rail, out, ramp)
    result = {key: figures[key] for key in ("trigger_v", "reassert_v", "hysteresis_v", "function", "failures") if key in figures}
    falling = falling_level(rail, ramp, va, FALLING_PROBE_V)
    if falling is not None:
        result["va_falling_v"] = falling
    return result


def falling_level(rail, ramp, signal, level):
    """The signal as the rail last comes down through level after the ramp's top, or None if it never does."""
    top = len(ramp) - 1 - int(np.argmax(ramp[::-1]))
    below = (rail[top:] <= level).nonzero()[0]
    return float(signal[top + below[0]]) if len(below) else None


def trim_result(triggers):
    """Trim figures from the triggers of codes 000 to 111, None where a code did not release."""
    released = {code: value for code, value in enumerate(triggers) if value is not None}
    result = {"triggers": list(triggers), "silent": [code for code, value in enumerate(triggers) if value is None]}
    if len(released) == waveforms.TRIM_CODES:
        figures = waveforms.trim_figures(triggers)
        result |= {"trimmed_v": figures["trimmed_v"], "code": figures["code"]}
    elif released:
        code = min(released, key=lambda code: abs(released[code] - waveforms.TRIM_TARGET_V))
        result |= {"trimmed_v": released[code], "code": code}
    return result


def run_trim(process, slope, folder, core):
    runs = [(f"{code:03b}", ramp_runs.code_bits(code)) for code in range(waveforms.TRIM_CODES)]
    ramp_runs.simulate(folder, "trim", ramp_runs.deck({"slope": slope}, runs, temp=TRIM_TEMP, process=process, core=core))
    return trim_result([ramp_runs.trigger(folder, label) for label, _ in runs])


def run_block(deck, process, temp, folder):
    figures = printed_figures(block_sim.run(deck, folder, process, temp, params=[("slope", BLOCK_SLOPE)]))
    if not figures:
        raise waveforms.MeasurementError(f"{deck.name} printed no figure; see {folder / 'run.log'}")
    return figures


def job(task):
    """One simulation; a failure comes back as text under 'error', so the other runs still finish."""
    kind, key, folder, core = task
    try:
        if kind == "monitor":
            return task, run_monitor(key, folder, core)
        if kind == "trim":
            return task, run_trim(*key, folder, core)
        if kind == "power_down":
            return task, run_power_down(key, folder, core)
        return task, run_block(*key, folder)
    except SystemExit as error:
        return task, {"error": str(error.code)}
    except subprocess.TimeoutExpired as error:
        return task, {"error": f"ngspice ran out of time after {error.timeout:g} s"}
    except Exception as error:  # noqa: BLE001
        return task, {"error": f"{type(error).__name__}: {error}"}


# JUDGING

def early(monitor, reference):
    """The trigger less the reference ramp's trigger at the same process and temperature, negative when early."""
    if "error" in reference:
        raise waveforms.MeasurementError(f"the {REFERENCE_SLOPE:g} V/ms ramp did not run")
    return waveforms.grid_figures(monitor, reference)["early_v"]


def checks(pairing, monitor, reference, trim):
    """The pairing's failures as (judged, reason); a reason that is not judged is only recorded."""
    if "error" in monitor:
        return [(True, f"the ramp did not run: {monitor['error']}")]
    found = []
    judged = pairing.lags_judged

    # function, early and hysteresis, everywhere
    if monitor.get("function") != 1:
        found.append((True, "function is 0: " + "; ".join(monitor.get("failures", []))))
    try:
        value = early(monitor, reference)
        if value < -EARLY_MAX_V:
            found.append((True, f"releases {-1e3 * value:.1f} mV before the trigger on the {REFERENCE_SLOPE:g} V/ms ramp"))
    except waveforms.MeasurementError as error:
        found.append((True, f"early not measured: {error}"))

    found += [(True, reason) for reason in hysteresis_misses(monitor)]

    # lags
    for edge in ("rise", "fall"):
        lag = monitor.get(f"{edge}_v")
        if lag is None:
            found.append((judged, f"{edge} lag not measured: the ramp or the slow ramp has no trigger or reassert"))
        elif abs(lag) > LAG_MAX_V:
            found.append((judged, f"{edge} lag {1e3 * lag:.1f} mV is beyond +-10 mV"))

    # trim reach at 27 C on this slope
    if "error" in trim:
        found.append((judged, f"the trim sweep at {TRIM_TEMP} C did not run: {trim['error']}"))
    elif "trimmed_v" not in trim:
        found.append((judged, f"no code releases in the trim sweep at {TRIM_TEMP} C"))
    elif not TRIM_WINDOW_V[0] <= trim["trimmed_v"] <= TRIM_WINDOW_V[1]:
        found.append((judged, f"no code reaches 0.80 V +- 50 mV at {TRIM_TEMP} C "
                              f"(nearest {trim['trimmed_v']:.3f} V at code {trim['code']:03b})"))
    return found


def hysteresis_misses(result):
    hysteresis = result.get("hysteresis_v")
    if hysteresis is None:
        return ["hysteresis not measured: the ramp has no trigger or reassert"]
    if not HYSTERESIS_WINDOW_V[0] <= hysteresis <= HYSTERESIS_WINDOW_V[1]:
        return [f"hysteresis {1e3 * hysteresis:.1f} mV is outside 20 to 60 mV"]
    return []


def misses(pairing, monitor, reference, trim):
    return [reason for judged, reason in checks(pairing, monitor, reference, trim) if judged]


def power_down_misses(case, result):
    """A power-down's misses: it must release once and reassert once, rail to rail, and hold its hysteresis
    where the case judges it."""
    if "error" in result:
        return [f"the power-down did not run: {result['error']}"]
    if result.get("function") != 1:
        return ["function is 0: " + "; ".join(result.get("failures", []))]
    return hysteresis_misses(result) if case.hysteresis else []


class Shift(NamedTuple):
    process: str
    slope: float
    trigger_v: float | None
    cold_v: float | None
    hot_v: float | None

    @property
    def title(self):
        return f"{self.process}, {self.slope:g} V/ms"


def shifts(results):
    """The untrimmed shift of the trigger from 27 C to 0 C and to 70 C at each process and slope whose three
    temperatures were run; a shift is None where a run gave no trigger."""
    triggers = {pairing: monitor.get("trigger_v") for pairing, monitor, *_ in results}
    found = []
    for process, slope in dict.fromkeys((pairing.process, pairing.slope) for pairing in triggers):
        runs = [Pairing(process, temp, slope) for temp in (TRIM_TEMP, min(TEMPERATURES), max(TEMPERATURES))]
        if not all(run in triggers for run in runs):
            continue
        middle, *ends = (triggers[run] for run in runs)
        values = [None if middle is None or end is None else end - middle for end in ends]
        found.append(Shift(process, slope, middle, *values))
    return found


def shift_misses(shift):
    found = []
    for label, value in (("0 C", shift.cold_v), ("70 C", shift.hot_v)):
        if value is None:
            found.append(f"untrimmed shift to {label} not measured: a ramp gave no trigger")
        elif abs(value) > SHIFT_MAX_V:
            found.append(f"untrimmed shift to {label} {1e3 * value:+.1f} mV is beyond +-150 mV")
    return found


def run_errors(results, references, power_downs=()):
    """Every run that failed, as (where, message), the reference runs outside the selection included."""
    errors = [(f"{case.title}, power-down bench", result["error"]) for case, result in power_downs if "error" in result]
    shown = {pairing for pairing, *_ in results}
    for pairing, monitor, _, trim, blocks in results:
        if "error" in monitor:
            errors.append((f"{pairing.title}, lag bench", monitor["error"]))
        if "error" in trim:
            errors.append((f"{pairing.process}, {pairing.slope:g} V/ms, trim sweep at {TRIM_TEMP} C", trim["error"]))
        for deck, figures in blocks.items():
            if "error" in figures:
                errors.append((f"{pairing.process}, {pairing.temp} C, block bench {deck}", figures["error"]))
    for pairing, monitor in references.items():
        if pairing not in shown and "error" in monitor:
            errors.append((f"{pairing.title}, lag bench (reference)", monitor["error"]))
    return list(dict.fromkeys(errors))



# REPORT

def millivolts(value):
    return "" if value is None else f"{1e3 * value:.1f}"


def volts(value):
    return "" if value is None else f"{value:.3f}"


def trim_text(trim):
    if "error" in trim:
        return "error"
    if "trimmed_v" not in trim:
        return "no release"
    return f"{trim['trimmed_v']:.3f} ({trim['code']:03b})"


def early_text(monitor, reference):
    try:
        return millivolts(early(monitor, reference))
    except waveforms.MeasurementError:
        return ""


def table_lines(header, rows):
    """An RST list-table of the header and rows; an empty cell stays empty."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines


RAMP_SECTIONS = (
    (False, "Fast power-down with low passives", [
        "The ramp bench takes the rail from 0 to 1.8 V and straight back to 0 at the slope given, after the hold",
        "given at the top, with code 100, at the kit's resistor and capacitor corner given. Function is judged.",
    ]),
    (True, "Rise and fall without a hold", [
        f"The ramp bench takes the rail from 0 to 1.8 V and straight back to 0 on {max(SLOPES):g} V/ms with code 100, each",
        "process at the kit's resistor and capacitor corner of its CI corner (" + ", ".join(
            f"{process} {passives}" for process, passives in CORNER_PASSIVES.items()) + ").",
        "Function and the hysteresis (20 to 60 mV) are judged.",
    ]),
)


def power_down_lines(power_downs):
    """The sections of the cases run on the ramp bench, and their misses as (case, reason)."""
    lines = []
    found = []
    for hysteresis, heading, text in RAMP_SECTIONS:
        cases = [(case, result) for case, result in power_downs if case.hysteresis == hysteresis]
        if not cases:
            continue
        rows = []
        for case, result in cases:
            missed = power_down_misses(case, result)
            found += [(case, reason) for reason in missed]
            rows.append([case.title, volts(result.get("trigger_v")), volts(result.get("reassert_v")),
                         millivolts(result.get("hysteresis_v")), volts(result.get("va_falling_v")),
                         result.get("function", ""), "error" if "error" in result else "misses" if missed else "passes"])
        header = ["Case", "Trigger (V)", "Reassert (V)", "Hysteresis (mV)",
                  f"``va`` at a {FALLING_PROBE_V} V falling rail (V)", "Function", "Result"]
        lines += [heading, "-" * len(heading), "", *text, "", *table_lines(header, rows), ""]
    return lines, found


def shift_lines(results):
    """The section of untrimmed shifts, and its misses as (shift, reason)."""
    found_shifts = shifts(results)
    if not found_shifts:
        return [], []
    heading = f"Untrimmed shift from {TRIM_TEMP} C"
    lines = [
        heading, "-" * len(heading), "",
        f"The trigger at code 100 at {min(TEMPERATURES)} C and at {max(TEMPERATURES)} C less its value at {TRIM_TEMP} C, from the",
        "lag bench's ramps above at the same process and slope. A shift beyond +-150 mV is a miss.",
        "",
    ]
    found = []
    rows = []
    for shift in found_shifts:
        missed = shift_misses(shift)
        found += [(shift, reason) for reason in missed]
        rows.append([shift.title, volts(shift.trigger_v), millivolts(shift.cold_v), millivolts(shift.hot_v),
                     "misses" if missed else "passes"])
    header = ["Process and slope", f"Trigger at {TRIM_TEMP} C (V)", f"Shift to {min(TEMPERATURES)} C (mV)",
              f"Shift to {max(TEMPERATURES)} C (mV)", "Result"]
    return lines + table_lines(header, rows) + [""], found


def report(results, references, core, power_downs=()):
    netlist = ("the detector core extracted from its layout, less the substrate taps' junction (``make netlist``),"
               " with the output buffer's schematic" if core else "the schematic with estimated loads")
    recorded = [pairing for pairing in GRID if not pairing.lags_judged]
    lines = [
        ".. Generated by scripts/crossings.py (make crossings).",
        "",
        "Crossings",
        "=========",
        "",
        f"The monitor is run at every pairing of the five processes ({', '.join(PROCESSES)}, passives nominal),",
        f"{', '.join(str(temp) for temp in TEMPERATURES)} C and {', '.join(f'{slope:g}' for slope in SLOPES)} V/ms,"
        f" {len(GRID)} in all, on {netlist}.",
        "At each pairing the lag bench runs code 100 on the pairing's ramp and on one 1000 times slower.",
        f"The trim sweep of the eight codes runs at {TRIM_TEMP} C once for each process and slope, and its result is",
        "shown at the three temperatures of that process and slope.",
        f"The block benches run on the blocks' schematics once for each process and temperature, on the {BLOCK_SLOPE:g} V/ms",
        "ramp, and their figures are listed under that pairing.",
        "",
        "We judge the rows as follows:",
        "",
        "- ``function``, early and the hysteresis (20 to 60 mV) are judged at all 45 pairings. Early is the trigger",
        f"  less the trigger on the {REFERENCE_SLOPE:g} V/ms ramp at the same process and temperature, and a release more",
        "  than 10 mV early is a miss. A late release only delays the start.",
        f"- The rising and falling lag (within +-10 mV) and the trim reach (a code within 0.80 V +- 50 mV at {TRIM_TEMP} C)",
        "  are judged on 0.01 and 0.1 V/ms at 0, 27 and 70 C and on 1 V/ms at 27 and 70 C.",
        f"  On 1 V/ms at 0 C ({len(recorded)} pairings) they are recorded only.",
        f"- The untrimmed shift of the trigger from {TRIM_TEMP} C to 0 C and to 70 C (within +-150 mV) is judged at each",
        "  process and slope.",
        "- The rising lag is the trigger less the slow ramp's trigger, and the falling lag the slow ramp's reassert",
        "  level less the ramp's.",
        "- A run that fails is an error and never a pass.",
        "",
        "Summary",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Pairing",
        "     - Trigger (V)",
        "     - Reassert (V)",
        "     - Hysteresis (mV)",
        "     - Lag up / down (mV)",
        "     - Function",
        "     - Early (mV)",
        f"     - Trimmed at {TRIM_TEMP} C (V, code)",
        "     - Judged",
        "     - Result",
    ]
    details = []
    judged_misses = []
    for pairing, monitor, reference, trim, blocks in results:
        found = checks(pairing, monitor, reference, trim)
        missed = [reason for judged, reason in found if judged]
        judged_misses += [(pairing, reason) for reason in missed]
        errored = "error" in monitor or "error" in trim or any("error" in figures for figures in blocks.values())
        result = "error" if errored else "misses" if missed else "passes"
        lag = ""
        if "rise_v" in monitor:
            lag = f"{millivolts(monitor['rise_v'])} / {millivolts(monitor['fall_v'])}"
        lines += [
            f"   * - {pairing.title}",
            f"     - {volts(monitor.get('trigger_v'))}",
            f"     - {volts(monitor.get('reassert_v'))}",
            f"     - {millivolts(monitor.get('hysteresis_v'))}",
            f"     - {lag}",
            f"     - {monitor.get('function', '')}",
            f"     - {early_text(monitor, reference)}",
            f"     - {trim_text(trim)}",
            f"     - {'all' if pairing.lags_judged else 'function, early, hysteresis'}",
            f"     - {result}",
        ]

        details += [pairing.title, "-" * len(pairing.title), ""]
        details += [f"- Miss: {reason}." for reason in missed] or ["- No judged miss."]
        details += [f"- Recorded, not judged: {reason}." for judged, reason in found if not judged]
        if "trigger_v" in reference:
            details.append(f"- The trigger on the {REFERENCE_SLOPE:g} V/ms ramp is {reference['trigger_v']:.3f} V.")
        if "trigger_dc_v" in monitor:
            details.append(f"- The slow ramp triggers at {monitor['trigger_dc_v']:.3f} V and reasserts at "
                           f"{monitor['reassert_dc_v']:.3f} V.")
        if "mirror_vsg_v" in monitor:
            details.append(f"- The mirror's V_SG is {monitor['mirror_vsg_v']:.3f} V at the trigger.")
        if "va_falling_v" in monitor:
            details.append(f"- ``va`` is {monitor['va_falling_v']:.3f} V as the falling rail passes {FALLING_PROBE_V} V.")
        if "triggers" in trim:
            shown = ", ".join("none" if value is None else f"{value:.3f}" for value in trim["triggers"])
            details.append(f"- Triggers at {TRIM_TEMP} C, codes 000 to 111 (V): {shown}.")
        for deck, figures in blocks.items():
            if "error" in figures:
                details.append(f"- Block bench {deck} did not run: {figures['error']}")
            else:
                shown = ", ".join(f"{key} = {value:.4g}" for key, value in figures.items())
                details.append(f"- Block bench {deck} ({BLOCK_SLOPE:g} V/ms): {shown}.")
        details.append("")

    shifted, shift_found = shift_lines(results)
    extra, power_down_found = power_down_lines(power_downs)
    ending = shifted + extra + ["Judged misses", "-------------", ""]
    ending += [f"- {case.title}: {reason}." for case, reason in judged_misses + shift_found + power_down_found] or ["No judged miss."]
    errors = run_errors(results, references, power_downs)
    if errors:
        ending += ["", "Runs that failed", "----------------", ""]
        ending += [f"- {where}: {message}" for where, message in errors]
    return "\n".join(lines + [""] + details + ending + [""])


# MAIN

def selected(names):
    """The grid's pairings and the power-downs named, or all of both."""
    if not names:
        return list(GRID), list(POWER_DOWNS)
    unknown = [name for name in names if name not in BY_NAME]
    if unknown:
        sys.exit(f"crossings: no pairing named {' '.join(unknown)} (names are like tt_0c_1, ss_27c_0p1, ff_70c_0p01 "
                 f"and {POWER_DOWNS[0].name})")
    return [pairing for pairing in GRID if pairing.name in names], [case for case in POWER_DOWNS if case.name in names]


def tasks(pairings, base, core, power_downs=()):
    """Trim sweeps first, since they are the longest runs, then the lag benches, the power-downs and the block benches."""
    monitors = list(dict.fromkeys([*pairings, *(pairing.reference for pairing in pairings)]))
    trims = list(dict.fromkeys((pairing.process, pairing.slope) for pairing in pairings))
    blocks = [(pairing.process, pairing.temp) for pairing in pairings if pairing.slope == BLOCK_SLOPE]
    found = [("trim", key, base / "trim" / f"{key[0]}_{key[1]:g}".replace(".", "p"), core) for key in trims]
    found += [("monitor", pairing, base / "monitor" / pairing.name, core) for pairing in monitors]
    found += [("power_down", case, base / "power_down" / case.name, core) for case in power_downs]
    for process, temp in blocks:
        found += [("block", (deck, process, temp), base / "blocks" / f"{process}_{temp}c" / deck.stem, None) for deck in BLOCK_DECKS]
    return found


def gather(pairings, done):
    """Results by pairing as (pairing, monitor, reference, trim, blocks), and the reference runs by pairing."""
    monitors = {key: figures for (kind, key, *_), figures in done if kind == "monitor"}
    trims = {key: figures for (kind, key, *_), figures in done if kind == "trim"}
    blocks = {key: figures for (kind, key, *_), figures in done if kind == "block"}
    results = []
    for pairing in pairings:
        shown = {}
        if pairing.slope == BLOCK_SLOPE:
            shown = {deck.stem: blocks[(deck, pairing.process, pairing.temp)] for deck in BLOCK_DECKS}
        results.append((pairing, monitors[pairing], monitors[pairing.reference], trims[(pairing.process, pairing.slope)], shown))
    return results, {pairing.reference: monitors[pairing.reference] for pairing in pairings}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "crossings", help="run folders, one for each simulation")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "crossings.rst")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--core", type=Path, help="extracted netlist of detector_core for the monitor's runs")
    parser.add_argument("--only", nargs="+", metavar="PAIRING",
                        help="some pairings while working, such as tt_0c_1, ss_27c_0p1 or ss_0c_1_low_hold0; the "
                             "0.01 V/ms ramp at the same process and temperature is run as well for early")
    arguments = parser.parse_args(argv)
    pairings, power_downs = selected(arguments.only)
    if arguments.core and not arguments.core.is_file():
        sys.exit(f"crossings: no extracted core at {arguments.core}")

    work = tasks(pairings, arguments.dir.resolve(), arguments.core, power_downs)
    if arguments.jobs > 1:
        with ProcessPoolExecutor(arguments.jobs) as pool:
            done = list(pool.map(job, work))
    else:
        done = list(map(job, work))
    results, references = gather(pairings, done)
    downs = [(key, figures) for (kind, key, *_), figures in done if kind == "power_down"]
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(report(results, references, arguments.core, downs))

    missed = [pairing.name for pairing, monitor, reference, trim, _ in results if misses(pairing, monitor, reference, trim)]
    missed += [case.name for case, result in downs if power_down_misses(case, result)]
    errors = run_errors(results, references, downs)
    total = len(results) + len(downs)
    found_shifts = shifts(results)
    shifted = [shift for shift in found_shifts if shift_misses(shift)]
    print(f"crossings: {total} pairings, {total - len(missed)} pass, {len(missed)} miss, "
          f"{len(errors)} runs failed; {len(found_shifts)} shifts, {len(shifted)} miss; written to {arguments.out}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
