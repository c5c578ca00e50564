#!/usr/bin/env python3
"""Runs a block deck by hand at one process corner and temperature, in a folder of its own."""

import argparse
import os
import subprocess
import re
import sys
from functools import partial
from pathlib import Path

KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# ngspice's default gmin puts 1 pA per volt across every junction, as much as a leaker at ss 0 C
SPICE_OPTIONS = "gmin=1e-15"
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


PASSIVES = ("nominal", "low", "high")


def kit_section(section, passives):
    """The kit's library section with its resistor and capacitor corner set to passives, includes made absolute.

    The kit's process sections all carry nominal passives; low and high swap the same files as the kit's own
    res_low__cap_low and res_high__cap_high sets.
    """
    text = KIT_LIBRARY.read_text()
    match = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}$", text, re.M | re.S)
    if not match:
        sys.exit(f"no section {section} in {KIT_LIBRARY}")
    lines = []
    for line in match[1].split("\n"):
        include = re.match(r"\.include\s+(\S+)", line)
        if include:
            name = include[1]
            if passives != "nominal":
                name = name.replace("_nom.spice", f"_{passives}.spice")
                name = name.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
            path = KIT_LIBRARY.parent / name
            if not path.is_file():
                sys.exit(f"no kit file {path} for {section} with {passives} passives")
            line = f".include {path}"
        lines.append(line)
    if passives != "nominal" and not any(f"cap_{passives}" in line for line in lines):
        sys.exit(f"section {section} of {KIT_LIBRARY} names no capacitor corner to set to {passives}")
    return lines


def header(process, temp, seed=None, passives="nominal"):
    section = process + ("_mm" if seed else "")
    first = [f".lib {KIT_LIBRARY} {section}"] if passives == "nominal" else kit_section(section, passives)
    lines = [*first, f".option seed={seed or 1} {SPICE_OPTIONS}", f".temp {temp}"]
    return "\n".join(lines) + "\n"


def absolute_include(folder, line):
    """The run folder is elsewhere, so an include relative to the deck is made absolute."""
    match = re.match(r"""(\.include\s+)['"]?([^'"\s]+)['"]?\s*$""", line, re.I)
    if not match or Path(match[2]).is_absolute():
        return line
    return f'{match[1]}"{(folder / match[2]).resolve()}"'


def run(deck, folder, process="tt", temp=27, seed=None, params=(), timeout=1800, passives="nominal"):
    """Runs the deck with the kit's models; returns ngspice's output, or exits when ngspice fails."""
    deck, folder = Path(deck).resolve(), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    title, *body = deck.read_text().split("\n")
    # signoff brings the kit's cells itself, so a deck never includes them
    cells = [f".include {KIT_CELLS}"] if "sky130_fd_sc_hd__" in "\n".join(body) else []
    # the last .param wins, so the given ones go after the deck's own
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    given = [f".param {name}={value}" for name, value in params]
    text = "\n".join([title, header(process, temp, seed, passives), *cells, *map(partial(absolute_include, deck.parent), body), *given, ".end"])
    run_deck = folder / deck.name
    run_deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    failed = done.returncode != 0 or any(line.startswith("Error") for line in done.stdout.split("\n"))
    if failed:
        sys.exit(f"ngspice failed on {deck.name} at {process} {temp} C, {passives} passives; see {folder / 'run.log'}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--dir", required=True, help="run folder, one for each worker")
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--seed", type=int, help="mismatch sample (statistical models)")
    parser.add_argument("--passives", default="nominal", choices=PASSIVES, help="resistor and capacitor corner")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the deck's own")
    arguments = parser.parse_args()
    params = [item.split("=", 1) for item in arguments.param]
    print(run(arguments.deck, arguments.dir, arguments.process, arguments.temp, arguments.seed, params,
              passives=arguments.passives), end="")


if __name__ == "__main__":
    main()
