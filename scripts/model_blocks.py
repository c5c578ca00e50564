"""Block runs of the detector core that give the Verilog-A model its parameters."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveforms  # noqa: E402
from block_sim import KIT_CELLS, SPICE_INIT  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

CORE_PORTS = "vrail trim2 trim1 trim0 vc vss"
RAIL_REF_V = 0.8
# At sf C switches 0.43 V under the rail, so at a 0.6 V rail vb was held at 0.17 V and MN2 could
# not out-sink MPo at any va.
B_RAILS_V = (0.7, 0.85, 1.0)
STEP_V = 0.5e-3


# NETLIST

def open_core(netlist_text):
    """The cells with detector_core's va and vb brought out as ports, so block runs can drive or hold them."""
    pattern = re.compile(rf"^(\.subckt\s+detector_core\s+{CORE_PORTS})\s*$", re.I | re.M)
    opened, count = pattern.subn(r"\1 va vb", netlist_text)
    if count != 1:
        raise MeasurementError(f"the netlist has {count} lines '.subckt detector_core {CORE_PORTS}', not one")
    return opened


def core_lines(netlist_text):
    """The words of each line inside the detector_core subcircuit."""
    inside = False
    for line in netlist_text.split("\n"):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "detector_core"
        elif words[0] == ".ends":
            inside = False
        elif inside:
            yield words


def mim_lines(netlist_text, node_a="va", node_b="vrail"):
    """MIM capacitors of detector_core between two of its nets, as (width, length) in um."""
    found = []
    for words in core_lines(netlist_text):
        if any("cap_mim_m3_1" in word for word in words) and {words[1], words[2]} == {node_a, node_b}:
            params = dict(re.findall(r"(\w+)=([^\s]+)", " ".join(words)))
            found.append((float(params["w"]), float(params["l"])))
    return found


def wire_capacitance(netlist_text, node_a, node_b):
    """Extracted wiring capacitance between two nets of detector_core, in F (zero on a schematic)."""
    return sum(spice_number(words[3]) for words in core_lines(netlist_text)
               if words[0].startswith("c") and len(words) >= 4 and {words[1], words[2]} == {node_a, node_b})


def transistors(netlist_text):
    """MOS devices of detector_core as (drain, gate, source, model, W/L times m)."""
    found = []
    for words in core_lines(netlist_text):
        if not words[0].startswith("x") or len(words) < 6 or "fet" not in words[5]:
            continue
        params = dict(re.findall(r"(\w+)=([^\s]+)", " ".join(words[6:])))
        if "w" not in params or "l" not in params:
            raise MeasurementError(f"{words[0]} has no w or l")
        count = spice_number(params.get("m", "1"))
        found.append((words[1], words[2], words[3], words[5], count * spice_number(params["w"]) / spice_number(params["l"])))
    return found


def only(nodes, what):
    if len(nodes) != 1:
        raise MeasurementError(f"the core has {len(nodes)} {what}, not one: {sorted(nodes)}")
    return nodes.pop()


def compensation_netlist(netlist_text):
    """The ramp compensation's mirrors as drawn: each limiter's W/L over MP1's, the share of each MIM's
    current that its copy carries, and the plate nets of the rising and falling MIMs.

    MP1 is the lvt PMOS at V_GS = 0 from va to vss. The rising limiter is the one from its mirror's
    output into va, the falling limiter the one from va into its mirror's output.
    """
    devices = transistors(netlist_text)
    lvt = [device for device in devices if "pfet_01v8_lvt" in device[3] and device[0] != device[2]]
    leaker = sum(ratio for drain, gate, source, _, ratio in lvt if gate == "va" and {drain, source} == {"va", "vss"})
    if leaker <= 0:
        raise MeasurementError("the core has no MP1 (lvt PMOS from va to vss with its gate at va)")

    rising_out = only({gate for drain, gate, source, _, _ in lvt
                       if "va" in (drain, source) and gate in (drain, source) and gate != "va"}, "rising limiters")
    falling_out = only({({drain, source} - {"va"}).pop() for drain, gate, source, _, _ in lvt
                        if gate == "va" and "va" in (drain, source) and not {drain, source} & {"vss"}}
                       - {"va"}, "falling limiters")
    limit_rise = sum(ratio for drain, gate, source, _, ratio in lvt
                     if gate == rising_out and {drain, source} == {"va", rising_out}) / leaker
    limit_fall = sum(ratio for drain, gate, source, _, ratio in lvt
                     if gate == "va" and {drain, source} == {"va", falling_out}) / leaker

    pmos = [device for device in devices if "pfet" in device[3] and "lvt" not in device[3]]
    copies = [device for device in pmos if rising_out in (device[0], device[2]) and "vrail" in (device[0], device[2])]
    plate_rise = only({device[1] for device in copies}, "rising mirror gates")
    diode = sum(ratio for drain, gate, source, _, ratio in pmos
                if gate == plate_rise and {drain, source} == {plate_rise, "vrail"})
    if diode <= 0:
        raise MeasurementError(f"the rising mirror has no diode on {plate_rise}")
    share_rise = sum(device[4] for device in copies) / diode

    nmos = [device for device in devices if "nfet" in device[3]]
    copies = [device for device in nmos if falling_out in (device[0], device[2]) and device[1] == "vss"]
    plate_fall = only({({device[0], device[2]} - {falling_out}).pop() for device in copies}, "falling mirror sources")
    sharing = sum(ratio for drain, gate, source, _, ratio in nmos
                  if gate == "vss" and plate_fall in (drain, source) and drain != source)
    share_fall = sum(device[4] for device in copies) / sharing

    return {"limit_rise": limit_rise, "limit_fall": limit_fall, "share_rise": share_rise, "share_fall": share_fall,
            "plate_rise": plate_rise, "plate_fall": plate_fall}


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word.lower())
    if not match:
        raise MeasurementError(f"'{word}' is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


# DECKS

def code_bits(code):
    return code >> 2 & 1, code >> 1 & 1, code & 1


def core(name, rail, code, va=None, vb=None, vc=None, buffer=True):
    """One detector core on its own nets; va, vb and vc are held by a source where a value is given."""
    lines = []
    pins = []
    for bit, pin in zip(code_bits(code), ("t2", "t1", "t0")):
        lines += [f"e{pin}_{name} d{pin}_{name} 0 {rail} 0 {bit}", f"r{pin}_{name} d{pin}_{name} {pin}_{name} 10k"]
        pins.append(f"{pin}_{name}")
    lines.append(f"x{name} {rail} {' '.join(pins)} vc_{name} 0 va_{name} vb_{name} detector_core")
    for node, drive in (("va", va), ("vb", vb), ("vc", vc)):
        if drive is not None:
            lines.append(f"v{node}_{name} {node}_{name} 0 {drive}" if not drive.startswith("e ")
                         else f"e{node}_{name} {node}_{name} 0 {drive[2:]}")
    if buffer:
        lines += [f"xbuf_{name} {rail} vc_{name} out_{name} 0 output_buffer",
                  f"xload_{name} out_{name} 0 0 {rail} {rail} load_{name} sky130_fd_sc_hd__inv_1",
                  f"cwire_{name} out_{name} 0 20f"]
    return lines


def deck(title, header, netlist, temp, body, control):
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{KIT_CELLS}"',
                      f".temp {temp}", *body, ".option method=gear", ".control", "set wr_singlescale",
                      "set wr_vecnames", *control, ".endc", ".end", ""])


def simulate(folder, name, text, timeout=3600):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n")
              if re.match(r"\s*(Error|.*simulation\(s\) aborted|.*Timestep too small|.*singular matrix)", line, re.I)]
    if done.returncode or errors:
        raise MeasurementError(f"ngspice failed on {path}: {errors[0] if errors else f'exit code {done.returncode}'}")
    return log


# STAGE C ALONE: vc against vb

def stage_c_deck(header, netlist, temp):
    body = ["vrail rail 0 {}".format(RAIL_REF_V), "vsweep sweep 0 0",
            *core("c", "rail", 4, va="0", vb="e sweep 0 1")]
    control = [f"dc vsweep {RAIL_REF_V - 0.5:.3f} {RAIL_REF_V - 0.2:.3f} 2m", "wrdata stage_c.dat v(sweep) v(vc_c)"]
    return deck("Stage C alone: vc against vb", header, netlist, temp, body, control)


def threshold_c(vb, vc, rail=RAIL_REF_V):
    """vrail - vb at which vc crosses half the rail, with vb rising (vc falling)."""
    positions, _ = waveforms.crossings(vc - rail / 2)
    if len(positions) != 1:
        raise MeasurementError(f"vc crosses half the rail {len(positions)} times in the vb sweep, not once")
    return rail - float(waveforms.at(vb, positions)[0])


# STAGE B ALONE: the current into vb held at C's switching level, against va

def stage_b_deck(header, netlist, temp, switch_c):
    body = ["vsweep sweep 0 0"]
    for index, rail in enumerate(B_RAILS_V):
        body.append(f"vrail{index} rail{index} 0 {rail}")
        body += core(f"b{index}", f"rail{index}", 4, va="e sweep 0 1", vb=f"{rail - switch_c:.6f}", vc="0", buffer=False)
    body += core("bhigh", "rail1", 4, va="e sweep 0 1", vb=f"{B_RAILS_V[1] - switch_c:.6f}", vc="e rail1 0 1", buffer=False)
    names = [f"i(vvb_b{index})" for index in range(len(B_RAILS_V))] + ["i(vvb_bhigh)"]
    control = ["dc vsweep 0.2 0.75 5m", f"wrdata stage_b.dat v(sweep) {' '.join(names)}"]
    return deck("Stage B alone: vb held at C's switching level, va swept", header, netlist, temp, body, control)


def exponential_fit(x, current, floor):
    """Fits current = floor * (exp((x - x0) / swing) - 1) where it lies between -0.5 and 4 floors.

    Returns (x0, swing). floor is the current far below x0, taken as positive.
    """
    x, current = np.asarray(x, float), np.asarray(current, float)
    if floor <= 0:
        raise MeasurementError(f"the current below the threshold is {floor:g} A, not positive")
    ratio = current / floor + 1
    mask = (ratio > 0.5) & (ratio < 5)
    if mask.sum() < 5:
        raise MeasurementError(f"only {int(mask.sum())} points lie on the exponential, fewer than 5")
    slope, intercept = np.polyfit(x[mask], np.log(ratio[mask]), 1)
    if slope <= 0:
        raise MeasurementError("the current does not grow along the sweep")
    return -intercept / slope, 1 / slope


def pull_down(source_current):
    """MN2 and MN3's current less MPo's from the current into the vb source, and MPo's current far below V_B."""
    # MPo pushes its current into the source and MN2 draws from it, so the source reads I_P - I_N
    net = -np.asarray(source_current, float)
    return net, -float(net[0])


def balance(va, net):
    """va at which MN2 and MN3 first sink exactly MPo's current."""
    positions, directions = waveforms.crossings(net)
    if len(positions) != 1 or directions[0] < 0:
        raise MeasurementError(f"MN2 and MN3 balance MPo {len(positions)} times along the va sweep, not once")
    return float(waveforms.at(va, positions)[0])


def stage_b_figures(va, rails, currents_low, current_high):
    """V_B against the rail with vc low, and the swing, mirror current and MH ratio at the middle rail."""
    thresholds = [balance(va, pull_down(low)[0]) for low in currents_low]
    middle = len(rails) // 2
    net, floor = pull_down(currents_low[middle])
    threshold = thresholds[middle]
    swing = exponential_fit(va, net, floor)[1]
    threshold_fall = balance(va, pull_down(current_high)[0])
    curve, slope, _ = np.polyfit(np.asarray(rails) - rails[middle], thresholds, 2)
    return {"threshold_b": threshold, "threshold_b_rail": float(slope), "threshold_b_rail2": float(curve),
            "rail_ref": rails[middle], "swing_b": swing, "mirror_current": floor,
            "hysteresis_ratio": float(np.exp((threshold - threshold_fall) / swing)), "thresholds": thresholds}


# STAGE A ALONE: the stack's current into va held at V_B, against the rail

A_CODES = (0, 1, 2, 4, 7)
A_SPAN_V = 0.55
DIBL_STEP_V = 0.1


def stage_a_deck(header, netlist, temp, threshold_b):
    """Codes of A_CODES with va at V_B, and code 000 with va 0.1 V either side for MP1's DIBL; B and C held off."""
    body = ["vsweep sweep 0 0"]
    cores = [(f"a{code}", code, threshold_b) for code in A_CODES]
    cores += [("alow", 0, threshold_b - DIBL_STEP_V), ("ahigh", 0, threshold_b + DIBL_STEP_V)]
    for name, code, level in cores:
        body.append(f"voff_{name} rail_{name} sweep {level:.6f}")
        body += core(name, f"rail_{name}", code, va=f"{level:.6f}", vb=f"e rail_{name} 0 1", vc="0", buffer=False)
    names = [f"i(vva_{name})" for name, _, _ in cores]
    control = [f"dc vsweep 0 {A_SPAN_V} 8m", f"wrdata stage_a.dat v(sweep) {' '.join(names)}"]
    return deck("Stage A alone: va held at V_B, rail swept above it", header, netlist, temp, body, control)


def forward(x):
    x = np.asarray(x, float)
    return np.where(x >= 0, 1 - np.exp(-np.minimum(x, 50)), x)


def stack_fit(drop, source_current, thermal):
    """Leaker current, drop and slope of the stack from the current into va's source against vrail - va.

    The source takes the stack's current and supplies MP1's, so it reads I_A (exp((x - D) / s) f(x) - 1):
    D is where it reads zero, and s comes from its logarithmic slope there.
    """
    drop, current = np.asarray(drop, float), np.asarray(source_current, float)
    leak = -float(current[0])
    if leak <= 0:
        raise MeasurementError(f"va's source reads {current[0]:g} A with the stack off, so MP1 does not leak")
    positions, directions = waveforms.crossings(current)
    if len(positions) != 1 or directions[0] < 0:
        raise MeasurementError(f"the stack's current equals MP1's {len(positions)} times along the sweep, not once")
    zero = float(waveforms.at(drop, positions)[0])
    ratio = (current / leak + 1) / np.maximum(forward(drop / thermal), 1e-9)
    mask = (current / leak + 1 > 0.5) & (current / leak + 1 < 2) & (drop > 2 * thermal)
    if mask.sum() < 3:
        raise MeasurementError(f"only {int(mask.sum())} points lie near the stack's balance, fewer than 3")
    slope = np.polyfit(drop[mask], np.log(ratio[mask]), 1)[0]
    if slope <= 0:
        raise MeasurementError("the stack's current does not grow with the rail")
    # the model's drop sits where its exponential alone would carry I_A, so that with f(x) it balances at the zero
    drop_model = zero + math.log(float(forward(zero / thermal))) / slope
    return {"leak_a": leak, "drop": drop_model, "balance": zero, "slope": 1 / slope}


def stage_a_figures(drop, currents, thermal):
    """Per code drop and slope, MP1's current at V_B and its DIBL, from the stage A sweep's columns."""
    fits = {code: stack_fit(drop, current, thermal) for code, current in zip(A_CODES, currents)}
    low = -float(currents[len(A_CODES)][0])
    high = -float(currents[len(A_CODES) + 1][0])
    if low <= 0 or high <= 0:
        raise MeasurementError("MP1 does not leak at V_B - 0.1 V or V_B + 0.1 V")
    return {"codes": fits, "leak_a": fits[0]["leak_a"], "dibl_a": float(np.log(high / low) / (2 * DIBL_STEP_V))}


# NODE CAPACITANCE

AC_HZ = 1e3


def capacitance_deck(header, netlist, temp, switch_c, mim):
    """va, vb and vc each held at its level before the trip with 1 V of ac, and the MIM capacitors alone."""
    rail = RAIL_REF_V
    body = [f"vrail rail 0 {rail}"]
    body += core("cb", "rail", 4, va="0", vb=f"dc {rail - 0.1:.4f} ac 1", vc="0")
    body += core("cc", "rail", 4, va="0", vb="e rail 0 1", vc=f"dc {rail / 2:.4f} ac 1", buffer=True)
    body += core("ci", "rail", 4, va="0", vb=f"{rail - switch_c:.6f}", vc="0", buffer=False)
    for index, (width, length) in enumerate(mim):
        body += [f"vmim{index} mim{index} 0 dc 0 ac 1", f"xmim{index} mim{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}"]
    probes = ["i(vvb_cb)", "i(vvc_cc)"] + [f"i(vmim{index})" for index in range(len(mim))]
    # vb at C's switching level, and vc held at vss so only MP6 conducts
    control = ["op", "let current_c = i(vvc_ci)", "print current_c"]
    control += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"] + [f"let c{index} = imag({probe}) / (2 * pi * {AC_HZ:g})"
                                                    for index, probe in enumerate(probes)]
    control += [f"print {' '.join(f'c{index}' for index in range(len(probes)))}"]
    return deck("Node capacitances of vb and vc, and the MIMs of va and the compensation", header, netlist, temp, body, control), len(probes)


def printed(log, name):
    match = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
    if len(match) != 1:
        raise MeasurementError(f"the log prints {name} {len(match)} times, not once")
    return spice_number(match[0])


# RAMPS OF A ALONE AND OF B AND C ALONE

RAMP_TOP_V = 1.3
LAG_CODES = A_CODES


def ramp_lines(slope):
    """The corner's rail ramp through 100 ohm, up to RAMP_TOP_V, with the step capped in rail volts."""
    rise = RAMP_TOP_V / (slope * 1e3)
    step = STEP_V / (slope * 1e3)
    return [f"vramp ramp 0 pwl(0 0 {rise:.6g} {RAMP_TOP_V})", "rsource ramp rail 100"], f"tran {step:.6g} {rise:.6g} 0 {step:.6g}"


def ramp_deck(header, netlist, temp, slope, drops):
    """A at codes 0 and 7 with B held off, and B and C fed with va = vrail - drop(code), on one ramp."""
    lines, tran = ramp_lines(slope)
    body = list(lines)
    probes = ["v(rail)"]
    for code in LAG_CODES:
        body += core(f"a{code}", "rail", code, vb="e rail 0 1", vc="0", buffer=False)
        body += [f"vdrop{code} rail q{code} {drops[code]:.6f}"]
        body += core(f"b{code}", "rail", 4, va=f"e q{code} 0 1")
        probes += [f"v(va_a{code})", f"v(va_b{code})", f"v(vc_b{code})"]
    control = [tran, f"wrdata ramps.dat {' '.join(probes)}"]
    return deck("Stage A alone and stages B and C alone on the corner's ramp", header, netlist, temp, body, control)


def first_rise(signal, level):
    """Fractional position of the first upward crossing of level, from a start below it."""
    positions, directions = waveforms.crossings(np.asarray(signal) - level)
    rising = positions[directions > 0]
    if not len(rising):
        raise MeasurementError("the signal never rises through its level")
    return float(rising[0])


def stack_crossing(rail, va, threshold):
    """Rail at which va first reaches V_B (a function of the rail) on a rising ramp."""
    rail, va = np.asarray(rail), np.asarray(va)
    return float(waveforms.at(rail, first_rise(va - threshold(rail), 0.0)))


def release_crossing(rail, va, vc, start=0.3):
    """Rail and va at vc's first rise through half the rail with the rail above start."""
    rail, va, vc = np.asarray(rail), np.asarray(va), np.asarray(vc)
    signal = np.where(rail > start, vc - rail / 2, -1.0)
    position = first_rise(signal, 0.0)
    return float(waveforms.at(rail, position)), float(waveforms.at(va, position))
