import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

import substrate_taps

CASE = Path(__file__).parent / "cases" / "substrate_taps" / "core.spice"
SCRIPT = Path(__file__).parent.parent / "scripts" / "substrate_taps.py"


def write_gds(path):
    """A p-tap ring of 24 um2 and 48 um outside the n-well, and taps that must not count."""
    cell = gdstk.Cell("detector_core")

    def box(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    # ring 10 x 4 um outside and 8 x 2 um inside: 24 um2 and 28 + 20 um of edge
    box(substrate_taps.TAP, 0, 0, 10, 1)
    box(substrate_taps.TAP, 0, 3, 10, 4)
    box(substrate_taps.TAP, 0, 1, 1, 3)
    box(substrate_taps.TAP, 9, 1, 10, 3)
    box(substrate_taps.PSDM, -0.2, -0.2, 10.2, 4.2)
    # p-tap inside an n-well, and an n-tap outside it
    box(substrate_taps.NWELL, 20, 0, 30, 10)
    box(substrate_taps.TAP, 22, 2, 24, 4)
    box(substrate_taps.PSDM, 21.8, 1.8, 24.2, 4.2)
    box(substrate_taps.TAP, 40, 0, 42, 2)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_taps_measured(tmp_path):
    area, perimeter = substrate_taps.substrate_taps(write_gds(tmp_path / "core.gds"))
    assert area == pytest.approx(24.0)
    assert perimeter == pytest.approx(48.0)


def test_taps_taken_off_pmos_only():
    area, perimeter = 12.0, 40.0
    text, change = substrate_taps.remove_taps(CASE.read_text(), area, perimeter)
    assert change.startswith("X1 source")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert "as=5 " in lines["X1"] and "ps=10.5 " in lines["X1"]
    # the NMOS on vss holds more than the taps but is n+ diffusion, so it is left alone
    assert lines["X0"] == next(line for line in CASE.read_text().splitlines() if line.startswith("X0"))
    substrate_taps.check_corrected(CASE.read_text(), text, area, perimeter)


def test_script_writes_netlist(tmp_path):
    gds = write_gds(tmp_path / "core.gds")
    netlist = tmp_path / "magic.spice"
    netlist.write_text(CASE.read_text().replace("as=17.0 ps=50.5", "as=24.5 ps=49"))
    out = tmp_path / "silicon.spice"
    result = subprocess.run([sys.executable, SCRIPT, "--gds", gds, "--netlist", netlist, "--out", out],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "as=0.5 ps=1 " in out.read_text()
    assert out.read_text().count("C0 va vss 1.5f") == 1


def test_no_terminal_holds_taps():
    with pytest.raises(substrate_taps.NetlistError, match="no PMOS terminal"):
        substrate_taps.remove_taps(CASE.read_text(), 20.0, 40.0)


def test_perimeter_smaller_than_taps():
    with pytest.raises(substrate_taps.NetlistError, match="perimeter"):
        substrate_taps.remove_taps(CASE.read_text(), 12.0, 60.0)


def test_two_holders_fail():
    text = CASE.read_text().replace("X2 va va vrail vrail", "X2 va va vss vrail").replace(
        "as=0.522 ps=3.26 w=2.9", "as=15 ps=45 w=2.9")
    with pytest.raises(substrate_taps.NetlistError, match="more than one"):
        substrate_taps.remove_taps(text, 12.0, 40.0)


def test_check_fails_on_uncorrected_netlist():
    with pytest.raises(substrate_taps.NetlistError):
        substrate_taps.check_corrected(CASE.read_text(), CASE.read_text(), 12.0, 40.0)


def test_check_fails_when_more_than_taps_lost():
    text, _change = substrate_taps.remove_taps(CASE.read_text(), 12.0, 40.0)
    with pytest.raises(substrate_taps.NetlistError, match="lost"):
        substrate_taps.check_corrected(CASE.read_text(), text.replace("as=5 ", "as=4 "), 12.0, 40.0)


def test_check_fails_when_taps_stay_on_pmos_in_other_well():
    text = CASE.read_text().replace("as=17.0 ps=50.5", "as=29 ps=90.5")
    corrected, _change = substrate_taps.remove_taps(text, 12.0, 40.0)
    # the taps' share was taken, but the terminal keeps 17 um2 more than the taps
    with pytest.raises(substrate_taps.NetlistError, match="still holds"):
        substrate_taps.check_corrected(text, corrected, 12.0, 40.0)


@pytest.mark.parametrize("content", [None, b"not a gds file at all"])
def test_missing_or_garbled_gds(tmp_path, content):
    path = tmp_path / "core.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(substrate_taps.NetlistError):
        substrate_taps.substrate_taps(path)


def test_missing_netlist(tmp_path):
    gds = write_gds(tmp_path / "core.gds")
    result = subprocess.run([sys.executable, SCRIPT, "--gds", gds, "--netlist", tmp_path / "none.spice",
                             "--out", tmp_path / "out.spice"], capture_output=True, text=True)
    assert result.returncode == 1 and "no netlist" in result.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("text", ["", "* only a title\n", CASE.read_text().replace("as=17.0", "as=seventeen")])
def test_garbled_netlist(text):
    with pytest.raises(substrate_taps.NetlistError):
        substrate_taps.remove_taps(text, 12.0, 40.0)
