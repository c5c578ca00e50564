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


def header(process, temp, seed=None):
    section = process + ("_mm" if seed else "")
    lines = [f".lib {KIT_LIBRARY} {section}", f".option seed={seed or 1} {SPICE_OPTIONS}", f".temp {temp}"]
    return "\n".join(lines) + "\n"


def absolute_include(folder, line):
    """The run folder is elsewhere, so an include relative to the deck is made absolute."""
    match = re.match(r"""(\.include\s+)['"]?([^'"\s]+)['"]?\s*$""", line, re.I)
    if not match or Path(match[2]).is_absolute():
        return line
    return f'{match[1]}"{(folder / match[2]).resolve()}"'


def run(deck, folder, process="tt", temp=27, seed=None, params=(), timeout=1800):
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
    text = "\n".join([title, header(process, temp, seed), *cells, *map(partial(absolute_include, deck.parent), body), *given, ".end"])
    run_deck = folder / deck.name
    run_deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    failed = done.returncode != 0 or any(line.startswith("Error") for line in done.stdout.split("\n"))
    if failed:
        sys.exit(f"ngspice failed on {deck.name} at {process} {temp} C; see {folder / 'run.log'}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--dir", required=True, help="run folder, one for each worker")
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--seed", type=int, help="mismatch sample (statistical models)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the deck's own")
    arguments = parser.parse_args()
    params = [item.split("=", 1) for item in arguments.param]
    print(run(arguments.deck, arguments.dir, arguments.process, arguments.temp, arguments.seed, params), end="")


if __name__ == "__main__":
    main()
