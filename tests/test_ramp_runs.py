import re

import numpy as np
import pytest

import ramp_runs

STEP = 0.5e-3


def test_code_bits():
    assert ramp_runs.code_bits(4) == {"code2": 1, "code1": 0, "code0": 0}
    assert ramp_runs.code_bits(3) == {"code2": 0, "code1": 1, "code0": 1}
    assert ramp_runs.code_bits(6) == {"code2": 1, "code1": 1, "code0": 0}


@pytest.mark.parametrize("cold, hot", [(0.78, 0.85), (0.85, 0.78)])
def test_tempco_shifts(cold, hot):
    figures = ramp_runs.tempco_figures({"cold": cold, "room": 0.80, "hot": hot})
    assert figures["shift_cold_v"] == pytest.approx(cold - 0.80)
    assert figures["shift_hot_v"] == pytest.approx(hot - 0.80)
    assert figures["trigger_0c_v"] == cold and figures["trigger_70c_v"] == hot


def test_tempco_without_room_trigger():
    figures = ramp_runs.tempco_figures({"cold": 0.78, "room": None, "hot": 0.85})
    assert "shift_cold_v" not in figures and "shift_hot_v" not in figures
    assert figures == {"trigger_0c_v": 0.78, "trigger_70c_v": 0.85}


def test_deck_under_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    runs = [(f"{code:03b}", ramp_runs.code_bits(code)) for code in range(8)]
    text = ramp_runs.deck({"slope": "0.01"}, runs, temp=70)
    lines = text.split("\n")
    assert '.include "/run/header.spice"' in lines and '.include "/run/cells.spice"' in lines
    assert not any("rail_monitor.spice" in line or "detector_core.spice" in line for line in lines)
    assert ".subckt rail_monitor vrail vss trim2 trim1 trim0 rst_n" in lines
    # the corner's temperature and slope come after the header's and the template's own
    assert lines.index(".temp 70") > lines.index('.include "/run/header.spice"')
    assert lines.index(".param slope=0.01") > lines.index(".param vdd=1.8 slope=0.1")
    assert lines.index(".param slope=0.01") < next(k for k, line in enumerate(lines) if line.startswith(".tran"))
    assert [line for line in lines if line.startswith("wrdata")] == [
        f"wrdata trigger_{code:03b}.dat v(ramp) v(rail) v(rst_n)" for code in range(8)]
    assert lines.index("alterparam code2=1") < lines.index("wrdata trigger_100.dat v(ramp) v(rail) v(rst_n)")


def test_trigger_from_file(tmp_path):
    ramp = np.arange(0, 1.8, STEP)
    out = np.where(ramp >= 0.7321, ramp, 0.0)
    time = ramp / 100
    rows = [" time v(ramp) v(rail) v(rst_n)"] + [f" {t:.10e} {r:.10e} {r:.10e} {o:.10e}" for t, r, o in zip(time, ramp, out)]
    (tmp_path / "trigger_100.dat").write_text("\n".join(rows) + "\n")
    assert ramp_runs.trigger(tmp_path, "100") == pytest.approx(0.7321, abs=1e-3)
    with pytest.raises(ramp_runs.waveforms.MeasurementError):
        ramp_runs.trigger(tmp_path, "011")


def test_failed_simulation_exits(tmp_path):
    with pytest.raises(SystemExit) as failure:
        ramp_runs.simulate(tmp_path, "broken", "broken deck\nxnothing a b no_such_cell\n.tran 1u 10u\n.end\n")
    assert "ngspice failed" in str(failure.value)


# TRIM SEARCH

LINEAR = [0.61 + 0.048 * code for code in range(8)]
TARGET = ramp_runs.waveforms.TRIM_TARGET_V


def walk(tree, triggers):
    """The codes that the search runs on these triggers, as its control lines take them."""
    codes = []
    while tree is not None:
        code, low, high = tree
        codes.append(code)
        tree = low if triggers[code] <= TARGET else high
    return codes


def shifted(offset, steps=None):
    steps = steps or [0.048] * 7
    return list(np.cumsum([0.61 + offset] + steps))


# every bracket about 0.80 V, with unequal steps as well
TRIGGER_SETS = [shifted(offset) for offset in np.arange(-0.40, 0.25, 0.0125)] + [
    shifted(offset, [0.03, 0.06, 0.041, 0.05, 0.02, 0.07, 0.045]) for offset in np.arange(-0.40, 0.25, 0.0125)]


@pytest.mark.parametrize("triggers", TRIGGER_SETS)
def test_search_picks_the_sweeps_code(triggers):
    codes = walk(ramp_runs.search_tree(), triggers)
    assert len(codes) <= 4 and len(set(codes)) == len(codes)
    chosen = ramp_runs.search_choice({code: triggers[code] for code in codes})
    assert chosen == ramp_runs.waveforms.trim_figures(triggers)["code"]


def test_search_picks_the_sweeps_code_at_random():
    generator = np.random.default_rng(7)
    for _ in range(2000):
        triggers = list(np.cumsum([generator.uniform(0.3, 1.0)] + list(generator.uniform(0.001, 0.09, 7))))
        codes = walk(ramp_runs.search_tree(), triggers)
        assert len(codes) <= 4
        chosen = ramp_runs.search_choice({code: triggers[code] for code in codes})
        assert chosen == ramp_runs.waveforms.trim_figures(triggers)["code"]


def test_search_tree_paths():
    paths = ramp_runs.tree_paths(ramp_runs.search_tree())
    # one way through the tree for each bracket, from below code 0 to above code 7
    assert sorted(paths) == [(code, code + 1) for code in range(-1, 8)]
    for (below, above), codes in paths.items():
        assert codes[0] == ramp_runs.MID_CODE and len(codes) <= 4
        assert {below, above} & set(range(8)) <= set(codes)
    # two ramps where the mid code or its neighbour is nearest
    assert paths[(3, 4)] == [4, 3] and paths[(4, 5)] == [4, 5]


@pytest.mark.parametrize("triggers, code", [
    ({4: 0.805, 3: 0.758}, 4),
    ({4: 0.830, 3: 0.790}, 3),
    ({4: 0.784, 5: 0.833}, 4),
    ({4: 0.770, 5: 0.815}, 5),
    ({4: 0.870, 3: 0.830, 1: 0.700, 2: 0.790}, 2),
    ({4: 0.850, 3: 0.830, 1: 0.810, 0: 0.805}, 0),
    ({4: 0.700, 5: 0.720, 6: 0.740, 7: 0.760}, 7),
])
def test_search_choice_known(triggers, code):
    assert ramp_runs.search_choice(triggers) == code


@pytest.mark.parametrize("low, high", [(0.78, 0.82), (0.775, 0.825), (0.76, 0.84)])
@pytest.mark.parametrize("below", [3, 4])
def test_search_choice_tie_takes_the_lower_code(low, high, below):
    # equally near, and equally near within 1 nV either way: the lower code, as the sweep takes it
    for nudge in (0.0, 0.4e-9, -0.4e-9):
        forward = {below: low, below + 1: high + nudge}
        backward = {below + 1: high + nudge, below: low}
        assert ramp_runs.search_choice(forward) == ramp_runs.search_choice(backward) == below
        triggers = shifted(low - 0.61 - 0.048 * below)
        triggers[below + 1] = high + nudge
        assert ramp_runs.waveforms.trim_figures(triggers)["code"] == below


def test_search_choice_nearer_by_more_than_a_nanovolt():
    assert ramp_runs.search_choice({3: 0.78, 4: 0.82 - 2e-9}) == 4
    assert ramp_runs.search_choice({3: 0.78 + 2e-9, 4: 0.82}) == 3


@pytest.mark.parametrize("below_nearer", [True, False])
def test_search_choice_either_order(below_nearer):
    triggers = {3: 0.790, 4: 0.830} if below_nearer else {3: 0.760, 4: 0.805}
    expected = 3 if below_nearer else 4
    assert ramp_runs.search_choice(triggers) == expected
    assert ramp_runs.search_choice(dict(reversed(list(triggers.items())))) == expected


def test_search_choice_at_the_target():
    # a trigger at the target counts as below it, so the code above is run too
    assert ramp_runs.search_choice({4: TARGET, 5: TARGET + 0.04}) == 4
    assert ramp_runs.search_choice({3: TARGET, 4: TARGET + 0.001}) == 3
    with pytest.raises(ramp_runs.SearchIncomplete):
        ramp_runs.search_choice({3: TARGET - 0.04, 4: TARGET})


@pytest.mark.parametrize("triggers", [{4: 0.805, 3: None}, {4: None}, {4: 0.83, 3: 0.79, 2: None}])
def test_search_choice_missing_trigger_fails(triggers):
    with pytest.raises(ramp_runs.waveforms.MeasurementError, match="gave no trigger"):
        ramp_runs.search_choice(triggers)


@pytest.mark.parametrize("triggers", [
    {4: 0.805},                       # one side of the bracket only
    {4: 0.850, 2: 0.760},             # code 3 between them was not run
    {4: 0.770, 6: 0.850},
    {3: 0.81, 4: 0.79},               # falls as the code rises
    {},
])
def test_search_choice_incomplete(triggers):
    with pytest.raises(ramp_runs.SearchIncomplete):
        ramp_runs.search_choice(triggers)


@pytest.mark.parametrize("triggers", [{4: float("nan"), 3: 0.76}, {8: 0.9, 7: 0.79}])
def test_search_choice_rejects(triggers):
    with pytest.raises(ramp_runs.waveforms.MeasurementError):
        ramp_runs.search_choice(triggers)


def test_search_control_lines():
    lines = ramp_runs.search_deck({"slope": "0.1"}).split("\n")
    control = lines[lines.index(".control"):lines.index(".endc")]
    words = [line.split()[0] for line in control if line.strip()]
    # every if closes, and each run's waveforms are written
    assert words.count("if") == words.count("end")
    written = [line.split()[1] for line in control if line.strip().startswith("wrdata")]
    assert sorted(set(written)) == [f"trigger_{code:03b}.dat" for code in range(8)]
    assert len(written) == len(ramp_runs.tree_paths(ramp_runs.search_tree())) - 1
    # each measure's vector is set to -1 first, since a failed meas keeps the old value
    stripped = [line.strip() for line in control]
    for number, line in enumerate(stripped):
        if line.startswith("meas tran"):
            name = line.split()[2]
            assert f"let {name} = -1" in stripped[max(0, number - 3):number]
    assert "let search_v = -1" in stripped[:4]


def test_sample_or_nominal(monkeypatch, tmp_path):
    ran = []
    monkeypatch.setattr(ramp_runs, "search_trim", lambda folder: ran.append("search") or {})
    monkeypatch.setattr(ramp_runs, "sweep_trim", lambda folder: ran.append("sweep") or {})
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    ramp_runs.run_trim(tmp_path)
    ramp_runs.run_trim(tmp_path, all_codes=True)
    monkeypatch.setenv("SIGNOFF_SEED", "")
    ramp_runs.run_trim(tmp_path)
    monkeypatch.delenv("SIGNOFF_SEED")
    ramp_runs.run_trim(tmp_path)
    assert ran == ["search", "sweep", "sweep", "sweep"]


def write_ramp(folder, label, trigger_v):
    """A rising ramp whose rst_n follows the rail from trigger_v, or stays low where trigger_v is None."""
    ramp = np.arange(0, 1.3, STEP)
    out = np.where(ramp >= trigger_v, ramp, 0.0) if trigger_v is not None else np.zeros_like(ramp)
    rows = [" time v(ramp) v(rail) v(rst_n)"] + [f" {r / 100:.10e} {r:.10e} {r:.10e} {o:.10e}" for r, o in zip(ramp, out)]
    (folder / f"trigger_{label}.dat").write_text("\n".join(rows) + "\n")


def fake_ngspice(triggers, search_runs=None):
    """Stands in for simulate: writes the waveforms of the codes that a deck would run, the search's as the tree goes."""
    decks = []

    def simulate(folder, name, text, measures_may_fail=False):
        decks.append(name)
        if "trim search" in text:
            assert measures_may_fail
            codes = search_runs if search_runs is not None else walk(ramp_runs.search_tree(), [
                value if value is not None else 9.0 for value in triggers])
            # the search ends at a code with no trigger
            codes = codes[:next((k + 1 for k, code in enumerate(codes) if triggers[code] is None), len(codes))]
        else:
            codes = [int(label, 2) for label in re.findall(r"wrdata trigger_(\d{3})\.dat", text)]
        for code in codes:
            write_ramp(folder, f"{code:03b}", triggers[code])
    return simulate, decks


def test_search_trim_figures(monkeypatch, tmp_path):
    triggers = shifted(0.0)
    simulate, decks = fake_ngspice(triggers)
    monkeypatch.setattr(ramp_runs, "simulate", simulate)
    figures = ramp_runs.search_trim(tmp_path)
    assert set(figures) == {"code", "trimmed_v"} and decks == ["trim"]
    assert figures["code"] == 4 and figures["trimmed_v"] == pytest.approx(triggers[4], abs=1e-3)
    assert sorted(path.name for path in tmp_path.glob("trigger_*.dat")) == ["trigger_011.dat", "trigger_100.dat"]


def test_search_trim_no_release_fails(monkeypatch, tmp_path):
    triggers = shifted(0.0)
    triggers[3] = None
    simulate, _ = fake_ngspice(triggers)
    monkeypatch.setattr(ramp_runs, "simulate", simulate)
    with pytest.raises(ramp_runs.waveforms.MeasurementError, match="011 gave no trigger"):
        ramp_runs.search_trim(tmp_path)


def test_search_trim_leaves_no_stale_waveforms(monkeypatch, tmp_path):
    write_ramp(tmp_path, "101", 0.79)
    simulate, _ = fake_ngspice(shifted(0.0))
    monkeypatch.setattr(ramp_runs, "simulate", simulate)
    assert ramp_runs.search_trim(tmp_path)["code"] == 4
    assert not (tmp_path / "trigger_101.dat").exists()


def test_search_trim_runs_the_rest_when_unsettled(monkeypatch, tmp_path, capsys):
    # ngspice's measure and the script's disagreeing at the target would leave the bracket open: code 3 is not run
    triggers = shifted(0.0)
    simulate, decks = fake_ngspice(triggers, search_runs=[4, 5])
    monkeypatch.setattr(ramp_runs, "simulate", simulate)
    figures = ramp_runs.search_trim(tmp_path)
    assert decks == ["trim", "trim_rest"]
    assert figures["code"] == ramp_runs.waveforms.trim_figures(triggers)["code"] == 4
    assert len(list(tmp_path.glob("trigger_*.dat"))) == 8
    assert "running every other code" in capsys.readouterr().err


TOY_MONITOR = """.subckt rail_monitor vrail vss trim2 trim1 trim0 rst_n
* releases at {threshold} V of rail, set by the code's parameters
brel rst_n vss v = v(vrail) * 0.5 * (1 + tanh((v(vrail) - ({threshold})) / 0.002))
.ends rail_monitor
.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
rload a vgnd 1g
.ends"""


@pytest.mark.parametrize("base, step, code", [(0.6, 0.05, 4), (0.64, 0.05, 3), (0.45, 0.05, 7), (0.81, 0.05, 0),
                                              (0.5, 0.07, 4), (0.66, 0.02, 7)])
def test_search_in_ngspice(tmp_path, base, step, code):
    """The control lines in ngspice itself, on a monitor that releases at base + step x code."""
    threshold = f"{{{base} + {step} * (4 * code2 + 2 * code1 + code0)}}"
    circuit = [TOY_MONITOR.replace("{threshold}", threshold)]
    ramp_runs.simulate(tmp_path, "trim", ramp_runs.search_deck({}, circuit=circuit), measures_may_fail=True)
    triggers = {k: ramp_runs.trigger(tmp_path, f"{k:03b}") for k in range(8) if (tmp_path / f"trigger_{k:03b}.dat").exists()}
    assert ramp_runs.search_choice(triggers) == code
    # the codes run, in the order that the tree takes them
    log = (tmp_path / "trim.log").read_text()
    ran = [int(label, 2) for label in re.findall(r"trim search: code (\d{3}) triggers at", log)]
    assert ran == walk(ramp_runs.search_tree(), [base + step * k for k in range(8)])
    assert sorted(triggers) == sorted(ran)


def test_search_in_ngspice_no_release(tmp_path):
    # code 011 and below never release on a ramp that stops at 1.3 V; the search stops there
    threshold = "{(4 * code2 + 2 * code1 + code0) >= 4 ? 0.85 : 1.5}"
    circuit = [TOY_MONITOR.replace("{threshold}", threshold)]
    ramp_runs.simulate(tmp_path, "trim", ramp_runs.search_deck({}, circuit=circuit), measures_may_fail=True)
    assert "trim search: code 011 gave no trigger" in (tmp_path / "trim.log").read_text()
    assert sorted(path.name for path in tmp_path.glob("trigger_*.dat")) == ["trigger_011.dat", "trigger_100.dat"]
    triggers = {k: ramp_runs.trigger(tmp_path, f"{k:03b}") for k in (3, 4)}
    with pytest.raises(ramp_runs.waveforms.MeasurementError, match="gave no trigger"):
        ramp_runs.search_choice(triggers)


# TEMPERATURE IN ONE PROCESS

def test_tempco_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    lines = ramp_runs.tempco_deck({"slope": "1.0"}).split("\n")
    control = lines[lines.index(".control"):]
    # the header's .temp stands in the circuit; each run sets its own after the reset that reads the circuit again
    assert not any(line.startswith(".temp") for line in lines)
    assert [line for line in control if line.startswith("option temp")] == ["option temp=0", "option temp=27", "option temp=70"]
    for name, temp in ramp_runs.TEMPERATURES.items():
        at = control.index(f"option temp={temp}")
        assert control[at - 1:at + 3] == ["reset", f"option temp={temp}", "run",
                                          f"wrdata trigger_100_{name}.dat v(ramp) v(rail) v(rst_n)"]
    assert control.index("alterparam code2=1") < control.index("reset")


def test_tempco_in_ngspice(tmp_path):
    """One process, three temperatures: the toy monitor releases at a level that follows the temperature."""
    circuit = [TOY_MONITOR.replace("{threshold}", "0.8 * (temper + 273.15) / 300.15")]
    ramp_runs.simulate(tmp_path, "tempco", ramp_runs.tempco_deck({}, circuit=circuit))
    triggers = {name: ramp_runs.trigger(tmp_path, f"100_{name}") for name in ramp_runs.TEMPERATURES}
    for name, temp in ramp_runs.TEMPERATURES.items():
        assert triggers[name] == pytest.approx(0.8 * (temp + 273.15) / 300.15, abs=1e-3)
