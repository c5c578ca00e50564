from pathlib import Path

import pytest

import block_sim


def includes(text):
    return [line.split()[1] for line in text.split("\n") if line.startswith(".include")]


def test_nominal_passives_call_the_kit_section():
    text = block_sim.header("ss", 0)
    assert text.startswith(f".lib {block_sim.KIT_LIBRARY} ss\n")
    assert ".temp 0" in text and "gmin=1e-15" in text


@pytest.mark.parametrize("passives", ["low", "high"])
def test_passives_swap_only_the_resistor_and_capacitor_files(passives):
    text = block_sim.header("sf", 0, passives=passives)
    files = [name.rsplit("/", 1)[-1] for name in includes(text)]
    assert ".lib" not in text
    assert "parameters_fet_sf.spice" in files and "sf.spice" in files
    assert f"parameters_res_{passives}.spice" in files and f"parameters_cap_{passives}.spice" in files
    assert f"res_{passives}__cap_{passives}.spice" in files and f"res_{passives}__cap_{passives}__lin.spice" in files
    assert not [name for name in files if "nom" in name or "typical" in name]
    assert all(Path(name).is_file() for name in includes(text))
    assert ".param MC_MM_SWITCH=0" in text


def test_mismatch_section_keeps_its_switch_with_low_passives():
    text = block_sim.header("tt", 27, seed=7, passives="low")
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert any(name.endswith("parameters_cap_low.spice") for name in includes(text))


def test_low_and_high_differ_in_the_mim_density():
    low, high = (block_sim.header("tt", 27, passives=passives) for passives in ("low", "high"))
    assert low.replace("_low", "_x") == high.replace("_high", "_x")
    assert low != high


def test_unknown_section_fails():
    with pytest.raises(SystemExit, match="no section nokit"):
        block_sim.header("nokit", 27, passives="low")
