#!/usr/bin/env python3
"""Small-signal capacitance of one net of detector_core just below the trip, by contributor."""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveforms  # noqa: E402
from block_sim import KIT_LIBRARY, SPICE_OPTIONS  # noqa: E402
from model_blocks import code_bits, simulate, spice_number  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "detector_core.spice"
TOP = "detector_core"
SUPPLIES = ("vrail", "vss")
TRIM_PINS = ("trim2", "trim1", "trim0")
HELD = "va"
SWEEP_FROM_V = 0.3
COARSE_STEP_V = 10e-3
FINE_STEP_V = 0.5e-3
FINE_SPAN_V = 0.03
# Every net is held by a source in the ac runs, so only the models' internal nodes could make the
# result depend on frequency, and their time constants are picoseconds.
AC_HZ = 1e6
MATCH = 0.02                  # sum of the contributors against the ac run, relative
MATCH_FLOOR_F = 0.01e-15
# Voltage sources and inductors would fight the sources that hold every net, so they are refused.
NODE_COUNTS = {"c": 2, "r": 2, "d": 2, "i": 2, "m": 4, "g": 4}


# NETLIST

@dataclass
class Element:
    name: str                 # instance path, xa.xmp1 on a schematic, X12 on a Magic netlist
    kind: str
    nodes: list
    rest: list                # model or value, then parameters

    @property
    def model(self):
        return self.rest[0] if self.kind in "xmd" else ""

    def params(self):
        return dict(word.split("=", 1) for word in self.rest if "=" in word)


def logical_lines(path, seen=()):
    """Lower-case word lists of a netlist with continuations joined, comments dropped and includes followed."""
    path = Path(path)
    if path.resolve() in seen:
        raise MeasurementError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read netlist {path}: {error.strerror or error}") from None

    joined = []
    for number, line in enumerate(text.split("\n"), start=1):
        line = re.split(r"(?:^|\s)[;$]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasurementError(f"{path} line {number} continues nothing")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])

    for number, line in joined:
        words = line.split()
        if words[0].lower() == ".include":
            if len(words) != 2:
                raise MeasurementError(f"{path} line {number}: cannot read '{line.strip()}'")
            included = Path(words[1].strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            yield from logical_lines(included, (*seen, path.resolve()))
        else:
            yield path, number, " ".join(line.lower().replace("=", " = ").split()).replace(" = ", "=").split()


def read_netlist(path):
    """Subcircuits of a netlist as {name: (ports, lines)}, and its .model cards."""
    subcircuits, models, current = {}, [], None
    for source, number, words in logical_lines(path):
        where = f"{source} line {number}"
        card = words[0]
        if card == ".subckt":
            if current or len(words) < 2:
                raise MeasurementError(f"{where}: a .subckt inside a .subckt, or one without a name")
            if any("=" in word for word in words):
                raise MeasurementError(f"{where}: subcircuit parameters are not supported")
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif card == ".ends":
            if not current:
                raise MeasurementError(f"{where}: .ends without .subckt")
            current = None
        elif card == ".model":
            models.append(" ".join(words))
        elif card == ".end":
            break
        elif card.startswith("."):
            raise MeasurementError(f"{where}: {card} is not supported in a netlist of {TOP}")
        elif not current:
            raise MeasurementError(f"{where}: element {card} outside a subcircuit")
        else:
            subcircuits[current][1].append((where, words))
    if current:
        raise MeasurementError(f"{path}: .subckt {current} has no .ends")
    return subcircuits, models


def element(where, words, subcircuits):
    kind = words[0][0]
    if kind == "x":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2 or any("=" in word for word in words[1:len(positional) + 1]):
            raise MeasurementError(f"{where}: cannot read subcircuit call {words[0]}")
        count = len(positional) - 1
    elif kind in NODE_COUNTS:
        count = NODE_COUNTS[kind]
    else:
        raise MeasurementError(f"{where}: element {words[0]} is of a kind that is not supported")
    if len(words) < count + 2:
        raise MeasurementError(f"{where}: {words[0]} has too few words")
    found = Element(words[0], kind, words[1:count + 1], words[count + 1:])
    if kind == "c" and "=" not in found.rest[0]:
        spice_number(found.rest[0])
    if kind == "x" and found.model in subcircuits and found.params():
        raise MeasurementError(f"{where}: parameters on the call of {found.model} are not supported")
    return found


def flatten(subcircuits, name, nets, path=()):
    """Leaf elements of a subcircuit, with internal nets named by instance path as Magic names them (xa_n)."""
    ports, lines = subcircuits[name]
    if len(nets) != len(ports):
        raise MeasurementError(f"{'.'.join(path) or name} has {len(nets)} nets for {len(ports)} ports of {name}")
    prefix = "".join(f"{instance}_" for instance in path)
    mapping = dict(zip(ports, nets))
    for where, words in lines:
        leaf = element(where, words, subcircuits)
        nodes = [mapping.get(node, node if node in ("0", "gnd") else prefix + node) for node in leaf.nodes]
        if leaf.kind == "x" and leaf.model in subcircuits:
            yield from flatten(subcircuits, leaf.model, nodes, (*path, leaf.name))
        else:
            yield Element(".".join((*path, leaf.name)), leaf.kind, nodes, leaf.rest)


def core_elements(path):
    subcircuits, models = read_netlist(path)
    if TOP not in subcircuits:
        raise MeasurementError(f"{path} has no .subckt {TOP}")
    ports = subcircuits[TOP][0]
    missing = [port for port in (*SUPPLIES, *TRIM_PINS) if port not in ports]
    if missing:
        raise MeasurementError(f"{TOP} in {path} has no port {', '.join(missing)}")
    elements = list(flatten(subcircuits, TOP, ports))
    if not elements:
        raise MeasurementError(f"{TOP} in {path} holds no element")
    return elements, models


def nets_of(elements):
    return sorted({node for leaf in elements for node in leaf.nodes} - {"0", "gnd"})


# CONTRIBUTORS

def is_transistor(leaf):
    return len(leaf.nodes) == 4 and (leaf.kind == "m" or (leaf.kind == "x" and "fet" in leaf.model))


def signature(leaf):
    """What a drawn device shares with its schematic instance: drain and source may swap, and fingers split W."""
    if is_transistor(leaf):
        drain, gate, source, body = leaf.nodes
        length = leaf.params().get("l")
        return leaf.model, gate, body, frozenset((drain, source)), round(spice_number(length), 9) if length else None
    return leaf.kind, leaf.model, tuple(sorted(leaf.nodes))


def is_dummy(leaf):
    return is_transistor(leaf) and len(set(leaf.nodes[:3])) == 1


def instance_names(schematic):
    names = defaultdict(set)
    for leaf in core_elements(schematic)[0]:
        names[signature(leaf)].add(leaf.name)
    return names


def contributor(leaf, node, names):
    if leaf.kind == "c":
        others = sorted(set(leaf.nodes) - {node})
        return f"C to {others[0] if others else node}"
    if is_dummy(leaf):
        return "dummies"
    found = names.get(signature(leaf))
    return "+".join(sorted(found)) if found else leaf.name


# DECKS

def header(process, temp, elements, includes, models):
    lines = []
    if any(leaf.model.startswith("sky130_") for leaf in elements):
        lines.append(f".lib {KIT_LIBRARY} {process}")
    lines += [f'.include "{Path(path).resolve()}"' for path in includes]
    lines += [f".option {SPICE_OPTIONS}", f".temp {temp}", *models]
    return lines


def element_line(leaf, nodes=None):
    return " ".join([f"{leaf.kind}_{leaf.name.replace('.', '_')}", *(nodes or leaf.nodes), *leaf.rest])


def pin_levels(rail, code):
    return {"vss": 0.0, "vrail": rail, **{pin: rail * bit for pin, bit in zip(TRIM_PINS, code_bits(code))}}


def sweep_deck(top, elements, nets, rail, code, span, name):
    lines = ["Operating point of detector_core with va held", *top, *map(element_line, elements)]
    lines += [f"vhold_{pin} {pin} 0 {level}" for pin, level in pin_levels(rail, code).items()]
    lines += [f"vhold_{HELD} {HELD} 0 {span[0]}"]
    start, stop, step = span
    return "\n".join([*lines, ".control", f"dc vhold_{HELD} {start:.6f} {stop:.6f} {step:.6f}",
                      "set wr_singlescale", "set wr_vecnames",
                      f"wrdata {name}.dat " + " ".join(f"v({net})" for net in nets), ".endc", ".end", ""])


def held_deck(title, top, lines, nets, levels, node):
    """The elements with every net held at its operating point, and 1 V of ac on node."""
    body = [title, *top, *lines]
    body += [f"vh{index} {net} 0 dc {levels[net]:.10g}" + (" ac 1" if net == node else "")
             for index, net in enumerate(nets)]
    return body


def printed_values(log, count, prefix):
    values = {}
    for name, value in re.findall(rf"^\s*({prefix}\d+)\s*=\s*(\S+)", log, re.M):
        if name in values:
            raise MeasurementError(f"the log prints {name} twice")
        values[name] = spice_number(value)
    if len(values) != count:
        raise MeasurementError(f"the log prints {len(values)} of {count} values {prefix}*")
    return values


def ac_control(sources, prefix):
    lines = [".control", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for index, source in enumerate(sources):
        lines += [f"let {prefix}{index} = imag(i({source})) / (2 * pi * {AC_HZ:g})", f"print {prefix}{index}"]
    return [*lines, ".endc", ".end", ""]


# OPERATING POINT

def trip(held, vc, rail):
    """Held va where vc first rises through half the rail."""
    held, vc = np.asarray(held, dtype=float), np.asarray(vc, dtype=float)
    level = rail / 2
    if vc[0] >= level:
        raise MeasurementError(f"vc is {vc[0]:.3f} V, above half the rail, at the start of the sweep (va = {held[0]:.3f} V)")
    positions, directions = waveforms.crossings(vc, level)
    rising = positions[directions > 0]
    if not len(rising):
        raise MeasurementError(f"vc never rises through half the rail between va = {held[0]:.3f} and {held[-1]:.3f} V")
    return float(waveforms.at(held, rising[:1])[0])


def sweep(folder, name, top, elements, nets, rail, code, span):
    simulate(folder, name, sweep_deck(top, elements, nets, rail, code, span, name), timeout=600)
    columns = waveforms.read_wrdata(folder / f"{name}.dat", [f"v({net})" for net in nets], min_rows=1)
    return dict(zip(nets, columns))


def operating_point(folder, top, elements, nets, rail, code, held_v, below):
    """Net voltages with va held below the trip, or at held_v.

    A coarse sweep from SWEEP_FROM_V finds the trip and a fine one settles it. The fine sweep starts
    FINE_SPAN_V below, outside the hysteresis, so its first point is on the low branch.
    """
    if held_v is not None:
        table = sweep(folder, "hold", top, elements, nets, rail, code, (held_v, held_v, FINE_STEP_V))
        return {net: float(values[0]) for net, values in table.items()}, None
    if "vc" not in nets:
        raise MeasurementError(f"{TOP} has no net vc, so its trip cannot be found; give --va")

    table = sweep(folder, "coarse", top, elements, nets, rail, code, (SWEEP_FROM_V, rail, COARSE_STEP_V))
    level = trip(table[HELD], table["vc"], rail)
    span = (level - FINE_SPAN_V, level + 2 * COARSE_STEP_V, FINE_STEP_V)
    table = sweep(folder, "fine", top, elements, nets, rail, code, span)
    level = trip(table[HELD], table["vc"], rail)
    below_trip = np.flatnonzero(table[HELD] <= level - below)
    if not len(below_trip):
        raise MeasurementError(f"the sweep has no point {below * 1e3:.1f} mV below the trip at va = {level:.4f} V")
    row = int(below_trip[-1])
    return {net: float(values[row]) for net, values in table.items()}, level


# CAPACITANCE

def reference(folder, top, elements, nets, levels, node):
    """Capacitance of node to each other net from one ac run with every net held."""
    lines = held_deck(f"Capacitance of {node}, every net held", top, map(element_line, elements), nets, levels, node)
    log = simulate(folder, "reference", "\n".join([*lines, *ac_control([f"vh{index}" for index in range(len(nets))], "cap_h")]),
                   timeout=600)
    values = printed_values(log, len(nets), "cap_h")
    found = {net: values[f"cap_h{index}"] for index, net in enumerate(nets)}
    total = -found.pop(node)
    return total, found


def probed(folder, top, elements, nets, levels, node):
    """Capacitance of node to each net through each terminal of every element on node, from one ac run."""
    lines, sources, terminals = [], [], []
    for leaf in elements:
        if node not in leaf.nodes:
            lines.append(element_line(leaf))
            continue
        nodes = []
        for net in leaf.nodes:
            index = len(sources)
            lines.append(f"vp{index} {net} pr{index} 0")
            sources.append(f"vp{index}")
            terminals.append((leaf, net))
            nodes.append(f"pr{index}")
        lines.append(element_line(leaf, nodes))
    if not terminals:
        raise MeasurementError(f"no element of {TOP} has a terminal on {node}")
    body = held_deck(f"Capacitance of {node} by terminal", top, lines, nets, levels, node)
    log = simulate(folder, "probed", "\n".join([*body, *ac_control(sources, "cap_p")]), timeout=600)
    values = printed_values(log, len(sources), "cap_p")
    return [(leaf, net, values[f"cap_p{index}"]) for index, (leaf, net) in enumerate(terminals)]


def breakdown(terminals, node, names):
    """{contributor: {net: capacitance}} and {contributor: element count}; each terminal current is the
    charge that a volt on node moves through it."""
    groups, counts, seen = defaultdict(lambda: defaultdict(float)), defaultdict(int), set()
    for leaf, net, current in terminals:
        group = contributor(leaf, node, names)
        if leaf.name not in seen:
            seen.add(leaf.name)
            counts[group] += 1
        if net != node:
            groups[group][net] -= current
        else:
            groups[group].setdefault(net, 0.0)
    return groups, counts


def columns(by_net):
    vss = by_net.get("vss", 0.0)
    vrail = by_net.get("vrail", 0.0)
    other = sum(value for net, value in by_net.items() if net not in SUPPLIES)
    return vss, vrail, other, vss + vrail + other


def check_sum(summed, measured, labels=("to vss", "to vrail", "to other nets", "total")):
    """Raises when a column of the breakdown misses the ac run by more than MATCH."""
    for label, part, whole in zip(labels, summed, measured):
        if abs(part - whole) > max(MATCH * abs(whole), MATCH_FLOOR_F):
            raise MeasurementError(f"the contributors sum to {part * 1e15:.3f} fF {label}, "
                                   f"but the ac run gives {whole * 1e15:.3f} fF")


# REPORT

def table(groups, counts, node):
    rows = []
    for group, by_net in groups.items():
        vss, vrail, other, total = columns({net: value for net, value in by_net.items() if net != node})
        nets = ", ".join(net for net, value in sorted(by_net.items(), key=lambda item: -abs(item[1]))
                         if net not in (*SUPPLIES, node) and abs(value) >= 0.005e-15)
        rows.append((total, group, counts[group], vss, vrail, other, nets))
    rows.sort(key=lambda row: (row[1].startswith("C to "), -row[0]))
    width = max(len(row[1]) for row in rows)
    lines = [f"{'contributor':{width}}  elements  to vss  to vrail  to other  total (fF)  other nets"]
    for total, group, count, vss, vrail, other, nets in rows:
        lines.append(f"{group:{width}}  {count:8d}  {vss * 1e15:6.2f}  {vrail * 1e15:8.2f}  {other * 1e15:8.2f}"
                     f"  {total * 1e15:9.2f}  {nets}")
    return lines, width


def measure(netlist, node, process, temp, rail, code, folder, held_v=None, below=0.002,
            schematic=SCHEMATIC, includes=()):
    folder = Path(folder)
    elements, models = core_elements(netlist)
    nets = nets_of(elements)
    if node not in nets:
        raise MeasurementError(f"{node} is not a net of {TOP} in {netlist}")
    if HELD not in nets:
        raise MeasurementError(f"{HELD} is not a net of {TOP} in {netlist}")
    names = instance_names(schematic) if schematic else {}
    top = header(process, temp, elements, includes, models)

    levels, level = operating_point(folder, top, elements, nets, rail, code, held_v, below)
    total, to_nets = reference(folder, top, elements, nets, levels, node)
    if total <= 0:
        raise MeasurementError(f"the ac run gives {total * 1e15:.3f} fF on {node}")
    groups, counts = breakdown(probed(folder, top, elements, nets, levels, node), node, names)

    summed = [0.0] * 4
    for by_net in groups.values():
        summed = [a + b for a, b in zip(summed, columns({net: value for net, value in by_net.items() if net != node}))]
    measured = columns(to_nets)
    check_sum(summed, measured)
    return {"levels": levels, "trip": level, "groups": groups, "counts": counts, "summed": summed,
            "measured": measured}


def report(result, netlist, node, process, temp, rail, code):
    levels = result["levels"]
    lines = [f"{node} of {netlist} at {process} {temp:g} C, rail {rail:g} V, code {code:03b}"]
    if result["trip"] is not None:
        lines.append(f"trip at va = {result['trip']:.4f} V; va held at {levels[HELD]:.4f} V")
    else:
        lines.append(f"va held at {levels[HELD]:.4f} V")
    shown = [net for net in ("va", "vb", "vc", "xb_x", "xb_h") if net in levels]
    lines.append("operating point: " + ", ".join(f"{net} {levels[net]:.4f} V" for net in shown))
    rows, width = table(result["groups"], result["counts"], node)
    lines += ["", *rows]
    vss, vrail, other, total = result["summed"]
    lines.append(f"{'sum':{width}}  {'':8}  {vss * 1e15:6.2f}  {vrail * 1e15:8.2f}  {other * 1e15:8.2f}  {total * 1e15:9.2f}")
    vss, vrail, other, total = result["measured"]
    lines.append(f"{'one ac run':{width}}  {'':8}  {vss * 1e15:6.2f}  {vrail * 1e15:8.2f}  {other * 1e15:8.2f}  {total * 1e15:9.2f}")
    lines.append("")
    lines.append(f"node_capacitance {node} {process} {temp:g}: total_ff={total * 1e15:.2f} vss_ff={vss * 1e15:.2f} "
                 f"vrail_ff={vrail * 1e15:.2f} other_ff={other * 1e15:.2f}")
    return "\n".join(lines)


def code_value(text):
    if not re.fullmatch(r"[01]{3}", text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a trim code of three bits, such as 100")
    return int(text, 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="netlist holding .subckt detector_core, extracted or schematic")
    parser.add_argument("--node", default="va")
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--rail", type=float, default=0.8, help="rail voltage (V)")
    parser.add_argument("--code", type=code_value, default=0b100, help="trim code, trim2 first")
    parser.add_argument("--va", type=float, help="hold va here (V) instead of just below the trip")
    parser.add_argument("--below", type=float, default=0.002, help="how far below the trip va is held (V)")
    parser.add_argument("--schematic", default=str(SCHEMATIC),
                        help="netlist whose instance names label the devices ('' to keep the netlist's own)")
    parser.add_argument("--include", action="append", default=[], help="model file included as it is")
    parser.add_argument("--dir", required=True, help="run folder")
    arguments = parser.parse_args()
    try:
        result = measure(arguments.netlist, arguments.node, arguments.process, arguments.temp, arguments.rail,
                         arguments.code, arguments.dir, arguments.va, arguments.below, arguments.schematic or None,
                         arguments.include)
    except MeasurementError as error:
        sys.exit(f"node_capacitance: {error}")
    print(report(result, arguments.netlist, arguments.node, arguments.process, arguments.temp, arguments.rail,
                 arguments.code))


if __name__ == "__main__":
    main()
