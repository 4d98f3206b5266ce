import itertools
from pathlib import Path

import pytest

from conftest import ROOT, built
from fendo import characterise as char
from fendo import ngspice

CASES = Path(__file__).resolve().parent / "cases"
CELL = char.CELLS["dor8_1"]
TT = char.CORNERS["tt"]
NS, PF = 1e-9, 1e-12


def clock_rise(high=("A0",)):
    """The trial of the recorded logs: CLK rising at the fastest slew into the lightest load."""
    return char.Job("probe", TT, [char.Trial(char.levels(CELL, high), (), ("CLK", 1), 0.0186 * NS, 0.001 * PF, ("delay",))])


def recorded(name):
    return (CASES / name).read_text()


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    return str(folder)


# reading ngspice

def test_recorded_run_reads():
    job = clock_rise()
    result, = char.evaluate(CELL, job, char.read_log(recorded("char_dor8_1_clk_rise.txt"), char.wanted_names(job)))
    assert 100e-12 < result["delay"] < 200e-12
    assert result["final"] == char.levels(CELL, ("A0",), clock=1)


def test_failed_measure_fails():
    with pytest.raises(ngspice.SpiceError, match="measure m0_delay failed"):
        ngspice.check(CASES / "char_dor8_1_no_edge.txt", 0, [])
    with pytest.raises(char.CharacteriseError, match="no value for m0_delay"):
        char.read_log(recorded("char_dor8_1_no_edge.txt"), char.wanted_names(clock_rise(high=())))


def test_ngspice_error_fails():
    with pytest.raises(ngspice.SpiceError, match="exit code 1 .*Could not find include file"):
        ngspice.check(CASES / "char_dor8_1_no_netlist.txt", 1, [])


def test_garbled_number_fails():
    text = recorded("char_dor8_1_clk_rise.txt")
    line = next(line for line in text.splitlines() if line.startswith("m0_delay"))
    garbled = text.replace(line, line.replace("e-10", "e-1O", 1))
    with pytest.raises(char.CharacteriseError, match="m0_delay is not a number"):
        char.read_log(garbled, char.wanted_names(clock_rise()))


def test_missing_measure_fails():
    text = recorded("char_dor8_1_clk_rise.txt")
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("m0_transition"))
    with pytest.raises(char.CharacteriseError, match="no value for m0_transition"):
        char.read_log(cut, char.wanted_names(clock_rise()))


def steps_log(count):
    text = recorded("char_dor8_1_clk_rise.txt")
    line = next(line for line in text.splitlines() if line.startswith("m0_steps"))
    return text.replace(line, f"m0_steps = {count}")


def test_step_count_at_the_limit_passes_and_one_more_fails():
    wanted = char.wanted_names(clock_rise())
    assert char.read_log(steps_log(char.MOST_STEPS), wanted)["m0_steps"] == char.MOST_STEPS
    with pytest.raises(char.CharacteriseError, match="over the limit"):
        char.read_log(steps_log(char.MOST_STEPS + 1), wanted)


def test_unsettled_output_fails():
    job = clock_rise()
    values = char.read_log(recorded("char_dor8_1_clk_rise.txt"), char.wanted_names(job))
    with pytest.raises(char.CharacteriseError, match="not settled"):
        char.evaluate(CELL, job, values | {"m0_out": 0.6})


def test_lost_leakage_state_fails():
    job = char.Job("leakage_high", TT, states=[char.levels(CELL, ("A0",), clock=1)])
    with pytest.raises(char.CharacteriseError, match="lost its output level"):
        char.evaluate(CELL, job, {"m0_leak": 1e-10, "m0_level": 0.2})
    assert char.evaluate(CELL, job, {"m0_leak": 1e-10, "m0_level": 1.19}) == [1e-10]


EPSILON = 1e-6


@pytest.mark.parametrize("offset, settled", [
    (-0.02 * 1.2 - EPSILON, False), (-0.02 * 1.2 + EPSILON, True),
    (0.02 * 1.2 - EPSILON, True), (0.02 * 1.2 + EPSILON, False),
])
def test_settling_limit_of_a_rising_output(offset, settled):
    job = clock_rise()
    values = char.read_log(recorded("char_dor8_1_clk_rise.txt"), char.wanted_names(job)) | {"m0_out": 1.2 + offset}
    if settled:
        char.evaluate(CELL, job, values)
    else:
        with pytest.raises(char.CharacteriseError, match="not settled"):
            char.evaluate(CELL, job, values)


@pytest.mark.parametrize("offset, settled", [(0.02 * 1.2 - EPSILON, True), (0.02 * 1.2 + EPSILON, False)])
def test_settling_limit_of_a_low_output(offset, settled):
    # A0 low throughout leaves Z low when CLK rises
    job = clock_rise(high=())
    values = {"m0_out": offset, "m0_vddq": -1e-15, "m0_steps": 2000, "m0_delay": 1e-10, "m0_transition": 3e-11}
    if settled:
        char.evaluate(CELL, job, values)
    else:
        with pytest.raises(char.CharacteriseError, match="not settled"):
            char.evaluate(CELL, job, values)


@pytest.mark.parametrize("state, level, kept", [
    (("A0",), 1.2 - 0.12 - EPSILON, False), (("A0",), 1.2 - 0.12 + EPSILON, True),
    (("A0",), 1.2 + 0.12 - EPSILON, True), (("A0",), 1.2 + 0.12 + EPSILON, False),
    ((), 0.12 - EPSILON, True), ((), 0.12 + EPSILON, False), ((), -0.12 - EPSILON, False),
])
def test_leakage_level_limits(state, level, kept):
    job = char.Job("leakage", TT, states=[char.levels(CELL, state, clock=1)])
    values = {"m0_leak": 1e-10, "m0_level": level}
    if kept:
        assert char.evaluate(CELL, job, values) == [1e-10]
    else:
        with pytest.raises(char.CharacteriseError, match="lost its output level"):
            char.evaluate(CELL, job, values)


@pytest.mark.parametrize("name", ["m0_delay", "m0_transition"])
@pytest.mark.parametrize("value, kept", [(0.0, False), (-1e-15, False), (1e-15, True)])
def test_zero_delay_or_slew_fails(name, value, kept):
    job = clock_rise()
    values = char.read_log(recorded("char_dor8_1_clk_rise.txt"), char.wanted_names(job)) | {name: value}
    if kept:
        result, = char.evaluate(CELL, job, values)
        assert result[name[3:]] == value
    else:
        with pytest.raises(char.CharacteriseError, match="zero or less"):
            char.evaluate(CELL, job, values)


# running ngspice

def test_one_trial_in_ngspice(tmp_path):
    # the same trial as the recorded log, run afresh
    netlist = built("extracted/dor8_1.spice")
    job = clock_rise()
    ports = char.read_ports(netlist, "dor8_1")
    result, = char.run_jobs([job], CELL, "dor8_1", netlist, ports, tmp_path, 1)[id(job)]
    old, = char.evaluate(CELL, job, char.read_log(recorded("char_dor8_1_clk_rise.txt"), char.wanted_names(job)))
    assert result["delay"] == pytest.approx(old["delay"], rel=0.01)
    assert (tmp_path / "dor8_1/tt/w0/probe.log").is_file()


def test_timeout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exec /bin/sleep 10"))
    with pytest.raises(char.CharacteriseError, match="did not finish within"):
        char.run_ngspice(tmp_path, "deck", "* deck\n", timeout=0.5)


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 1"))
    with pytest.raises(char.CharacteriseError, match="exit code 1"):
        char.run_ngspice(tmp_path, "deck", "* deck\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(char.CharacteriseError, match="not installed"):
        char.run_ngspice(tmp_path, "deck", "* deck\n")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(char.CharacteriseError, match="no .*spiceinit"):
        char.spice_folder(tmp_path, "dor8_1", TT, 0)


# inputs

def test_missing_netlist_fails(tmp_path, capsys):
    code = char.main(["dor8_1", "--netlist", str(tmp_path / "none.spice"), "--runs", str(tmp_path), "--out", str(tmp_path)])
    assert code == 1
    assert "none.spice" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.lib"))


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text(".subckt dor4_1 A0 A1 A2 A3 CLK Z VDD VSS\n.ends\n")
    with pytest.raises(char.CharacteriseError, match="no .subckt dor8_1"):
        char.read_ports(path, "dor8_1")


def test_wrong_ports_fail():
    with pytest.raises(char.CharacteriseError, match="ports"):
        char.check_ports(["A0", "A1", "CLK", "Z", "VDD", "VSS"], CELL)
    char.check_ports([*CELL.inputs, "Z", "VDD", "VSS"], CELL)


def test_lef_area(tmp_path):
    # 15 sites of 0.48 um by the 3.78 um row
    assert char.lef_area(ROOT / "cells/dor8_1/dor8_1.lef", "dor8_1") == pytest.approx(15 * 0.48 * 3.78)
    path = tmp_path / "a.lef"
    path.write_text("MACRO dor8_1\n  CLASS CORE ;\nEND dor8_1\n")
    with pytest.raises(char.CharacteriseError, match="no SIZE"):
        char.lef_area(path, "dor8_1")


def test_no_workers_fail():
    with pytest.raises(char.CharacteriseError, match="at least one"):
        char.characterise("dor8_1", ["tt"], 0, "build/char", "none.spice", "none.lef")


# choices

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_either_order(order):
    states = [("A0",), ("A1",)][::order]
    delays = [[1.0, 2.0, 3.0], [1.0, 2.0, 3.5]][::order]
    assert char.slowest(states, delays) == ("A1",)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_at_most_points_either_order(order):
    # slower at two points of three wins over a larger sum
    states = [("A0",), ("A1",)][::order]
    delays = [[1.1, 2.1, 3.0], [1.0, 2.0, 4.0]][::order]
    assert char.slowest(states, delays) == ("A0",)


def test_slowest_tie_goes_to_the_first():
    assert char.slowest([("A3",), ("A1",)], [[1.0, 2.0], [1.0, 2.0]]) == ("A3",)
    with pytest.raises(char.CharacteriseError):
        char.slowest([], [])


def truth(expression, state):
    words = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return eval(words, {}, dict(state))


def test_clock_conditions_split_every_switching_state():
    (alone, singles), (several, groups) = CELL.clock_groups()
    assert singles == [(pin,) for pin in CELL.data] and tuple(CELL.data) in groups
    for levels in itertools.product((0, 1), repeat=len(CELL.data)):
        state = dict(zip(CELL.data, levels))
        high = sum(levels)
        assert truth(alone, state) == (high == 1)
        assert truth(several, state) == (high >= 2)


def test_leakage_conditions_split_every_state():
    classes = char.leakage_classes(CELL)
    for levels in itertools.product((0, 1), repeat=len(CELL.inputs)):
        state = dict(zip(CELL.inputs, levels))
        held = [when for when, holds in classes if holds(state)]
        assert len(held) == 1
        assert truth(held[0], state)


def test_input_energy_weights():
    cases = char.energy_trials(CELL, "A3", [0.0186 * NS], 0.001 * PF)
    assert [weight for weight, _ in cases] == [1, 127, 127]
    lone = cases[0][1][0]
    assert lone.start == char.levels(CELL) and lone.event == ("A3", 1) and not lone.moves
    assert char.value_of(CELL, char.final_state(CELL, cases[2][1][1])) == 1


def test_ramp_meets_the_slew():
    trial = char.Trial(char.levels(CELL), (), ("CLK", 1), 0.3294 * NS, 0.001 * PF, ())
    points = [float(word) for word in char.pwl(CELL, trial, 1.2)["CLK"].split()]
    start, low, end, high = points[2:6]
    assert (low, high) == (0.0, 1.2)
    assert 0.6 * (end - start) == pytest.approx(0.3294 * NS)
