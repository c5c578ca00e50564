#!/usr/bin/env python3
import argparse
import re
from pathlib import Path

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

GRID = 0.005

# ROW DIMENSIONS
STRIP = 0.36          # diffusion between gates, one licon column
GATE_BAR_GAP = 0.26   # diffusion edge to poly bar
GATE_BAR = 0.37
TRACK = 0.32          # met2 track and met1 column width, one via1 with 0.085 enclosure
TRACK_PITCH = 0.6
STRIP_METAL = 0.26
TAP_WIDTH = 0.41
TAP_GAP = 0.4         # tap to diffusion
WELL_MARGIN = 0.3
WELL_SPACE = 1.27

KIT = "sky130_fd_pr__"


def snap(value):
    return round(round(value / GRID) * GRID, 6)


# NETLIST SIZES

class Devices(dict):
    def __missing__(self, key):
        raise SystemExit(f"draw_core: no instance {key[1]} in subcircuit {key[0]} of the netlists read")


def read_cells(folder):
    """Instances of every subcircuit in the folder, by (subcircuit, instance)."""
    devices = Devices()
    for path in sorted(Path(folder).glob("*.spice")):
        subcircuit = None
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                subcircuit = words[1]
            elif words[0].lower() == ".ends":
                subcircuit = None
            elif subcircuit and words[0][0].lower() == "x":
                params = dict(re.findall(r"(\w+)=([^\s]+)", line))
                nodes = [word for word in words[1:] if "=" not in word]
                devices[(subcircuit, words[0].lower())] = {
                    "model": nodes[-1].removeprefix(KIT),
                    "nodes": nodes[:-1],
                    "w": float(params.get("w", 0)),
                    "l": float(params.get("l", 0)),
                    "mult": int(float(params.get("mult", 1))),
                    "nf": int(float(params.get("nf", 1))),
                }
    return devices


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, xc, yc, size):
        half = size / 2
        self.box(layer, xc - half, yc - half, xc + half, yc + half)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.square(MET1, x, y, TRACK)
        self.square(MET2, x, y, TRACK)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.square(MET2, x, y, 0.4)
        self.square(MET3, x, y, 0.4)

    def hline(self, layer, x0, x1, y, width=TRACK):
        self.box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vline(self, layer, x, y0, y1, width=TRACK):
        self.box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def label(self, net, x, y):
        self.square(MET2_PIN, x, y, 0.2)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    def licon_column(self, xc, y0, y1, enclosure):
        """Licons along a strip, with li1 over them and mcons on the li1."""
        first = y0 + enclosure
        count = max(1, int((y1 - enclosure - first - 0.17) // 0.34) + 1)
        for index in range(count):
            self.box(LICON, xc - 0.085, first + 0.34 * index, xc + 0.085, first + 0.34 * index + 0.17)
        top = first + 0.34 * (count - 1) + 0.17
        self.box(LI, xc - 0.085, first - 0.08, xc + 0.085, top + 0.08)
        mcons = max(1, int((top - first - 0.17) // 0.38) + 1)
        for index in range(mcons):
            self.box(MCON, xc - 0.085, first + 0.38 * index, xc + 0.085, first + 0.38 * index + 0.17)
        return first - 0.06

    # ROWS

    def row(self, x0, y0, segments, pmos, lvt, body=None, stubs=()):
        """One row of gate fingers on shared diffusion.

        Each segment is a diffusion with its strip nets and the nets of the gates between them,
        or "tap" for a body tap between diffusions. Strip nets and the body get met2 tracks above
        the row and gate nets get tracks below.
        """
        devices = [segment for segment in segments if segment != "tap"]
        strips = [net for segment in devices for net in segment["strips"]]
        gates = [net for segment in devices for net in segment["gates"]]
        tapped = pmos or "tap" in segments
        above = [net for net in dict.fromkeys(strips + ([body] if tapped and body not in strips else []))
                 if net not in stubs]
        below = list(dict.fromkeys(gates))
        above = track_order(above)
        below = track_order(below)
        height = max(segment["w"] for segment in devices)

        gate_bar_top = y0 + len(below) * TRACK_PITCH + 0.3 + (TRACK_PITCH if QUIET & set(below) else 0)
        diff_y0 = gate_bar_top + GATE_BAR_GAP + GATE_BAR
        diff_y1 = diff_y0 + height
        track_y = {net: diff_y1 + 0.5 + TRACK_PITCH * (index + (net in QUIET)) for index, net in enumerate(above)}
        gate_y = {net: y0 + TRACK_PITCH * (index + (net in QUIET)) + TRACK / 2 for index, net in enumerate(below)}

        # n-taps at both ends of a PMOS row, so no p-diffusion is 15 um from one
        if pmos:
            segments = ["tap"] + list(segments) + ["tap"]
        x = x0
        taps = []
        strip_columns = []
        gate_runs = []
        diff_boxes = []
        lvt_boxes = []
        previous = None
        for segment in segments:
            if segment == "tap":
                taps.append(x + TAP_WIDTH / 2)
                x += TAP_WIDTH + TAP_GAP
                previous = segment
                continue
            width, length = segment["w"], segment["l"]
            start = x
            for index, net in enumerate(segment["strips"]):
                strip_columns.append((x + STRIP / 2, net, diff_y0, diff_y0 + width))
                x += STRIP
                if index < len(segment["gates"]):
                    net_gate = segment["gates"][index]
                    self.box(POLY, x, gate_bar_top - 0.01, x + length, diff_y0 + width + 0.13)
                    if gate_runs and gate_runs[-1]["net"] == net_gate and gate_runs[-1]["end"] >= x - STRIP - 0.01:
                        gate_runs[-1]["end"] = x + length
                        gate_runs[-1]["centres"].append(x + length / 2)
                    else:
                        gate_runs.append({"net": net_gate, "start": x, "end": x + length, "centres": [x + length / 2]})
                    x += length
            self.box(DIFF, start, diff_y0, x, diff_y0 + width)
            if segment.get("lvt") and not lvt:
                lvt_boxes.append((start, x))
            if diff_boxes and previous != "tap":
                diff_boxes[-1] = (diff_boxes[-1][0], x)
            else:
                diff_boxes.append((start, x))
            previous = segment
            x += TAP_GAP if pmos or "tap" in segments else 0.5
        x_end = x - (TAP_GAP if pmos or "tap" in segments else 0.5)

        # implants and wells
        implant = PSDM if pmos else NSDM
        for start, stop in diff_boxes:
            self.box(implant, start - 0.125, diff_y0 - 0.125, stop + 0.125, diff_y1 + 0.125)
        if lvt:
            self.box(LVTN, diff_boxes[0][0] - 0.18, diff_y0 - 0.18, diff_boxes[-1][1] + 0.18, diff_y1 + 0.18)
        for start, stop in lvt_boxes:
            self.box(LVTN, start - 0.18, diff_y0 - 0.18, stop + 0.18, diff_y1 + 0.18)
        well = None
        for tap_x in taps:
            self.box(TAP, tap_x - TAP_WIDTH / 2, diff_y0, tap_x + TAP_WIDTH / 2, diff_y1)
            tap_implant = NSDM if pmos else PSDM
            self.box(tap_implant, tap_x - TAP_WIDTH / 2 - 0.125, diff_y0 - 0.125, tap_x + TAP_WIDTH / 2 + 0.125,
                     diff_y1 + 0.125)
            bottom = self.licon_column(tap_x, diff_y0, diff_y1, 0.12)
            self.box(MET1, tap_x - STRIP_METAL / 2, bottom, tap_x + STRIP_METAL / 2, track_y[body] + 0.16)
            self.square(VIA1, tap_x, track_y[body], 0.15)
        if pmos:
            well = (x0 - WELL_MARGIN, diff_y0 - WELL_MARGIN, x_end + WELL_MARGIN, diff_y1 + WELL_MARGIN)
            self.box(NWELL, *well)

        # strips up to their tracks
        stub_lines = []
        for xc, net, bottom, top in strip_columns:
            metal_bottom = self.licon_column(xc, bottom, top, 0.095)
            if net in stubs:
                # a stub net leaves the row straight down in met1, with no track beside other nets
                self.box(MET1, xc - STRIP_METAL / 2, y0, xc + STRIP_METAL / 2, top - 0.035)
                stub_lines.append((net, xc, top - 0.035))
                continue
            self.box(MET1, xc - STRIP_METAL / 2, metal_bottom, xc + STRIP_METAL / 2, track_y[net] + 0.16)
            self.square(VIA1, xc, track_y[net], 0.15)

        # gate bars down to their tracks
        bar_y = gate_bar_top - GATE_BAR / 2
        for run in gate_runs:
            self.box(POLY, run["start"], gate_bar_top - GATE_BAR, run["end"], gate_bar_top)
            self.box(NPC, run["start"], gate_bar_top - GATE_BAR, run["end"], gate_bar_top)
            for centre in run["centres"]:
                self.square(LICON, centre, bar_y, 0.17)
            self.box(LI, run["centres"][0] - 0.165, bar_y - 0.085, run["centres"][-1] + 0.165, bar_y + 0.085)
            stub = run["centres"][0]
            self.square(MCON, stub, bar_y, 0.17)
            self.box(MET1, stub - STRIP_METAL / 2, gate_y[run["net"]] - 0.16, stub + STRIP_METAL / 2, bar_y + 0.145)
            self.square(VIA1, stub, gate_y[run["net"]], 0.15)

        # tracks from their first via to the row's right end, to keep coupling down
        reach = {}
        for xc, net, _bottom, _top in strip_columns:
            if net not in stubs:
                reach.setdefault(("above", net), xc)
        for tap_x in taps:
            reach[("above", body)] = min(reach.get(("above", body), tap_x), tap_x)
        for run in gate_runs:
            reach[("below", run["net"])] = min(reach.get(("below", run["net"]), run["centres"][0]), run["centres"][0])
        tracks = [(net, y) for net, y in track_y.items()] + [(net, y) for net, y in gate_y.items()]
        for side, mapping in (("above", track_y), ("below", gate_y)):
            for net, y in mapping.items():
                self.box(MET2, reach[(side, net)] - TRACK / 2, y - TRACK / 2, x_end + 0.2, y + TRACK / 2)

        top = max(track_y.values()) + TRACK / 2
        extent = (x0 - (WELL_MARGIN if pmos else 0.2), y0, x_end + (WELL_MARGIN if pmos else 0.2), top)
        gate_start = {net: reach[("below", net)] for net in gate_y}
        return {"tracks": tracks, "extent": extent, "well": well, "right": x_end + 0.2,
                "gate_y": gate_y, "gate_start": gate_start, "stubs": stub_lines}

    # WIRING

    def ring(self, x0, y0, x1, y1):
        """P-substrate guard ring of ptap under li1."""
        width = TAP_WIDTH
        for box in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                    (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
            self.box(TAP, *box)
            self.box(LI, *box)
        self.box(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
        self.box(PSDM, x0 - 0.125, y1 - width - 0.125, x1 + 0.125, y1 + 0.125)
        self.box(PSDM, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
        self.box(PSDM, x1 - width - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        for xc in frange(x0 + 0.5, x1 - 0.5, 1.0):
            self.square(LICON, xc, y0 + width / 2, 0.17)
            self.square(LICON, xc, y1 - width / 2, 0.17)
        for yc in frange(y0 + 0.5, y1 - 0.5, 1.0):
            self.square(LICON, x0 + width / 2, yc, 0.17)
            self.square(LICON, x1 - width / 2, yc, 0.17)

    def ring_tie(self, x, y, dx, dy):
        """Mcon from the ring's li1 to met1 and via1 to met2 offset by (dx, dy).

        Magic does not connect an mcon stacked under a via1, so the two are kept apart.
        """
        self.square(MCON, x, y, 0.17)
        self.vline(MET1, x, y, y + dy) if dx == 0 else self.hline(MET1, x, x + dx, y)
        self.via1(x + dx, y + dy)
        return x + dx, y + dy

    # CAPACITOR

    def mim(self, x0, y0, width, length, top_y, bottom_y):
        """Kit MIM capacitor: met3 bottom plate, capm, via3 to the met4 top plate.

        Each plate has a strap to the right that lands by via2 on a met2 bus at the given y.
        Returns the x of the top and bottom landings.
        """
        self.box(CAPM, x0, y0, x0 + width, y0 + length)
        self.box(MET3, x0 - 0.14, y0 - 0.14, x0 + width + 0.14, y0 + length + 0.14)
        self.box(MET4, x0, y0, x0 + width, y0 + length)
        for xc in frange(x0 + 0.5, x0 + width - 0.5, 1.0):
            for yc in frange(y0 + 0.5, y0 + length - 0.5, 1.0):
                self.square(VIA3, xc, yc, 0.2)

        bottom_x = x0 + width + 1.0
        self.box(MET3, x0 + width, bottom_y - 0.3, bottom_x + 0.3, bottom_y + 0.3)
        self.via2(bottom_x, bottom_y)

        # top plate landing clear of the bottom plate by capm.11 and capm.2b
        top_x = x0 + width + 2.0
        self.box(MET4, x0 + width - 0.5, top_y - 0.3, top_x + 0.3, top_y + 0.3)
        self.square(VIA3, top_x, top_y, 0.2)
        self.box(MET3, top_x - 0.3, top_y - 0.3, top_x + 0.3, top_y + 0.3)
        self.via2(top_x, top_y)
        return top_x, bottom_x


def track_order(nets):
    """Quiet nets take the last track, a spare pitch away from the others."""
    return [net for net in nets if net not in QUIET] + [net for net in nets if net in QUIET]


def frange(start, stop, step):
    values = []
    value = start
    while value <= stop + 1e-9:
        values.append(value)
        value += step
    return values


def fingers(source, drain, gate, count, dummy_left, dummy_right, width, length):
    """Strip and gate nets for count fingers sharing diffusion, source first, with end dummies.

    A dummy's gate is tied to the diffusion on both its sides, since LVS drops a device only
    when its gate, source and drain are one net.
    """
    strips = [source if index % 2 == 0 else drain for index in range(count + 1)]
    gates = [gate] * count
    if dummy_left:
        gates = [strips[0]] + gates
        strips = [strips[0]] + strips
    if dummy_right:
        gates = gates + [strips[-1]]
        strips = strips + [strips[-1]]
    return {"strips": strips, "gates": gates, "w": width, "l": length}


# ROW SETS

def device(devices, cell, name, count=None, dummies=(True, True), parts=1):
    """Segment of one kit device's fingers, with nets and sizes from the netlist.

    Every mult copy and every nf finger is drawn as its own gate of width w / nf, or as parts
    gates of a part of that width each, which LVS merges back in parallel.
    """
    entry = devices[(cell, name)]
    drain, gate, source, _body = entry["nodes"]
    count = (count or entry["mult"] * entry["nf"]) * parts
    segment = fingers(source, drain, gate, count, dummies[0], dummies[1], entry["w"] / entry["nf"] / parts, entry["l"])
    segment["lvt"] = entry["model"].endswith("_lvt")
    return segment


def body_of(devices, cell, name):
    return devices[(cell, name)]["nodes"][3]


def split(total, rows):
    per_row = -(-total // rows)
    counts = []
    while total > 0:
        counts.append(min(per_row, total))
        total -= counts[-1]
    return counts


class RowSet:
    """Rows stacked bottom up and wired at their right end by one met1 column a net."""

    def __init__(self, lay, x0, y0, rows, pmos, lvt, body=None, gap=0.8, downward=True, stubs=(), one_well=True):
        self.lay = lay
        self.rows = []
        y = y0
        for segments in rows:
            row_lvt = lvt
            if isinstance(segments, tuple):
                segments, row_lvt = segments
            row = lay.row(x0, y, segments, pmos, row_lvt, body, stubs)
            self.rows.append(row)
            y = row["extent"][3] + gap
        if pmos and len(self.rows) > 1 and one_well:
            wells = [row["well"] for row in self.rows]
            lay.box(NWELL, wells[0][0], wells[0][1], max(w[2] for w in wells), wells[-1][3])
        self.left = min(row["extent"][0] for row in self.rows)
        self.right = max(row["right"] for row in self.rows)
        self.bottom = y0
        self.top = self.rows[-1]["extent"][3]
        self.nets = list(dict.fromkeys(net for row in self.rows for net, _ in row["tracks"]))
        self.stub_top = {}
        for row in self.rows:
            for net, x, top in row["stubs"]:
                self.stub_top[(net, x)] = max(top, self.stub_top.get((net, x), top))
        self.stub_x = {net: x for net, x in self.stub_top}
        self.column_x = {}
        self.place_columns(downward)

    def place_columns(self, downward):
        """Columns of nets used only by the rows nearest the channel sit beside those rows.

        A short row's tracks then stop at its own end instead of running beside the longer rows.
        """
        order = self.rows if downward else self.rows[::-1]
        reach = {}
        for index, row in enumerate(order):
            for net, _ in row["tracks"]:
                reach[net] = index
        x = -1e9
        previous = None
        for net in sorted((net for net in self.nets if net not in self.stub_x), key=lambda net: reach[net]):
            start = max(row["right"] for row in order[:reach[net] + 1]) + 0.5
            pitch = 2 * TRACK_PITCH if net in QUIET or previous in QUIET else TRACK_PITCH
            x = max(x + pitch, start)
            self.column_x[net] = x
            previous = net
        self.end = x + 0.2

    def wire(self, buses, skip=()):
        """Each net's column from its tracks to its bus, which is added to the bus's reach."""
        for net in self.nets:
            if net in skip:
                continue
            if net in self.stub_x:
                # a track of a stub net turns back to the stub instead of going to a column
                for row in self.rows:
                    for track_net, y in row["tracks"]:
                        if track_net == net:
                            self.lay.hline(MET2, self.stub_x[net], row["right"], y)
                            self.lay.via1(self.stub_x[net], y)
                continue
            x = self.column_x[net]
            ys = []
            for row in self.rows:
                for track_net, y in row["tracks"]:
                    if track_net != net:
                        continue
                    self.lay.hline(MET2, row["right"], x, y)
                    self.lay.via1(x, y)
                    ys.append(y)
            bus_y = buses.reach(net, x)
            self.lay.vline(MET1, x, min(ys + [bus_y]), max(ys + [bus_y]))
            self.lay.via1(x, bus_y)
        for (net, x), top in self.stub_top.items():
            bus_y = buses.reach(net, x)
            self.lay.vline(MET1, x, bus_y, top, width=STRIP_METAL)
            self.lay.via1(x, bus_y)


def measure(build):
    """Width of a row set drawn into a scratch cell, for placing it by its right end."""
    rowset = build(Layout("scratch"), 0.0)
    return rowset.end


class Channel:
    """Horizontal met2 buses, one track a net."""

    def __init__(self, lay, y0, nets):
        self.lay = lay
        self.y = {}
        y = y0 + TRACK / 2
        for index, net in enumerate(nets):
            if net in QUIET and index > 0:
                y += TRACK_PITCH
            self.y[net] = y
            y += TRACK_PITCH * (2 if net in QUIET else 1)
        self.xs = {net: [] for net in nets}
        self.top = y - TRACK / 2

    def reach(self, net, x):
        if net not in self.y:
            raise SystemExit(f"draw_core: net {net} has no bus in its channel")
        self.xs[net].append(x)
        return self.y[net]

    def draw(self, labels=()):
        for net, xs in self.xs.items():
            if not xs:
                continue
            self.lay.hline(MET2, min(xs), max(xs), self.y[net])
            if net in labels:
                self.lay.label(net, min(xs), self.y[net])


def riser(lay, x, channels, net):
    ys = [channel.reach(net, x) for channel in channels]
    lay.vline(MET1, x, min(ys), max(ys))
    for y in ys:
        lay.via1(x, y)


def place_clear(channel, below, above, candidates):
    """First x at which no column coming down meets a column coming up on another net."""
    for x0 in candidates:
        x0 = snap(x0)
        if all(abs(xa - xb) > TRACK + 0.15 or (net_a == net_b and abs(xa - xb) < 0.01)
               or channel.y[net_b] + TRACK + 0.15 < channel.y[net_a]
               for xa, net_a in above(x0) for xb, net_b in below):
            return x0
    raise SystemExit("draw_core: no place for a band clear of the columns below it")


# FLOORPLAN

# Nets that a MIM lands on sit next to each other, so one plate spans both buses.
STACK_NETS = ["trim0", "trim1", "trim2", "g1", "g2a", "g2", "g4a", "g4b", "f", "vrail", "va", "vss",
              "r", "m", "nf", "g4", "g4c"]
# hold is the outer bus beside vrail, so its MIM is divided by as little as possible
CORE_NETS = ["vb", "ready", "d1", "x", "h", "bias", "vss", "f", "vc", "g", "vrail", "hold"]
UNIT_SPACE = WELL_SPACE + 0.3
STACK = "stack_detector"
LEAKER = "n_detector"
QUIET = {"vb", "bias"}  # columns with an empty pitch each side, to cut the coupling of vb and the cascode bias
RESTORING = "restoring_detector"


def draw(devices):
    lay = Layout("detector_core")

    def unit(x, y, name, rows, switch=None, downward=True, one_well=True):
        body = body_of(devices, STACK, name)
        segments = [[device(devices, STACK, name, count)] for count in split(devices[(STACK, name)]["mult"], rows)]
        if switch:
            if body_of(devices, STACK, switch) != body:
                raise SystemExit(f"draw_core: {switch} does not share the well of {name}")
            segments.append([device(devices, STACK, switch, dummies=(False, False), parts=2)])
        return RowSet(lay, x, y, segments, pmos=True, lvt=True, body=body, downward=downward, one_well=one_well)

    def flipped(segment):
        return dict(segment, strips=segment["strips"][::-1], gates=segment["gates"][::-1])

    def single(cell, name, parts=1):
        return device(devices, cell, name, dummies=(False, False), parts=parts)

    def small(x, y, cell, name, lvt=True, parts=1, downward=True):
        return RowSet(lay, x, y, [[single(cell, name, parts)]], pmos=True, lvt=lvt,
                      body=body_of(devices, cell, name), downward=downward)

    # STACK, LOWER BAND
    # Each switch sits in the well of the first unit of the group it bypasses.
    lower = []
    x = 3.0
    for name, switch in (("xu1a", "xs1"), ("xu2a", "xs2"), ("xu2b", None), ("xu4a", "xs4"), ("xu4b", None)):
        rowset = unit(x, 0.0, name, 3, switch, downward=False)
        lower.append(rowset)
        x = rowset.end + UNIT_SPACE
    channel_stack = Channel(lay, max(rowset.top for rowset in lower) + 1.0, STACK_NETS)

    # STACK, UPPER BAND
    def upper_band(target, x0):
        nonlocal lay
        saved, lay = lay, target
        rowsets = []
        x = x0
        y = channel_stack.top + 1.0
        rowsets.append(small(x, y, STACK, "xmp2"))
        x = rowsets[-1].end + UNIT_SPACE
        # xmp1 must stay second, where the va route looks for it
        for name, rows in (("xmp1", 3), ("xf1", 2), ("xu4d", 3), ("xu4c", 3)):
            # MP1's well is va, so each row keeps a well of its own to cut va's capacitance to vss
            rowsets.append(unit(x, y, name, rows, one_well=(name != "xmp1")))
            x = rowsets[-1].end + UNIT_SPACE

        # RAMP COMPENSATION
        # The limiter takes a well of its own, the mirrors sit beside it.
        rowsets.append(unit(x, y, "xinl", 1))
        x = rowsets[-1].end + UNIT_SPACE
        rowsets.append(RowSet(lay, x, y, [[single(STACK, "xinr")], [single(STACK, "xinm")]], pmos=True, lvt=False,
                              body="vrail"))
        x = rowsets[-1].end + UNIT_SPACE
        rowsets.append(RowSet(lay, x, y, [([single(STACK, name), "tap"], False) for name in ("xfd", "xfs", "xfm")],
                              pmos=False, lvt=False, body="vss"))
        lay = saved
        return rowsets

    below = [(x, net) for rowset in lower for net, x in rowset.column_x.items()]
    upper_x = place_clear(channel_stack, below, lambda x0: [(x, net) for rowset in upper_band(Layout("scratch"), x0)
                                             for net, x in rowset.column_x.items()],
                          [3.0 + GRID * step for step in range(400)])
    upper = upper_band(lay, upper_x)
    for rowset in lower + upper:
        rowset.wire(channel_stack)
    stack_right = max(rowset.end for rowset in lower + upper)

    # CORE, LOWER BAND: NMOS IN ONE GUARD RING
    ring_bottom = max(rowset.top for rowset in upper) + 1.5
    y = ring_bottom + 1.0
    ring_left = 3.0
    x = ring_left + 1.0
    mn1 = devices[(LEAKER, "xmn1")]
    # a tap in the middle of each row keeps every finger within 15 um of one
    leaker_rows = []
    for count in split(mn1["mult"], 3):
        leaker_rows.append([device(devices, LEAKER, "xmn1", count // 2), "tap",
                            device(devices, LEAKER, "xmn1", count - count // 2), "tap"])
    leaker_rows[0] += [single(LEAKER, "xmnc", parts=2)]
    leaker_rows[2] += [single(LEAKER, "xmnrep")]
    leaker_set = RowSet(lay, x, y, leaker_rows, pmos=False, lvt=True, body="vss", downward=False)
    x = leaker_set.end + 1.0

    # MN2 and MH share their source x with a dummy at each end; MN2's drain vb is the row's right end.
    mn2, mh = devices[(LEAKER, "xmn2")], devices[(LEAKER, "xmh")]
    if (mn2["w"], mn2["l"]) != (mh["w"], mh["l"]):
        raise SystemExit("draw_core: xmn2 and xmh must match to share their diffusion")
    pair = {"strips": ["x", "x", "h", "x", "vb", "x", "x"], "gates": ["x", "va", "va", "va", "va", "x"],
            "w": mn2["w"] / 2, "l": mn2["l"]}
    # The holder's rows sit just below the pair, so hold's column up to the channel stays short.
    matched_rows = [
        ([device(devices, LEAKER, "xmn3", parts=6), "tap"], True),
        ([single(LEAKER, name) for name in ("xmhold", "xmkick", "xmpre")]
         + ["tap"], True),
        ([single(LEAKER, "xmndown"), single(LEAKER, "xmdb"), single(LEAKER, "xmgd"), "tap"], False),
        (["tap", pair, flipped(single(LEAKER, "xsh")), single(RESTORING, "xmnf"), "tap"], False),
    ]
    matched_set = RowSet(lay, x, y, matched_rows, pmos=False, lvt=True, body="vss", downward=False)
    ring_right = matched_set.end + 0.5
    ring_top = max(leaker_set.top, matched_set.top) + 1.0
    lay.ring(ring_left, ring_bottom, ring_right, ring_top)
    core_channel = Channel(lay, ring_top + 1.0, CORE_NETS)
    tie_x, tie_y = lay.ring_tie(ring_right - TAP_WIDTH / 2, ring_top - 0.6, 0, 0.6)
    lay.vline(MET1, tie_x, tie_y, core_channel.reach("vss", tie_x))
    lay.via1(tie_x, core_channel.y["vss"])

    # CORE, UPPER BAND: MIRROR, MP6 AND MPUP IN ONE WELL, MP5 IN ITS OWN
    # The mirror's fingers are one gate each: MPo has five with drain vb, MPr, the replica
    # and the bias copy one each.
    mirror = devices[(LEAKER, "xmpr")]
    for name in ("xmpo1", "xmpo2", "xmpo3", "xmpo4", "xmpo5", "xmprep", "xmpb"):
        if (devices[(LEAKER, name)]["w"], devices[(LEAKER, name)]["l"]) != (mirror["w"], mirror["l"]):
            raise SystemExit(f"draw_core: {name} is not sized as xmpr, so it cannot share the mirror rows")

    def run(strips, gates):
        return {"strips": strips, "gates": gates, "w": mirror["w"], "l": mirror["l"]}

    # MPo's drains share one x in three rows, so a single met1 stub carries vb down to its bus.
    mirror_rows = [
        [run(["vrail", "vb", "vrail"], ["g", "g"]), single(RESTORING, "xmp6")],
        [run(["vrail", "vb", "vrail"], ["g", "g"])],
        [run(["vrail", "vb"], ["g"]), single(LEAKER, "xmpb")],
        [run(["ready", "vrail", "g", "g"], ["g", "g", "g"]), single(LEAKER, "xmpup")],
    ]

    def mirror_set(lay_target, x0):
        return RowSet(lay_target, x0, core_channel.top + 1.0, mirror_rows, pmos=True, lvt=True, body="vrail",
                      stubs=("vb",))

    def follower_set(lay_target, x0):
        return RowSet(lay_target, x0, core_channel.top + 1.0, [[single(RESTORING, "xmp5")]], pmos=True,
                      lvt=True, body="vc")

    # Columns of the two bands cross the channel, so a column above may not share x with
    # a column below of another net. The mirror's vb column is first tried over MN2's.
    below = [(x, net) for rowset in (leaker_set, matched_set) for net, x in rowset.column_x.items() if net != "va"]
    below.append((tie_x, "vss"))
    mirror_width = measure(mirror_set)
    follower_width = measure(follower_set)

    def above(x0):
        scratch = mirror_set(Layout("scratch"), 0.0)
        columns = [(x0 + x, net) for net, x in scratch.column_x.items()]
        columns += [(x0 + x, net) for net, x in scratch.stub_top]
        start = x0 - UNIT_SPACE - follower_width
        return columns + [(start + x, net) for net, x in follower_set(Layout("scratch"), 0.0).column_x.items()]

    aligned = matched_set.column_x["vb"] - max(x for _net, x in mirror_set(Layout("scratch"), 0.0).stub_top)
    mirror_x = place_clear(core_channel, below, above,
                           [aligned + GRID * step * sign for step in range(2000) for sign in (1, -1)])
    follower = follower_set(lay, mirror_x - UNIT_SPACE - follower_width)
    mirror_rowset = mirror_set(lay, mirror_x)
    for rowset in (leaker_set, mirror_rowset, follower):
        rowset.wire(core_channel)
    matched_set.wire(core_channel, skip=("va",))
    for index, net in enumerate(("vrail", "vss", "f")):
        riser(lay, 0.4 + TRACK_PITCH * index, (channel_stack, core_channel), net)

    # VA BY MET3
    # va goes from the top of MP1's column straight to the gates of MN2 and MH in met3, which
    # has the least capacitance to the substrate, instead of round the core channel.
    mp1_set = upper[1]
    va_x = mp1_set.column_x["va"]
    va_low = max(y for row in mp1_set.rows for net, y in row["tracks"] if net == "va")
    va_top = matched_set.rows[-1]["gate_y"]["va"]
    gate_x = matched_set.rows[-1]["gate_start"]["va"]
    lay.via2(va_x, va_low)
    lay.vline(MET3, va_x, va_low, va_top, width=0.4)
    lay.hline(MET3, va_x, gate_x - 1.0, va_top, width=0.4)
    lay.hline(MET2, gate_x - 1.0, gate_x, va_top)
    lay.via2(gate_x - 1.0, va_top)

    # CAPACITORS
    # The ramp capacitors sit over the stack and land on its channel. The holder's
    # sits at the right end of the core channel, just past the mirror's hold column, so hold
    # keeps a short bus.
    x_next = 4.0
    for name in ("xcr", "xcf"):
        ramp = devices[(STACK, name)]
        top_net, bottom_net = ramp["nodes"]
        y0 = (channel_stack.y[top_net] + channel_stack.y[bottom_net]) / 2 - ramp["l"] / 2
        top_x, bottom_x = lay.mim(x_next, y0, ramp["w"], ramp["l"], channel_stack.y[top_net], channel_stack.y[bottom_net])
        channel_stack.reach(top_net, top_x)
        channel_stack.reach(bottom_net, bottom_x)
        x_next = top_x + 2.0
    for cell, name, channel in ((LEAKER, "xchold", core_channel),):
        capacitor = devices[(cell, name)]
        top_net, bottom_net = capacitor["nodes"]
        low, high = sorted((channel.y[top_net], channel.y[bottom_net]))
        if high - low > capacitor["l"] - 1.0:
            raise SystemExit(f"draw_core: {name} is too short to reach both of its buses")
        if name == "xchold":
            x_next = mirror_rowset.column_x["hold"] + TRACK_PITCH - capacitor["w"] - 2.0
        y0 = (low + high) / 2 - capacitor["l"] / 2
        top_x, bottom_x = lay.mim(x_next, y0, capacitor["w"], capacitor["l"], channel.y[top_net], channel.y[bottom_net])
        channel.reach(top_net, top_x)
        channel.reach(bottom_net, bottom_x)
        x_next = top_x + 2.0

    return lay, (channel_stack, core_channel), lower + upper + [leaker_set, matched_set, mirror_rowset, follower]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", default="build/gds/detector_core.gds")
    args = parser.parse_args()

    devices = read_cells(args.cells)
    lay, (channel_stack, channel_core), _rowsets = draw(devices)
    channel_stack.draw(("vrail", "vss", "trim0", "trim1", "trim2", "va"))
    channel_core.draw(("vc", "vb"))

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    library.add(lay.cell)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
