#!/usr/bin/env python3
"""Rising ramps of the whole rail monitor at several trim codes (trim) or temperatures (tempco)."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_sim  # noqa: E402
import waveforms  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trigger.sp"
TOP = ROOT / "cells" / "rail_monitor.spice"
BUFFER = ROOT / "cells" / "output_buffer.spice"
MID_CODE = 4
TEMPERATURES = {"cold": 0, "room": 27, "hot": 70}
# a meas that found nothing; ngspice prints it as an error but goes on, and the vector keeps what it held before
FAILED_MEASURE = re.compile(r"\s*Error: measure\s")


def top_cell():
    """rail_monitor.spice without its includes, since the leaves come from the netlist that signoff gives."""
    return "\n".join(line for line in TOP.read_text().split("\n") if not line.lower().startswith(".include"))


def under_signoff():
    return bool(os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"))


def monitor_lines(core=None):
    """The monitor's cells from cells/, or with the detector core taken from an extracted netlist."""
    if core is None:
        return [f'.include "{TOP}"']
    return [f'.include "{Path(core).resolve()}"', f'.include "{BUFFER}"', top_cell()]


def circuit_lines(temp, process="tt", core=None):
    """Models and cells: signoff's header and netlist where they are given, else the kit at process and cells/ directly."""
    if under_signoff():
        lines = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"', top_cell()]
    else:
        lines = [block_sim.header(process, 27), *monitor_lines(core)]
    lines.append(f'.include "{block_sim.KIT_CELLS}"')
    if temp is not None:
        # the last .temp wins over the header's
        lines.append(f".temp {temp}")
    return lines


def deck(params, runs, temp=None, process="tt", core=None, circuit=None, pre=()):
    """The template's circuit with given parameters, and one transient a code: runs is [(label, {param: value})].

    circuit replaces the monitor's lines (a model in its place), and pre are control lines read before the circuit.
    """
    control = [".control", *pre, "set wr_singlescale", "set wr_vecnames"]
    for label, changes in runs:
        control += [*ramp_lines(label, changes), "destroy all"]
    return "\n".join(["Rail monitor rising ramps", *template_lines(params, temp, process, core, circuit), *control,
                      ".endc", ".end", ""])


def ramp_lines(label, changes):
    """Control lines that run one ramp with the given parameters and write its waveforms to trigger_LABEL.dat."""
    return [*(f"alterparam {name}={value}" for name, value in changes.items()),
            "reset", "run", f"wrdata trigger_{label}.dat v(ramp) v(rail) v(rst_n)"]


def template_lines(params, temp=None, process="tt", core=None, circuit=None):
    """The template's lines between its title and its .control, with the circuit and the parameters put in."""
    body = []
    for line in TEMPLATE.read_text().split("\n")[1:]:
        if line.strip().lower().startswith(".control"):
            break
        if line.strip().lower().startswith(".include"):
            body += circuit_lines(temp, process, core) if circuit is None else list(circuit)
        elif line.strip().lower().startswith(".tran"):
            body += [f".param {name}={value}" for name, value in params.items()]
            body.append(line)
        else:
            body.append(line)
    return body


def simulate(folder, name, text, measures_may_fail=False):
    """Runs ngspice on the deck in folder, and exits on an ngspice error.

    measures_may_fail lets a failed meas pass, for a deck whose own lines test each measure before use and whose
    caller measures the waveforms again.
    """
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = os.environ
    if not under_signoff():
        (folder / ".spiceinit").write_text(block_sim.SPICE_INIT)
        environment = environment | {"SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3600,
                          env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if re.match(r"\s*(Error|.*simulation\(s\) aborted|.*Timestep too small)", line)
              and not (measures_may_fail and FAILED_MEASURE.match(line))]
    if done.returncode or errors:
        sys.exit(f"ngspice failed on {path}: {errors[0] if errors else f'exit code {done.returncode}'}")


def trigger(folder, label):
    ramp, rail, out = waveforms.read_wrdata(folder / f"trigger_{label}.dat", ["v(ramp)", "v(rail)", "v(rst_n)"])
    return waveforms.release_figures(rail, out, ramp).get("trigger_v")


def corner_params():
    params = {}
    for name in ("vdd", "slope"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value:
            params[name] = value
    return params


def code_bits(code):
    return {"code2": code >> 2 & 1, "code1": code >> 1 & 1, "code0": code & 1}


def label(code):
    return f"{code:03b}"


def is_sample():
    """signoff sets SIGNOFF_SEED for a mismatch sample, and leaves it empty for the nominal run."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def run_trim(folder, all_codes=False):
    """All eight codes in the nominal run, which gives the range and step rows, and a search in a mismatch sample.

    all_codes runs all eight in a sample too, to check the search by hand.
    """
    return search_trim(folder) if is_sample() and not all_codes else sweep_trim(folder)


def sweep_trim(folder):
    runs = [(label(code), code_bits(code)) for code in range(waveforms.TRIM_CODES)]
    simulate(folder, "trim", deck(corner_params(), runs))
    triggers = {code: trigger(folder, name) for code, (name, _) in enumerate(runs)}
    figures = {f"trigger_{label(code)}_v": value for code, value in triggers.items() if value is not None}
    if len(figures) == waveforms.TRIM_CODES:
        figures |= waveforms.trim_figures(triggers)
    return figures


# TRIM SEARCH
# The trigger rises with the code, so the nearest code is one of the pair that brackets the target: the highest code
# at or below it and the next one up. The search runs codes in one ngspice process until both are known, starting at
# the mid code, then one step toward the target, then halving, so it takes two to four ramps.

class SearchIncomplete(waveforms.MeasurementError):
    pass


def next_probe(below, above, previous=None, count=0):
    """The code to run next, between the known sides below and above (-1 and 8 where none is known)."""
    if count == 0:
        probe = MID_CODE
    elif count == 1:
        # one step from the first code, toward the target
        probe = previous + 1 if below == previous else previous - 1
    else:
        probe = (below + above) // 2
    return min(max(probe, below + 1), above - 1)


def search_tree(below=-1, above=waveforms.TRIM_CODES, previous=None, count=0):
    """The search as a tree: (code, tree if its trigger is at or below the target, tree if above), None once settled."""
    if above - below <= 1:
        return None
    code = next_probe(below, above, previous, count)
    return (code, search_tree(code, above, code, count + 1), search_tree(below, code, code, count + 1))


def tree_paths(tree):
    """The codes run on each way through the tree, for each bracket it ends at: {(below, above): [codes]}."""
    def walk(node, below, above, codes):
        if node is None:
            yield (below, above), codes
            return
        code, low, high = node
        yield from walk(low, code, above, codes + [code])
        yield from walk(high, below, code, codes + [code])
    return dict(walk(tree, -1, waveforms.TRIM_CODES, []))


def search_control(tree, target=waveforms.TRIM_TARGET_V, indent=""):
    """Control lines that walk the tree: each node runs its code, measures its trigger and branches on it.

    The trigger is measured as release_figures does, from the rail's gate level up. A failed meas leaves its vector
    as it was, so each is set to -1 first, and a code with no trigger ends the search. The script measures the
    waveforms again for its figures.
    """
    if tree is None:
        return []
    code, low, high = tree
    inner = indent + "  "
    return [
        *(indent + line for line in ramp_lines(label(code), code_bits(code))),
        f"{indent}let half = v(rail) / 2",
        f"{indent}let gate_t = -1",
        f"{indent}meas tran gate_t when v(rail)={waveforms.GATE_V} rise=1",
        f"{indent}let trigger_now = -1",
        f"{indent}if gate_t > 0",
        f"{inner}meas tran trigger_now find v(rail) when v(rst_n)=half rise=1 from=$&gate_t",
        f"{indent}end",
        f"{indent}let search_v = trigger_now",
        f"{indent}destroy all",
        f"{indent}if search_v < 0",
        f"{inner}echo trim search: code {label(code)} gave no trigger",
        f"{indent}else",
        f"{inner}echo trim search: code {label(code)} triggers at $&search_v",
        *branch(f"search_v <= {target!r}", f"search_v > {target!r}", search_control(low, target, inner + "  "),
                search_control(high, target, inner + "  "), inner),
        f"{indent}end",
    ]


def branch(condition, opposite, then, otherwise, indent):
    """An if block of control lines, with no empty branch."""
    if then and otherwise:
        return [f"{indent}if {condition}", *then, f"{indent}else", *otherwise, f"{indent}end"]
    if then:
        return [f"{indent}if {condition}", *then, f"{indent}end"]
    if otherwise:
        return [f"{indent}if {opposite}", *otherwise, f"{indent}end"]
    return []


def search_deck(params, tree=None, circuit=None):
    """The template's circuit with the search in its control lines; circuit replaces the monitor's lines."""
    tree = search_tree() if tree is None else tree
    # search_v is made in the const plot, which destroy all leaves
    control = [".control", "set wr_singlescale", "set wr_vecnames", "let search_v = -1", *search_control(tree)]
    return "\n".join(["Rail monitor trim search", *template_lines(params, circuit=circuit), *control, ".endc", ".end", ""])


def search_choice(triggers, target=waveforms.TRIM_TARGET_V):
    """The code that a run of all eight codes chooses, from the triggers of the codes that were run.

    A code that did not release (None) fails. SearchIncomplete means the codes run do not settle the choice.
    """
    silent = [label(code) for code, value in sorted(triggers.items()) if value is None]
    if silent:
        raise waveforms.MeasurementError(f"code {', '.join(silent)} gave no trigger")
    unknown = [code for code in triggers if code not in range(waveforms.TRIM_CODES)]
    if unknown:
        raise waveforms.MeasurementError(f"unknown trim codes {unknown}")
    values = {code: float(value) for code, value in triggers.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise waveforms.MeasurementError(f"trim triggers are not all finite: {triggers}")
    codes = sorted(values)
    if any(values[low] >= values[high] for low, high in zip(codes, codes[1:])):
        raise SearchIncomplete(f"the triggers of codes {', '.join(map(label, codes))} do not rise with the code")
    below = max((code for code in codes if values[code] <= target), default=-1)
    above = min((code for code in codes if values[code] > target), default=waveforms.TRIM_CODES)
    if above != below + 1:
        raise SearchIncomplete(f"codes {', '.join(map(label, range(below + 1, above)))} were not run, and one of them "
                               f"may be nearest {target} V")
    return waveforms.nearest_code({code: values[code] for code in (below, above) if code in values}, target)


def search_trim(folder):
    """The chosen code and its trigger, measured from the waveforms of the search.

    Where ngspice's measures and these part at the target, or the triggers do not rise with the code, the codes not
    run yet are run in a second process and the choice is made from all eight.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("trigger_*.dat"):
        stale.unlink()
    params = corner_params()
    simulate(folder, "trim", search_deck(params), measures_may_fail=True)
    triggers = {code: trigger(folder, label(code)) for code in range(waveforms.TRIM_CODES)
                if (folder / f"trigger_{label(code)}.dat").exists()}
    if not triggers:
        raise waveforms.MeasurementError(f"the trim search in {folder} wrote no waveforms")
    try:
        code = search_choice(triggers)
    except SearchIncomplete as reason:
        print(f"trim search: {reason}; running every other code", file=sys.stderr)
        rest = [(label(code), code_bits(code)) for code in range(waveforms.TRIM_CODES) if code not in triggers]
        simulate(folder, "trim_rest", deck(params, rest))
        triggers |= {code: trigger(folder, label(code)) for code in range(waveforms.TRIM_CODES) if code not in triggers}
        silent = [label(code) for code, value in sorted(triggers.items()) if value is None]
        if silent:
            raise waveforms.MeasurementError(f"code {', '.join(silent)} gave no trigger")
        code = waveforms.trim_figures(triggers)["code"]
    return {"code": code, "trimmed_v": triggers[code]}


def tempco_figures(triggers):
    """Triggers by name of temperature (None where there was no release) give the shifts from 27 C."""
    figures = {f"trigger_{temp}c_v": triggers[name] for name, temp in TEMPERATURES.items() if triggers.get(name) is not None}
    if triggers.get("room") is not None:
        for end in ("cold", "hot"):
            if triggers.get(end) is not None:
                figures[f"shift_{end}_v"] = triggers[end] - triggers["room"]
    return figures


def tempco_deck(params, circuit=None):
    """The mid code at each temperature in one process.

    option temp after the reset sets the run's temperature, and gives the same waveforms, bit for bit, as a process
    for each temperature with its own .temp line (tempco at the five corners, extracted core).
    """
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               *(f"alterparam {name}={value}" for name, value in code_bits(MID_CODE).items())]
    for name, temp in TEMPERATURES.items():
        control += ["reset", f"option temp={temp}", "run",
                    f"wrdata trigger_{label(MID_CODE)}_{name}.dat v(ramp) v(rail) v(rst_n)", "destroy all"]
    return "\n".join(["Rail monitor rising ramps", *template_lines(params, circuit=circuit), *control, ".endc", ".end", ""])


def run_tempco(folder):
    simulate(folder, "tempco", tempco_deck(corner_params()))
    return tempco_figures({name: trigger(folder, f"{label(MID_CODE)}_{name}") for name in TEMPERATURES})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["trim", "tempco"])
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--all-codes", action="store_true",
                        help="trim: run all eight codes in a mismatch sample too, in place of the search")
    arguments = parser.parse_args()
    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or str(folder) == ".":
        sys.exit("give --dir, or run under signoff, which sets SIGNOFF_DIR")
    try:
        if arguments.kind == "trim":
            figures = run_trim(folder.resolve(), arguments.all_codes)
        else:
            figures = run_tempco(folder.resolve())
    except waveforms.MeasurementError as error:
        sys.exit(f"{arguments.kind}: {error}")
    for name, value in figures.items():
        print(waveforms.format_figure(name, value))


if __name__ == "__main__":
    main()
