#!/usr/bin/env python3
"""Rising ramps of the whole rail monitor at several trim codes (trim) or temperatures (tempco)."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_sim  # noqa: E402
import waveforms  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trigger.sp"
TOP = ROOT / "cells" / "rail_monitor.spice"
BUFFER = ROOT / "cells" / "output_buffer.spice"
MID_CODE = 4
TEMPERATURES = {"cold": 0, "room": 27, "hot": 70}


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
    control = [".control", *pre, "set wr_singlescale", "set wr_vecnames"]
    for label, changes in runs:
        control += [f"alterparam {name}={value}" for name, value in changes.items()]
        control += ["reset", "run", f"wrdata trigger_{label}.dat v(ramp) v(rail) v(rst_n)", "destroy all"]
    return "\n".join(["Rail monitor rising ramps", *body, *control, ".endc", ".end", ""])


def simulate(folder, name, text):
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
    errors = [line for line in log.split("\n") if re.match(r"\s*(Error|.*simulation\(s\) aborted|.*Timestep too small)", line)]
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


def run_trim(folder):
    runs = [(f"{code:03b}", code_bits(code)) for code in range(8)]
    simulate(folder, "trim", deck(corner_params(), runs))
    triggers = {code: trigger(folder, label) for code, (label, _) in enumerate(runs)}
    figures = {f"trigger_{code:03b}_v": value for code, value in triggers.items() if value is not None}
    if len(figures) == 8:
        figures |= waveforms.trim_figures(triggers)
    return figures


def tempco_figures(triggers):
    """Triggers by name of temperature (None where there was no release) give the shifts from 27 C."""
    figures = {f"trigger_{temp}c_v": triggers[name] for name, temp in TEMPERATURES.items() if triggers.get(name) is not None}
    if triggers.get("room") is not None:
        for end in ("cold", "hot"):
            if triggers.get(end) is not None:
                figures[f"shift_{end}_v"] = triggers[end] - triggers["room"]
    return figures


def run_tempco(folder):
    triggers = {}
    for name, temp in TEMPERATURES.items():
        simulate(folder / name, "tempco", deck(corner_params(), [("100", code_bits(MID_CODE))], temp))
        triggers[name] = trigger(folder / name, "100")
    return tempco_figures(triggers)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["trim", "tempco"])
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or str(folder) == ".":
        sys.exit("give --dir, or run under signoff, which sets SIGNOFF_DIR")
    try:
        figures = (run_trim if arguments.kind == "trim" else run_tempco)(folder.resolve())
    except waveforms.MeasurementError as error:
        sys.exit(f"{arguments.kind}: {error}")
    for name, value in figures.items():
        print(waveforms.format_figure(name, value))


if __name__ == "__main__":
    main()
