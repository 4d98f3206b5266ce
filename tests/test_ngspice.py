import os

import pytest

from conftest import ROOT
from fendo import ngspice

CASES = ROOT / "tests" / "cases"
ABORTED = CASES / "ngspice_aborted.txt"
MARGIN = CASES / "ngspice_margin.txt"
MARGIN_STOP = 6.2e-9
PDK_ROOT = os.environ["PDK_ROOT"]


def edited(tmp_path, source, old=None, new=""):
    text = source.read_text()
    if old is not None:
        assert old in text, f"{old!r} is not in {source.name}"
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def added(tmp_path, line):
    return edited(tmp_path, MARGIN, "dyn_mv = ", f"{line}\ndyn_mv = ")


# recorded logs

def test_clean_margin_log_passes():
    text = ngspice.check(MARGIN, 0, [MARGIN_STOP])
    assert "dyn_mv = 5.786151e+02" in text


def test_aborted_log_fails():
    # the log still holds a figure, taken over the part of the window that ran
    assert "lowest = 0.000000e+00" in ABORTED.read_text()
    with pytest.raises(ngspice.SpiceError, match="exit code 1 .*Timestep too small"):
        ngspice.check(ABORTED, 1, [3e-9])
    with pytest.raises(ngspice.SpiceError, match="Timestep too small"):
        ngspice.check(ABORTED, 0, [3e-9])


def test_missing_log_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="cannot read"):
        ngspice.check(tmp_path / "none.log", 0, [])


def test_exit_code_fails_a_clean_log():
    with pytest.raises(ngspice.SpiceError, match="exit code 1$"):
        ngspice.check(MARGIN, 1, [MARGIN_STOP])


@pytest.mark.parametrize("line, message", [
    ("doAnalyses: TRAN:  Timestep too small; time = 5.2e-09, timestep = 1.25e-24: cause unrecorded.", "Timestep too small"),
    ("tran simulation(s) aborted", "aborted"),
    ("Error: Could not find include file dor8_1.spice", "Could not find include file"),
    ("Error on line 14 :", "Error on line 14"),
    ("Warning: singular matrix:  check nodes x1.dyn and vdd#branch", "singular matrix"),
    (" meas tran lowest min v(x1.dyn) from=5e-09 to=6e-09 failed!", "measure lowest failed"),
    ("Error: measure  lowest  min : out of interval", "measure lowest failed"),
    ("ERROR: fatal error in ngspice, exit(1)", "fatal"),
])
def test_each_failure_line_fails(tmp_path, line, message):
    with pytest.raises(ngspice.SpiceError, match=message):
        ngspice.check(added(tmp_path, line), 0, [MARGIN_STOP])


def test_aborted_transient_fails_on_its_end_alone(tmp_path):
    path = edited(tmp_path, ABORTED)
    text = "\n".join(line for line in path.read_text().splitlines()
                     if not ngspice.FAILURE.match(line) and "no simulations run" not in line)
    path.write_text(text)
    with pytest.raises(ngspice.SpiceError, match="stopped at 1.5e-09 s, short of its stop at 3e-09 s"):
        ngspice.check(path, 0, [3e-9])


def test_end_just_inside_and_just_past_the_tolerance():
    closest = MARGIN_STOP / (1 - ngspice.END_TOLERANCE)
    ngspice.check(MARGIN, 0, [closest * (1 - 1e-9)])
    with pytest.raises(ngspice.SpiceError, match="short of its stop"):
        ngspice.check(MARGIN, 0, [closest * (1 + 1e-9)])


def test_missing_extra_or_garbled_end_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="1 transient ends printed for 2 transients"):
        ngspice.check(MARGIN, 0, [MARGIN_STOP, MARGIN_STOP])
    with pytest.raises(ngspice.SpiceError, match="1 transient ends printed for 0 transients"):
        ngspice.check(MARGIN, 0, [])
    with pytest.raises(ngspice.SpiceError, match="0 transient ends printed for 1"):
        ngspice.check(edited(tmp_path, MARGIN, "transient0_end = 6.200000e-09\n"), 0, [MARGIN_STOP])
    with pytest.raises(ngspice.SpiceError, match="not a number"):
        ngspice.check(edited(tmp_path, MARGIN, "6.200000e-09", "6.2O0000e-09"), 0, [MARGIN_STOP])


# decks

def test_every_transient_of_a_control_block_prints_its_end():
    deck = "\n".join(["* two runs", ".tran 1p 9n", ".control", "tran 1p 2.18e-09 0 1e-12", "destroy all",
                      "  tran 1p 6.2n", ".endc", ".end"])
    text, stops = ngspice.with_ends(deck)
    assert stops == [pytest.approx(2.18e-9), pytest.approx(6.2e-9)]
    lines = text.splitlines()
    assert lines[lines.index("tran 1p 2.18e-09 0 1e-12") + 1:][:2] == ["let transient0_end = vecmax(time)",
                                                                       "print transient0_end"]
    assert lines[lines.index("  tran 1p 6.2n") + 2] == "print transient1_end"
    assert lines[1] == ".tran 1p 9n" and lines[2] == ".control"


def test_stop_times():
    assert ngspice.seconds("40n") == pytest.approx(40e-9)
    assert ngspice.seconds("6.2ns") == pytest.approx(6.2e-9)
    assert ngspice.seconds("1meg") == pytest.approx(1e6)
    assert ngspice.seconds("2.18e-09") == pytest.approx(2.18e-9)
    for word in ("2x", "n", "{period}"):
        with pytest.raises(ngspice.SpiceError, match="cannot read the time"):
            ngspice.seconds(word)
    with pytest.raises(ngspice.SpiceError, match="without a stop time"):
        ngspice.with_ends(".control\ntran 1p\n.endc\n")


# runs

def test_aborted_deck_fails_in_ngspice(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="Timestep too small"):
        ngspice.run(tmp_path, "aborted", (CASES / "ngspice_aborted.sp").read_text(), PDK_ROOT, 60)
    assert "transient0_end = 1.500000e-09" in (tmp_path / "aborted.log").read_text()


def test_deck_without_the_latch_passes_in_ngspice(tmp_path):
    deck = (CASES / "ngspice_aborted.sp").read_text().replace("time > 1.5e-9 ? v(node) + 1 : 0", "v(in)")
    text = ngspice.run(tmp_path, "clean", deck, PDK_ROOT, 60)
    assert "transient0_end = 3.000000e-09" in text


def test_missing_kit_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="PDK_ROOT=.*nokit"):
        ngspice.spiceinit(tmp_path, tmp_path / "nokit")
