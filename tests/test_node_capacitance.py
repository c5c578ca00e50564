import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import node_capacitance
from waveforms import MeasurementError

CASES = Path(__file__).parent / "cases" / "node_capacitance"
EXTRACTED = CASES / "extracted.spice"
SCHEMATIC = CASES / "schematic.spice"
DEVICES = CASES / "devices.spice"
SCRIPT = Path(__file__).parent.parent / "scripts" / "node_capacitance.py"
FEMTO = 1e-15

# overlap of 1 fF/um on each side of a 10 um gate, and 20 fF of junction at 0.5 V reverse
GATE_SIDE_F = 10 * FEMTO
JUNCTION_F = 20 * FEMTO / (1 + 0.5 / 0.8) ** 0.5


def measure(netlist, folder, **options):
    settings = {"held_v": 0.5, "schematic": SCHEMATIC, "includes": [DEVICES]} | options
    return node_capacitance.measure(netlist, "va", "tt", 27, 0.8, 0b100, folder, **settings)


def by_net(result, group):
    return {net: value for net, value in result["groups"][group].items() if net != "va"}


def test_known_capacitor_and_devices(tmp_path):
    result = measure(EXTRACTED, tmp_path)

    assert by_net(result, "C to vss")["vss"] == pytest.approx(100 * FEMTO, rel=1e-3)
    assert by_net(result, "C to vrail")["vrail"] == pytest.approx(25 * FEMTO, rel=1e-3)
    assert by_net(result, "C to xq")["xq"] == pytest.approx(7 * FEMTO, rel=1e-3)

    # two fingers of xgate, drain and source at vss
    assert result["counts"]["xa.xgate"] == 2
    assert by_net(result, "xa.xgate")["vss"] == pytest.approx(4 * GATE_SIDE_F, rel=0.01)
    # xtie drawn with drain and source swapped: one side at each supply
    tie = by_net(result, "xa.xtie")
    assert tie["vss"] == pytest.approx(GATE_SIDE_F, rel=0.01)
    assert tie["vrail"] == pytest.approx(GATE_SIDE_F, rel=0.01)
    assert by_net(result, "xa.dleak")["vss"] == pytest.approx(JUNCTION_F, rel=0.01)
    assert sum(abs(value) for value in by_net(result, "dummies").values()) < 0.001 * FEMTO

    vss, vrail, other, total = result["measured"]
    assert vss == pytest.approx(100 * FEMTO + 5 * GATE_SIDE_F + JUNCTION_F, rel=0.01)
    assert vrail == pytest.approx(25 * FEMTO + GATE_SIDE_F, rel=0.01)
    assert other == pytest.approx(7 * FEMTO, rel=0.01)
    assert total == pytest.approx(vss + vrail + other, rel=1e-6)
    assert result["summed"] == pytest.approx(result["measured"], rel=1e-6)


def test_schematic_flattened_and_named(tmp_path):
    result = measure(SCHEMATIC, tmp_path)
    assert set(result["groups"]) == {"xa.xgate", "xa.xtie", "xa.dleak"}
    assert by_net(result, "xa.xgate")["vss"] == pytest.approx(4 * GATE_SIDE_F, rel=0.01)
    assert by_net(result, "xa.xtie")["vrail"] == pytest.approx(GATE_SIDE_F, rel=0.01)


def test_trip_found_by_sweep(tmp_path):
    result = measure(EXTRACTED, tmp_path, held_v=None)
    assert result["trip"] == pytest.approx(0.55, abs=0.5e-3)
    assert 0.5475 - 1e-9 <= result["levels"]["va"] <= 0.548 + 1e-9
    assert result["levels"]["vc"] < 0.4


def test_trip_picks_rising_crossing():
    held = np.linspace(0.3, 0.8, 101)
    rising = 10 * (held - 0.52) + 0.4
    assert node_capacitance.trip(held, rising, 0.8) == pytest.approx(0.52)
    # low, high, low again: only the rise counts
    bump = np.where(held < 0.6, rising, 0.0)
    assert node_capacitance.trip(held, bump, 0.8) == pytest.approx(0.52)
    with pytest.raises(MeasurementError, match="above half the rail"):
        node_capacitance.trip(held, -rising + 0.8, 0.8)
    with pytest.raises(MeasurementError, match="never rises"):
        node_capacitance.trip(held, np.zeros_like(held), 0.8)


def test_sum_checked_both_ways():
    measured = [100e-15, 10e-15, 50e-15, 160e-15]
    node_capacitance.check_sum([value * 1.01 for value in measured], measured)
    for factor in (0.9, 1.1):
        with pytest.raises(MeasurementError, match="sum to"):
            node_capacitance.check_sum([value * factor for value in measured], measured)
    low_vrail = [100e-15, 5e-15, 50e-15, 160e-15]
    with pytest.raises(MeasurementError, match="to vrail"):
        node_capacitance.check_sum(low_vrail, measured)
    with pytest.raises(MeasurementError, match="to vrail"):
        node_capacitance.check_sum(measured, low_vrail)


def test_lost_terminal_fails(tmp_path, monkeypatch):
    probed = node_capacitance.probed
    monkeypatch.setattr(node_capacitance, "probed",
                        lambda *args: [terminal for terminal in probed(*args) if terminal[0].name != "d5"])
    with pytest.raises(MeasurementError, match="sum to"):
        measure(EXTRACTED, tmp_path)


def run_script(netlist, folder, *options):
    return subprocess.run([sys.executable, SCRIPT, netlist, "--va", "0.5", "--include", DEVICES,
                           "--schematic", SCHEMATIC, "--dir", folder, *options], capture_output=True, text=True)


def test_script_prints_table(tmp_path):
    done = run_script(EXTRACTED, tmp_path)
    assert done.returncode == 0, done.stderr
    summary = done.stdout.strip().split("\n")[-1]
    assert summary.startswith("node_capacitance va tt 27: total_ff=")
    assert "vrail_ff=35.00" in summary


def test_missing_netlist_fails(tmp_path):
    done = run_script(tmp_path / "none.spice", tmp_path)
    assert done.returncode != 0
    assert "cannot read netlist" in done.stderr


def test_missing_node_fails(tmp_path):
    done = run_script(EXTRACTED, tmp_path, "--node", "vb")
    assert done.returncode != 0
    assert "vb is not a net" in done.stderr


@pytest.mark.parametrize("old, new, message", [
    ("C2 va xq 7f", "C2 va xq seven", "not a SPICE number"),
    ("C2 va xq 7f", "C2 va", "too few words"),
    ("R0 xq vss 1meg", "Q0 xq vss va npn", "not supported"),
    ("R0 xq vss 1meg", "V0 xq vss 1", "not supported"),
    ("* Drawn netlist", ".include nowhere.spice\n*", "cannot read netlist"),
    (".ends detector_core", "", "has no .ends"),
    ("vrail trim2 trim1 trim0 vc vss", "vrail trim1 trim0 vc vss", "no port trim2"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(EXTRACTED.read_text().replace(old, new))
    with pytest.raises(MeasurementError, match=message):
        measure(netlist, tmp_path)
    done = run_script(netlist, tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
