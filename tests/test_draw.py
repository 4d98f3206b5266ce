import subprocess

import pytest

from conftest import ROOT, built
from fendo import draw

LOG_DONE = """\
2026-01-01 00:00:00       pathfinder     INFO: Routing iteration 0
2026-01-01 00:00:01       pathfinder     INFO: Routing iteration 1
2026-01-01 00:00:02       pathfinder     INFO: Global routing done in 1 iterations
2026-01-01 00:00:03       pathfinder     INFO: Routing iteration 0
2026-01-01 00:00:03       pathfinder     INFO: Global routing done in 0 iterations
"""


def test_route_record_counts_the_signal_routing():
    assert draw.route_record(LOG_DONE) == {"converged": True, "iterations": 2}


def test_route_record_of_a_router_that_gave_up():
    log = "\n".join(f"x pathfinder INFO: Routing iteration {i}" for i in range(100))
    assert draw.route_record(log) == {"converged": False, "iterations": 100}


def test_route_record_of_an_empty_log():
    assert draw.route_record("") == {"converged": False, "iterations": 0}


def test_missing_placement_fails(tmp_path):
    with pytest.raises(draw.DrawError, match="no placement"):
        draw.draw("dor8_1", built("lclayout/dor8_1.sp"), tmp_path, tmp_path / "none.json")


def test_garbled_deck_fails(tmp_path):
    deck = tmp_path / "dor8_1.sp"
    deck.write_text(".subckt dor8_1 A Z VDD VSS\nM1 Z A VSS\n")
    with pytest.raises(draw.DrawError, match="lclayout failed"):
        draw.draw("dor8_1", deck, tmp_path / "out", ROOT / "cells/dor8_1/placement.json")


def test_old_log_is_not_read_as_this_run(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "dor8_1.lclayout.log").write_text(LOG_DONE + "x standalone INFO: LVS result: SUCCESS\n")
    deck = tmp_path / "dor8_1.sp"
    deck.write_text(".subckt dor8_1 A Z VDD VSS\nM1 Z A VSS\n")
    with pytest.raises(draw.DrawError):
        draw.draw("dor8_1", deck, out, ROOT / "cells/dor8_1/placement.json")
    assert "converged\": false" in (out / "dor8_1.route.json").read_text()


def test_every_draw_works_in_a_folder_of_its_own(tmp_path, monkeypatch):
    folders = []

    def lclayout_stand_in(command, cwd, **kwargs):
        folders.append(cwd)
        assert (cwd / "cell.sp").is_file() and not (cwd / "out" / "dor8_1.gds").exists()
        return subprocess.CompletedProcess(command, 1, "", "")

    monkeypatch.setattr(draw.subprocess, "run", lclayout_stand_in)
    deck = tmp_path / "dor8_1.sp"
    deck.write_text(".subckt dor8_1 A Z VDD VSS\n.ends\n")
    placement = ROOT / "cells/dor8_1/placement.json"
    for out in ("first", "second"):
        with pytest.raises(draw.DrawError):
            draw.draw("dor8_1", deck, tmp_path / out, placement)
    assert len(set(folders)) == 2
    assert len({len(str(folder)) for folder in folders}) == 1
    assert not any(folder.exists() for folder in folders)
