#!/usr/bin/env python3
"""Takes the substrate taps' diffusion off the device terminal that Magic gave it to."""
import argparse
import re
import sys
from pathlib import Path

import gdstk

# LAYERS
NWELL = (64, 20)
TAP = (65, 44)
PSDM = (94, 20)

TOLERANCE = 1e-3  # um2 and um, below the netlist's three decimals


class NetlistError(Exception):
    pass


def substrate_taps(gds_path, cell=None):
    """Area (um2) and perimeter (um) of p-tap outside every n-well in the flattened cell."""
    path = Path(gds_path)
    if not path.is_file():
        raise NetlistError(f"no layout {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise NetlistError(f"{path} is not a readable GDS: {error}") from error
    tops = library.top_level()
    if cell:
        tops = [top for top in library.cells if top.name == cell]
    if len(tops) != 1:
        raise NetlistError(f"{path} has no single top cell{' ' + cell if cell else ''}")
    polygons = tops[0].get_polygons()

    def layer(pair):
        return gdstk.boolean([p for p in polygons if (p.layer, p.datatype) == pair], [], "or")

    taps = gdstk.boolean(layer(TAP), layer(PSDM), "and")
    taps = gdstk.boolean(taps, layer(NWELL), "not")
    if not taps:
        raise NetlistError(f"{path} has no p-tap outside the n-wells")
    return sum(p.area() for p in taps), sum(outline(p.points) for p in taps)


def outline(points):
    """Perimeter of a polygon less the cut edges that gdstk draws into a ring, each there once each way."""
    corners = [(round(x, 4), round(y, 4)) for x, y in points]
    edges = list(zip(corners, corners[1:] + corners[:1]))
    cuts = set(edges) & {(end, start) for start, end in edges}
    return sum(((x1 - x0) ** 2 + (y1 - y0) ** 2) ** 0.5 for (x0, y0), (x1, y1) in edges if (((x0, y0), (x1, y1))) not in cuts)


DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SCALE = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with an optional scale letter (Magic writes 1.65976k)."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([kmunpf]?)", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_terminals(lines):
    """Every MOS line of a Magic netlist: (line index, drain, source, is PMOS, junction values)."""
    devices = []
    for index, line in enumerate(lines):
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line)
        if not match:
            if "fet" in line:
                raise NetlistError(f"unread device line {index + 1}: {line}")
            continue
        params = dict(re.findall(r"(\w+)=(\S+)", match.group(7)))
        try:
            values = {key: number(params[key]) for key in ("as", "ad", "ps", "pd")}
        except (KeyError, ValueError) as error:
            raise NetlistError(f"device line {index + 1} has no junction areas: {line}") from error
        devices.append((index, match.group(2), match.group(4), "pfet" in match.group(6), values))
    if not devices:
        raise NetlistError("the netlist holds no MOS device")
    return devices


def remove_taps(text, area, perimeter, net="vss"):
    """Netlist text with the taps' area and perimeter taken off the one PMOS terminal on net that holds them.

    Magic sums a net's p+ diffusion, taps included, onto one PMOS terminal of that net, and its n+
    diffusion onto one NMOS terminal, so only PMOS terminals can hold the taps. Returns the new
    text and a line saying what was changed.
    """
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("the netlist has no .subckt")
    holders = []
    for index, drain, source, pmos, values in parse_terminals(lines):
        if not pmos:
            continue
        for terminal, node, area_key, perimeter_key in (("source", source, "as", "ps"), ("drain", drain, "ad", "pd")):
            if node == net and values[area_key] >= area - TOLERANCE:
                holders.append((index, terminal, area_key, perimeter_key, values))
    if not holders:
        raise NetlistError(f"no PMOS terminal on {net} holds the taps' {area:.3f} um2")
    if len(holders) > 1:
        names = ", ".join(lines[index].split()[0] for index, *_ in holders)
        raise NetlistError(f"more than one terminal on {net} could hold the taps' area: {names}")

    index, terminal, area_key, perimeter_key, values = holders[0]
    if values[perimeter_key] < perimeter - TOLERANCE:
        raise NetlistError(f"{lines[index].split()[0]} holds {values[perimeter_key]} um of perimeter, "
                           f"less than the taps' {perimeter:.3f} um")
    new_area = max(values[area_key] - area, 0.0)
    new_perimeter = max(values[perimeter_key] - perimeter, 0.0)
    line = lines[index]
    line = re.sub(rf"\b{area_key}=\S+", f"{area_key}={new_area:.6g}", line)
    line = re.sub(rf"\b{perimeter_key}=\S+", f"{perimeter_key}={new_perimeter:.6g}", line)
    lines[index] = line
    name = line.split()[0]
    change = (f"{name} {terminal}: {area_key} {values[area_key]:g} -> {new_area:.6g} um2, "
              f"{perimeter_key} {values[perimeter_key]:g} -> {new_perimeter:.6g} um")
    return "\n".join(lines) + "\n", change


def check_corrected(magic_text, corrected_text, area, perimeter, net="vss"):
    """Fails unless the corrected netlist is Magic's less exactly the taps' share on one line.

    Also fails where a PMOS terminal on net, in a well of another net, still holds the taps' area.
    """
    magic = [line for line in magic_text.splitlines() if not line.startswith("* Generated")]
    corrected = [line for line in corrected_text.splitlines() if not line.startswith(("* Generated", "* ("))]
    if len(magic) != len(corrected):
        raise NetlistError("the corrected netlist has other lines than Magic's")
    changed = [index for index, (old, new) in enumerate(zip(magic, corrected)) if old != new]
    if len(changed) != 1:
        raise NetlistError(f"{len(changed)} lines differ from Magic's netlist, not one")
    old_devices = {index: entry for index, *entry in parse_terminals(magic)}
    new_devices = {index: entry for index, *entry in parse_terminals(corrected)}
    index = changed[0]
    if index not in old_devices or index not in new_devices:
        raise NetlistError(f"the changed line is not a device: {corrected[index]}")
    if magic[index].split()[:6] != corrected[index].split()[:6]:
        raise NetlistError(f"the changed line has other nets or model: {corrected[index]}")
    old, new = old_devices[index][3], new_devices[index][3]
    lost = {key: old[key] - new[key] for key in old}
    for area_key, perimeter_key in (("as", "ps"), ("ad", "pd")):
        if abs(lost[area_key]) < TOLERANCE and abs(lost[perimeter_key]) < TOLERANCE:
            continue
        if abs(lost[area_key] - area) > TOLERANCE or abs(lost[perimeter_key] - perimeter) > TOLERANCE:
            raise NetlistError(f"{corrected[index].split()[0]} lost {lost[area_key]:g} um2 and "
                               f"{lost[perimeter_key]:g} um, not the taps' {area:.3f} um2 and {perimeter:.3f} um")
    if sum(abs(value) > TOLERANCE for value in lost.values()) != 2:
        raise NetlistError(f"{corrected[index].split()[0]} did not lose the taps' share on one terminal")
    for line in corrected:
        words = line.split()
        match = DEVICE.match(line)
        if not match or "pfet" not in match.group(6):
            continue
        drain, source, body = words[1], words[3], words[4]
        values = dict(re.findall(r"(\w+)=(\S+)", match.group(7)))
        for node, key in ((source, "as"), (drain, "ad")):
            if node == net and body != net and number(values[key]) >= area - TOLERANCE:
                raise NetlistError(f"{words[0]} in the well of {body} still holds the taps' area on {net}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True)
    parser.add_argument("--netlist", required=True, help="Magic's own netlist of the cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--cell", default=None)
    parser.add_argument("--net", default="vss", help="the net of the substrate taps")
    args = parser.parse_args()

    try:
        area, perimeter = substrate_taps(args.gds, args.cell)
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise NetlistError(f"no netlist {netlist}")
        magic_text = netlist.read_text()
        text, change = remove_taps(magic_text, area, perimeter, args.net)
        check_corrected(magic_text, text, area, perimeter, args.net)
    except NetlistError as error:
        print(f"substrate_taps: {error}", file=sys.stderr)
        return 1

    header = (f"* Generated by scripts/substrate_taps.py from {netlist.name}: the substrate taps' p+ diffusion\n"
              f"* ({area:.3f} um2, {perimeter:.3f} um) taken off {change.split(':')[0]}, where Magic had lumped it.\n")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(header + text)
    print(f"substrate taps {area:.3f} um2 {perimeter:.3f} um; {change}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
