"""Block runs of the detector core that give the Verilog-A model its parameters.

Every deck holds one copy of the core. ngspice solves all the copies of a deck as one circuit, so
copies side by side cost far more than the same runs one after the other: seven copies of stage A
in one DC sweep took 66 s where one copy takes 2 s. A deck with several runs changes the rail, the
held nodes and the trim pins of its one copy by alter between them.
"""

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
CODES = tuple(range(8))
# C's switching level and B's threshold are measured at these rails, which span the DC triggers of
# every code at the CI corners at 0 C and 70 C (0.55 to 1.14 V), and the middle one is the reference.
# A parabola through three rails is within 0.1 mV of B's threshold at 0.7 and 1.0 V, and within 3.5 mV
# of C's switching level, which moves B's trip by a thirtieth of that.
LEVEL_RAILS_V = (0.55, 0.85, 1.15)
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
            if "w" not in params or "l" not in params:
                raise MeasurementError(f"{words[0]} has no w or l")
            found.append((spice_number(params["w"]), spice_number(params["l"])))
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


def at_most_one(nodes, what):
    """The one node of a set, or None where the part is not drawn; two or more fail."""
    if len(nodes) > 1:
        raise MeasurementError(f"the core has {len(nodes)} {what}, not one: {sorted(nodes)}")
    return nodes.pop() if nodes else None


UNLIMITED = 1e3  # limiter share of a copy drawn without a limiter


def compensation_netlist(netlist_text):
    """The ramp compensation's mirrors as drawn: each limiter's W/L over MP1's, the share of each MIM's
    current that its copy carries, and the plate nets of the rising and falling MIMs.

    MP1 is the lvt PMOS at V_GS = 0 from va to vss. The rising limiter is the one from its mirror's
    output into va, the falling limiter the one from va into its mirror's output. A mirror that is not
    drawn, or drawn without its limiter, copy or diode, has a share of zero and no plate (None), so its
    term in the model is zero; two limiters or two plates for one mirror fail.
    """
    devices = transistors(netlist_text)
    lvt = [device for device in devices if "pfet_01v8_lvt" in device[3] and device[0] != device[2]]
    leaker = sum(ratio for drain, gate, source, _, ratio in lvt if gate == "va" and {drain, source} == {"va", "vss"})
    if leaker <= 0:
        raise MeasurementError("the core has no MP1 (lvt PMOS from va to vss with its gate at va)")
    mirrors = {"limit_rise": 0.0, "limit_fall": 0.0, "share_rise": 0.0, "share_fall": 0.0,
               "plate_rise": None, "plate_fall": None}

    rising_out = at_most_one({gate for drain, gate, source, _, _ in lvt
                              if "va" in (drain, source) and gate in (drain, source) and gate != "va"},
                             "rising limiters")
    if rising_out is not None:
        mirrors["limit_rise"] = sum(ratio for drain, gate, source, _, ratio in lvt
                                    if gate == rising_out and {drain, source} == {"va", rising_out}) / leaker
        pmos = [device for device in devices if "pfet" in device[3] and "lvt" not in device[3]]
        copies = [device for device in pmos
                  if rising_out in (device[0], device[2]) and "vrail" in (device[0], device[2])]
        plate = at_most_one({device[1] for device in copies}, "rising mirror gates")
        diode = sum(ratio for drain, gate, source, _, ratio in pmos
                    if plate is not None and gate == plate and {drain, source} == {plate, "vrail"})
        if diode > 0:
            mirrors["plate_rise"] = plate
            mirrors["share_rise"] = sum(device[4] for device in copies) / diode

    falling_out = at_most_one({({drain, source} - {"va"}).pop() for drain, gate, source, _, _ in lvt
                               if gate == "va" and "va" in (drain, source) and not {drain, source} & {"vss"}}
                              - {"va"}, "falling limiters")
    if falling_out is not None:
        mirrors["limit_fall"] = sum(ratio for drain, gate, source, _, ratio in lvt
                                    if gate == "va" and {drain, source} == {"va", falling_out}) / leaker
    elif any("va" in (device[0], device[2]) and device[1] == "vss" and "vss" not in (device[0], device[2])
             for device in devices if "nfet" in device[3]):
        # a falling copy straight on va has no limiter, so its limit is set far above any S·C it carries
        falling_out = "va"
        mirrors["limit_fall"] = UNLIMITED
    if falling_out is not None:
        nmos = [device for device in devices if "nfet" in device[3]]
        copies = [device for device in nmos if falling_out in (device[0], device[2]) and device[1] == "vss"]
        plate = at_most_one({({device[0], device[2]} - {falling_out}).pop() for device in copies},
                            "falling mirror sources")
        if plate is not None:
            sharing = sum(ratio for drain, gate, source, _, ratio in nmos
                          if gate == "vss" and plate in (drain, source) and drain != source)
            mirrors["plate_fall"] = plate
            mirrors["share_fall"] = sum(device[4] for device in copies) / sharing
    return mirrors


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
    """One detector core on its own nets; va, vb and vc are held by a source where a value is given.

    Each trim pin follows the rail times its bit through 10 kohm (e{pin}_{name}, whose gain alter may
    change), and a drive "e ..." is a VCVS with those words.
    """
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


def set_code(name, code):
    """Control lines that put a core's trim pins at a code."""
    return [f"alter e{pin}_{name} gain = {bit}" for bit, pin in zip(code_bits(code), ("t2", "t1", "t0"))]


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


def level_fit(rails, values, reference):
    """A level against the rail as value + per_v (rail - reference) + per_v2 (rail - reference)^2."""
    if len(rails) != len(values) or len(rails) < 3:
        raise MeasurementError(f"{len(values)} levels at {len(rails)} rails, not three or more at each")
    curve, slope, value = np.polyfit(np.asarray(rails, float) - reference, np.asarray(values, float), 2)
    return float(value), float(slope), float(curve)


def polynomial(terms, reference):
    """The level of level_fit's terms as a function of the rail."""
    value, slope, curve = terms
    return lambda rail: value + slope * (rail - reference) + curve * (rail - reference) ** 2


# STAGE C ALONE: vc against vrail - vb, at each rail of LEVEL_RAILS_V

# vrail - vb at C's switching level lies between these shares of the rail at every corner (0.3 to 0.6)
C_SPAN = (0.2, 0.75)
C_STEP_V = 8e-3


def stage_c_deck(header, netlist, temp, rails=LEVEL_RAILS_V):
    """vb follows the rail less the sweep, so the sweep is MP6's V_SG; one run at each rail."""
    body = [f"vrail rail 0 {rails[0]}", "vsweep sweep 0 0", *core("c", "rail", 4, va="0", vb="e rail sweep 1")]
    control = []
    for index, rail in enumerate(rails):
        control += [f"alter vrail dc = {rail:.4f}",
                    f"dc vsweep {C_SPAN[0] * rail:.4f} {C_SPAN[1] * rail:.4f} {C_STEP_V * 1e3:g}m",
                    f"wrdata stage_c_{index}.dat v(sweep) v(vc_c)"]
    return deck("Stage C alone: vc against vrail - vb at each rail", header, netlist, temp, body, control)


def threshold_c(lift, vc, rail):
    """vrail - vb at which vc rises through half the rail, from a sweep of vrail - vb upward."""
    positions, _ = waveforms.crossings(np.asarray(vc) - rail / 2)
    if len(positions) != 1:
        raise MeasurementError(f"vc crosses half the rail {len(positions)} times in the sweep at {rail} V, not once")
    return float(waveforms.at(lift, positions)[0])


# STAGE B ALONE: the current into vb held at C's switching level, against va

B_SPAN_V = (0.2, 0.75)
B_STEP_V = 10e-3


def stage_b_runs(rails, switch_c):
    """(name, rail, vb, vc) of each stage B run: vb at C's switching level of each rail with vc low, at
    half of it below the rail at the middle rail (B's threshold against vb), and with vc high there."""
    middle = rails[len(rails) // 2]
    runs = [(f"stage_b_{index}", rail, rail - switch_c(rail), 0.0) for index, rail in enumerate(rails)]
    runs += [("stage_b_half", middle, middle - switch_c(middle) / 2, 0.0),
             ("stage_b_high", middle, middle - switch_c(middle), middle)]
    return runs


def stage_b_deck(header, netlist, temp, runs, span=B_SPAN_V):
    """The current into vb held by a source, against va over span, for each (name, rail, vb, vc) of runs."""
    body = [f"vrail rail 0 {runs[0][1]}", "vsweep sweep 0 0",
            *core("b", "rail", 4, va="e sweep 0 1", vb=f"{runs[0][2]:.6f}", vc="0", buffer=False)]
    control = []
    for name, rail, vb, vc in runs:
        control += [f"alter vrail dc = {rail:.4f}", f"alter vvb_b dc = {vb:.6f}", f"alter vvc_b dc = {vc:.4f}",
                    f"dc vsweep {span[0]:.4f} {span[1]:.4f} {B_STEP_V * 1e3:g}m", f"wrdata {name}.dat v(sweep) i(vvb_b)"]
    return deck("Stage B alone: vb held at C's switching level, va swept", header, netlist, temp, body, control)


def log_crossing(x, ratio):
    """x where a positive ratio that grows about exponentially passes 1, by linear interpolation of its log."""
    x, ratio = np.asarray(x, float), np.asarray(ratio, float)
    above = ratio > 1
    index = np.flatnonzero(~above[:-1] & above[1:])
    if len(index) != 1 or len(np.flatnonzero(above[:-1] & ~above[1:])):
        raise MeasurementError(f"the ratio passes 1 upward {len(index)} times and does not stay above it")
    low, high = ratio[index[0]], ratio[index[0] + 1]
    if low <= 0:
        # the last point below is not on the exponential yet: interpolate linearly
        return float(x[index[0]] + (1 - low) / (high - low) * (x[index[0] + 1] - x[index[0]]))
    fraction = -math.log(low) / (math.log(high) - math.log(low))
    return float(x[index[0]] + fraction * (x[index[0] + 1] - x[index[0]]))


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
    """va at which MN2 and MN3 first sink exactly MPo's current (net passes zero upward once)."""
    floor = -float(np.asarray(net, float)[0])
    if floor <= 0:
        raise MeasurementError(f"MPo's current below the threshold is {floor:g} A, not positive")
    try:
        return log_crossing(va, np.asarray(net, float) / floor + 1)
    except MeasurementError as error:
        raise MeasurementError(f"MN2 and MN3 do not balance MPo once along the va sweep: {error}") from None


def stage_b_figures(va, rails, currents_low, current_half, current_high, switch_c):
    """V_B against the rail with vc low and vb at C's switching level, its change with vb, and the swing,
    mirror current and MH ratio at the middle rail."""
    thresholds = [balance(va, pull_down(low)[0]) for low in currents_low]
    middle = len(rails) // 2
    net, floor = pull_down(currents_low[middle])
    threshold = thresholds[middle]
    swing = exponential_fit(va, net, floor)[1]
    threshold_half = balance(va, pull_down(current_half)[0])
    threshold_fall = balance(va, pull_down(current_high)[0])
    value, slope, curve = level_fit(rails, thresholds, rails[middle])
    return {"threshold_b": value, "threshold_b_rail": slope, "threshold_b_rail2": curve,
            "threshold_b_vb": (threshold - threshold_half) / (switch_c(rails[middle]) / 2),
            "rail_ref": rails[middle], "swing_b": swing, "mirror_current": floor,
            "hysteresis_ratio": float(np.exp((threshold - threshold_fall) / swing)), "thresholds": thresholds}


# STAGE A ALONE: the stack's current into va held at V_B, against the rail, at every code

A_SPAN_V = 0.62
A_STEP_V = 10e-3
DIBL_STEP_V = 0.1


def stage_a_deck(header, netlist, temp, threshold_b, codes=CODES, dibl=True):
    """The rail swept above va held at V_B at each of codes, with B and C held off; then, with dibl, MP1's
    current with the stack off (rail at va) at V_B - 0.1 V and V_B + 0.1 V."""
    body = ["vsweep sweep 0 0", f"voff_a rail_a sweep {threshold_b:.6f}",
            *core("a", "rail_a", 0, va=f"{threshold_b:.6f}", vb="e rail_a 0 1", vc="0", buffer=False)]
    control = []
    for code in codes:
        control += [*set_code("a", code), f"dc vsweep 0 {A_SPAN_V} {A_STEP_V * 1e3:g}m",
                    f"wrdata stage_a_{code}.dat v(sweep) i(vva_a)"]
    if dibl:
        control += set_code("a", 0)
        for name, level in (("low", threshold_b - DIBL_STEP_V), ("high", threshold_b + DIBL_STEP_V)):
            control += ["alter vsweep dc = 0", f"alter voff_a dc = {level:.6f}", f"alter vva_a dc = {level:.6f}", "op",
                        f"let leak_{name} = -i(vva_a)", f"print leak_{name}"]
    return deck("Stage A alone: va held at V_B, rail swept above it, at each code", header, netlist, temp, body, control)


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
    # the zero of I_A (exp((x - D) / s) f(x) - 1) by the log of the ratio, exact for an exponential
    zero = log_crossing(drop, current / leak + 1)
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


def stage_a_figures(drops, currents, leak_low, leak_high, thermal):
    """Each code's drop and slope, MP1's current at V_B and its DIBL.

    drops and currents map each code to its sweep of vrail - va and the current into va's source;
    leak_low and leak_high are MP1's currents DIBL_STEP_V either side of V_B.
    """
    fits = {code: stack_fit(drops[code], currents[code], thermal) for code in sorted(currents)}
    if 0 not in fits:
        raise MeasurementError("stage A has no sweep at code 000")
    if leak_low <= 0 or leak_high <= 0:
        raise MeasurementError(f"MP1 leaks {leak_low:g} A at V_B - 0.1 V and {leak_high:g} A at V_B + 0.1 V")
    return {"codes": fits, "leak_a": fits[0]["leak_a"], "dibl_a": float(np.log(leak_high / leak_low) / (2 * DIBL_STEP_V))}


# NODE CAPACITANCE

# vb's admittance at 1 kHz holds some 20 fF more at 70 C from nodes behind slow devices, which a
# swing of a few microseconds does not move; from 100 kHz up it is the junctions and overlaps alone
AC_HZ = 1e5


def capacitance_deck(header, netlist, temp, switch_c, threshold_b, mim):
    """vb and vc each held at its level before the trip with 1 V of ac, va at V_B with 1 V of ac, and the
    MIM capacitors alone.

    The currents into va's held sources give va's coupling to vb and to vc; va's own admittance holds
    those, its wiring to the rail and what it carries to vss. switch_c is vrail - vb at C's switching
    level at RAIL_REF_V.
    """
    rail = RAIL_REF_V
    body = [f"vrail rail 0 {rail}"]
    body += core("cb", "rail", 4, va="0", vb=f"dc {rail - 0.1:.4f} ac 1", vc="0")
    body += core("cc", "rail", 4, va="0", vb="e rail 0 1", vc=f"dc {rail / 2:.4f} ac 1", buffer=True)
    body += core("ci", "rail", 4, va="0", vb=f"{rail - switch_c:.6f}", vc="0", buffer=False)
    body += core("ca", "rail", 4, va=f"dc {threshold_b:.6f} ac 1", vb="e rail 0 1", vc="0", buffer=False)
    for index, (width, length) in enumerate(mim):
        body += [f"vmim{index} mim{index} 0 dc 0 ac 1", f"xmim{index} mim{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}"]
    probes = ["i(vvb_cb)", "i(vvc_cc)", "i(vva_ca)"] + [f"i(vmim{index})" for index in range(len(mim))]
    # vb at C's switching level, and vc held at vss so only MP6 conducts
    control = ["op", "let current_c = i(vvc_ci)", "print current_c"]
    control += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"] + [f"let c{index} = imag({probe}) / (2 * pi * {AC_HZ:g})"
                                                    for index, probe in enumerate(probes)]
    control += [f"let cab = imag(i(vva_cb)) / (2 * pi * {AC_HZ:g})", f"let cac = imag(i(vva_cc)) / (2 * pi * {AC_HZ:g})"]
    control += [f"print {' '.join(f'c{index}' for index in range(len(probes)))} cab cac"]
    return deck("Node capacitances of va, vb and vc, va's coupling to vb and vc, and the MIMs", header, netlist, temp,
                body, control), len(probes)


def printed(log, name):
    match = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
    if len(match) != 1:
        raise MeasurementError(f"the log prints {name} {len(match)} times, not once")
    return spice_number(match[0])


# RAMPS OF A ALONE AND OF B AND C ALONE, ONE CODE A RUN

RAMP_TOP_V = 1.3
# a run stops once the level it records is this far behind it
STOP_PAST_V = 0.01


def ramp_lines(slope, top=RAMP_TOP_V):
    """The corner's rail ramp through 100 ohm, up to top, with the step capped in rail volts."""
    rise = top / (slope * 1e3)
    step = STEP_V / (slope * 1e3)
    return [f"vramp ramp 0 pwl(0 0 {rise:.6g} {top})", "rsource ramp rail 100"], f"tran {step:.6g} {rise:.6g} 0 {step:.6g}"


def level_expression(terms, reference, node="v(rail)"):
    """level_fit's terms as an expression of a node, for a B source."""
    value, slope, curve = terms
    offset = f"({node} - {reference:.6g})"
    return f"({value:.9g} + {slope:.9g} * {offset} + {curve:.9g} * {offset} * {offset})"


def stage_a_ramp_deck(header, netlist, temp, slope, code, threshold_terms, reference):
    """Stage A alone at one code on the corner's ramp, with B held off, until va is past V_B(rail)."""
    lines, tran = ramp_lines(slope)
    body = [*lines, *core("a", "rail", code, vb="e rail 0 1", vc="0", buffer=False),
            f"bpast past 0 v = v(va_a) - {level_expression(threshold_terms, reference)}"]
    control = [f"stop when v(past) > {STOP_PAST_V}", tran, "wrdata ramp_a.dat v(rail) v(va_a)"]
    return deck(f"Stage A alone at code {code:03b} on the corner's ramp", header, netlist, temp, body, control)


def stage_b_ramp_deck(header, netlist, temp, slope, drop):
    """Stages B and C alone on the corner's ramp, with va following the rail at a drop, until vc is high."""
    lines, tran = ramp_lines(slope)
    body = [*lines, f"vdrop rail q {drop:.6f}", *core("b", "rail", 4, va="e q 0 1"),
            "bpast past 0 v = v(rail) > 0.3 ? v(vc_b) - 0.6 * v(rail) : -1"]
    control = ["stop when v(past) > 0", tran, "wrdata ramp_b.dat v(rail) v(va_b) v(vc_b)"]
    return deck("Stages B and C alone on the corner's ramp", header, netlist, temp, body, control)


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
