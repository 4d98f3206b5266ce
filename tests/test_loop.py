from pathlib import Path

import pytest

from fendo import loop, place, render, select

ROOT = Path(__file__).resolve().parent.parent
GRID = """[loop]
class_passes = 3
route_iterations = 100

[grid]
pulldown_w = [0.5, 0.66]
footer_w = [0.66, 1.32]
precharge_w = [0.5]
keeper_w = [0.22]
keeper_l = [0.13]
out_n_w = [0.3]
out_p_w = [0.9, 1.8]
"""
LIMITS = {"clk_z_ps": (None, 200.0), "in_z_ps": (None, 200.0), "dyn_mv": (300.0, None), "clk_uw": (None, 5.0)}


def write(tmp_path, text):
    path = tmp_path / "loop.toml"
    path.write_text(text)
    return path


def test_grid_points_come_in_grid_order(tmp_path):
    settings, grid = loop.read_grid(write(tmp_path, GRID))
    assert settings == {"class_passes": 3, "route_iterations": 100}
    found = loop.points(grid)
    assert len(found) == 8
    assert found[0]["pulldown_w"] == 0.5 and found[0]["out_p_w"] == 0.9
    assert found[1]["out_p_w"] == 1.8
    assert found[-1]["pulldown_w"] == 0.66 and found[-1]["footer_w"] == 1.32


@pytest.mark.parametrize("change", [
    ("class_passes = 3", "class_passes = 0"),
    ("class_passes = 3", "class_passes = 2.5"),
    ("route_iterations = 100", "route_iterations = true"),
    ("out_n_w = [0.3]", "out_n_w = []"),
    ("out_n_w = [0.3]", "out_n_w = [0.3, 0.3]"),
    ("out_n_w = [0.3]", "out_n_w = [0.0]"),
    ("out_n_w = [0.3]", 'out_n_w = ["0.3"]'),
    ("out_n_w = [0.3]\n", ""),
    ("keeper_l = [0.13]", "keeper_l = [0.13, 0.2]"),
    ("[loop]", "[loop]\nworkers = 2"),
    ("[grid]", "[grid]\nfooter_l = [0.13]"),
    ("[grid]", "[grd]"),
])
def test_a_broken_grid_fails(tmp_path, change):
    old, new = change
    assert old in GRID
    with pytest.raises(loop.LoopError):
        loop.read_grid(write(tmp_path, GRID.replace(old, new)))


def test_a_missing_or_garbled_grid_fails(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.read_grid(tmp_path / "missing.toml")
    with pytest.raises(loop.LoopError):
        loop.read_grid(write(tmp_path, "[loop\nclass_passes = 3\n"))


def test_sites_agree_with_the_committed_cell():
    # the committed dor8_1 has 11 columns, and its LEF is 7.20 um wide, 7.20 / 0.48 = 15 sites
    lef = (ROOT / "cells" / "dor8_1" / "dor8_1.lef").read_text().split()
    width = float(lef[lef.index("SIZE") + 1])
    assert width / 0.48 == pytest.approx(15)
    assert loop.sites(place.columns(ROOT / "cells" / "dor8_1" / "placement.json")) == 15
    assert loop.sites(11) == 15
    assert loop.sites(10) == 14
    assert loop.sites(12) == 17


def test_finger_patterns_follow_the_row():
    widths = {"nmos": 0.66, "pmos": 0.94}
    size = {"pulldown_w": 0.5, "footer_w": 0.66, "precharge_w": 0.5, "keeper_w": 0.22, "keeper_l": 0.13,
            "out_n_w": 0.45, "out_p_w": 0.9}
    assert loop.pattern(size, widths) == "f1p1n1P1"
    assert loop.pattern(dict(size, footer_w=1.32, out_p_w=1.8), widths) == "f2p1n1P2"
    assert loop.pattern(dict(size, out_p_w=0.94), widths) == "f1p1n1P1"
    assert loop.pattern(dict(size, out_p_w=0.95), widths) == "f1p1n1P2"


def screen_figures(delay=150.0, power=1.0):
    return {f"screen_{name}_{corner}": (power if name == "clk_uw" else delay)
            for name in loop.SCREENED for corner in loop.CORNERS}


def test_the_screen_drops_only_delay_and_clock_power_misses():
    assert loop.screen_passes(screen_figures(200.0, 5.0), LIMITS)
    assert not loop.screen_passes(screen_figures(200.001, 1.0), LIMITS)
    assert not loop.screen_passes(screen_figures(150.0, 5.001), LIMITS)
    one = screen_figures()
    one["screen_in_z_ps_ss"] = 200.5
    assert not loop.screen_passes(one, LIMITS)


def test_a_batch_takes_the_lowest_clock_power_first():
    low = {"point": 7, "screen_power": 1.0, "margin": 0.01}
    high = {"point": 2, "screen_power": 2.0, "margin": 0.30}
    middle = {"point": 5, "screen_power": 1.5, "margin": 0.20}
    for members in ([low, high, middle], [high, middle, low]):
        assert [record["point"] for record in loop.batch(members, 2)] == [7, 5]
    assert [record["point"] for record in loop.batch([high], 2)] == [2]


def test_equal_clock_power_goes_to_the_larger_margin_in_both_orders():
    first = {"point": 1, "screen_power": 1.0, "margin": 0.05}
    second = {"point": 2, "screen_power": 1.0, "margin": 0.10}
    assert loop.batch([first, second], 1)[0]["point"] == 2
    assert loop.batch([second, first], 1)[0]["point"] == 2


def test_the_record_reads_back(tmp_path):
    size = {"pulldown_w": 0.5, "footer_w": 0.66, "precharge_w": 0.5, "keeper_w": 0.22, "keeper_l": 0.13,
            "out_n_w": 0.45, "out_p_w": 0.9}
    records = [
        {"point": 0, **size, "pattern": "f1p1n1P1", "sites": 14, "stage": "screened_out", **screen_figures(344.6),
         "probe": "not_run", "verdict": "not_judged", "missed": ""},
        {"point": 1, **size, "pattern": "f1p1n1P1", "sites": 14, "stage": "simulated", **screen_figures(150.0),
         **{f"{name}_{corner}": value for name, value in (("clk_z_ps", 190.0), ("in_z_ps", 180.0),
                                                          ("dyn_mv", 500.0), ("clk_uw", 1.3))
            for corner in loop.CORNERS},
         "probe": "pass", "verdict": "pass", "missed": ""},
    ]
    path = tmp_path / "loop.csv"
    loop.write_record(path, records, "dor8_1", "a note")
    read = select.read_record(path)
    assert [record["stage"] for record in read] == ["screened_out", "simulated"]
    assert select.choose(read, LIMITS)["point"] == 1
    assert path.read_text().splitlines()[1] == "# a note"


def test_the_loop_reads_its_rows_from_the_limits_file():
    found = select.limits("dor8_1", ROOT / "signoff" / "fendo.limits.toml")
    assert set(found) == set(LIMITS)
    assert found["clk_z_ps"][1] == 200
    assert render.SIZES == tuple(loop.COLUMNS[1:1 + len(render.SIZES)])


# drawing stages

SIZE = {"pulldown_w": 0.5, "footer_w": 0.66, "precharge_w": 0.5, "keeper_w": 0.22, "keeper_l": 0.13,
        "out_n_w": 0.45, "out_p_w": 0.9}


class Finished:
    def __init__(self, returncode):
        self.returncode, self.stdout, self.stderr = returncode, "", f"exit {returncode}"


def visit_failing(tmp_path, monkeypatch, failing, draws=True):
    """Visits one point with every step stood in for, the step whose command holds failing exiting 1."""
    def draw_stand_in(*args, **kwargs):
        if not draws:
            raise loop.draw.DrawError("lclayout failed on dor8_1 (exit 1)")

    def run_stand_in(command, **kwargs):
        return Finished(1 if failing in command else 0)

    monkeypatch.setattr(loop.draw, "draw", draw_stand_in)
    monkeypatch.setattr(loop.subprocess, "run", run_stand_in)
    record = {"point": 3, **SIZE}
    return loop.visit("dor8_1", record, None, tmp_path / "root", LIMITS, 1, tmp_path / "runs")


@pytest.mark.parametrize("failing, stage", [
    ("fendo.finish", "finish_failed"),
    ("fendo.lef", "lef_failed"),
    ("extract", "extraction_failed"),
])
def test_each_drawing_step_has_its_own_stage(tmp_path, monkeypatch, failing, stage):
    record = visit_failing(tmp_path, monkeypatch, failing)
    assert record["stage"] == stage
    assert "exit 1" in record["failure"]


def test_a_failed_draw_is_a_layout_failure(tmp_path, monkeypatch):
    record = visit_failing(tmp_path, monkeypatch, "nothing", draws=False)
    assert record["stage"] == "layout_failed"
    assert "lclayout failed" in record["failure"]


def test_an_extraction_without_its_netlist_fails(tmp_path, monkeypatch):
    record = visit_failing(tmp_path, monkeypatch, "nothing")
    assert record["stage"] == "extraction_failed"
    assert "wrote no" in record["failure"]


def test_every_failure_stage_reads_back(tmp_path):
    records = [{"point": point, **SIZE, "pattern": "f1p1n1P1", "sites": 14, "stage": stage, **screen_figures(150.0),
                "probe": "not_run", "verdict": "not_judged", "missed": ""}
               for point, stage in enumerate(("layout_failed", "finish_failed", "lef_failed", "extraction_failed"))]
    path = tmp_path / "loop.csv"
    loop.write_record(path, records, "dor8_1")
    assert [record["stage"] for record in select.read_record(path)] == [record["stage"] for record in records]


def test_the_committed_record_reads():
    records = select.read_record(ROOT / "cells" / "dor8_1" / "loop.csv")
    assert len(records) == 16 and {record["stage"] for record in records} == {"screened_out"}


# screen delay margin

def test_delay_limit_needs_a_positive_max():
    assert loop.delay_limit(LIMITS) == 200.0
    assert loop.delay_limit(dict(LIMITS, clk_z_ps=(None, 1e-9))) == 1e-9
    for bounds in ((None, None), (100.0, None), (None, 0.0), (None, -1.0)):
        with pytest.raises(loop.LoopError, match="positive max"):
            loop.delay_limit(dict(LIMITS, clk_z_ps=bounds))


@pytest.mark.parametrize("clock, data", [(150.0, 180.0), (180.0, 150.0)])
def test_screen_margin_takes_the_slower_delay_in_both_orders(clock, data):
    record = {"screen_clk_z_ps_ss": clock, "screen_in_z_ps_ss": data}
    assert loop.screen_margin(record, 200.0) == pytest.approx(0.1)


def test_a_limits_file_without_a_delay_max_stops_the_loop(tmp_path):
    spec = (ROOT / "signoff" / "fendo.limits.toml").read_text()
    row = 'figure = "dor8_1_delay.clk_z_ps"\nmax = 200\n'
    assert row in spec
    path = tmp_path / "limits.toml"
    path.write_text(spec.replace(row, row.replace("max = 200", "min = 1")))
    with pytest.raises(loop.LoopError, match="positive max"):
        loop.run("dor8_1", path, tmp_path / "none.toml", tmp_path / "runs", 1, tmp_path / "out", log=lambda text: None)
    assert not (tmp_path / "runs").exists()
