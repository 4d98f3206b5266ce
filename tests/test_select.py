import pytest

from conftest import ROOT
from fendo import select

CASES = ROOT / "tests" / "cases"
LIMITS = {"clk_z_ps": (None, 200.0), "in_z_ps": (None, 200.0), "dyn_mv": (300.0, None), "clk_uw": (None, 5.0)}


def chosen(case):
    return select.choose(select.read_record(CASES / case), LIMITS)["point"]


def rewritten(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text, f"{old!r} is not in {case}"
    path = tmp_path / case
    path.write_text(text.replace(old, new, 1))
    return path


# limits file

def test_limits_from_the_signoff_file():
    assert select.limits("dor8_1", ROOT / "signoff" / "fendo.limits.toml") == LIMITS


SPEC = """[[spec]]
name = "dor8_1_clk_z"
figure = "dor8_1_delay.clk_z_ps"
max = 200

[[spec]]
name = "dor8_1_in_z"
figure = "dor8_1_delay.in_z_ps"
max = 200

[[spec]]
name = "dor8_1_margin"
figure = "dor8_1_margin.dyn_mv"
min = 300

[[spec]]
name = "dor8_1_clk_power"
figure = "dor8_1_power.clk_uw"
max = 5
"""


def test_limits_from_a_small_file(tmp_path):
    path = tmp_path / "l.toml"
    path.write_text(SPEC)
    assert select.limits("dor8_1", path) == LIMITS


@pytest.mark.parametrize("old, new, message", [
    ('name = "dor8_1_margin"', 'name = "dor8_1_noise"', "one row dor8_1_margin"),
    ("max = 5", 'max = "5"', "not a number"),
    ("max = 5", "max = true", "not a number"),
    ("min = 300", "typ = 300", "neither a min nor a max"),
    ('figure = "dor8_1_power.clk_uw"', 'figure = "dor8_1_power.vdd_uw"', "not clk_uw"),
    ("max = 5\n", "max = 5\nstretch = true\n", "stretch row"),
    ('[[spec]]\nname = "dor8_1_in_z"', '[[spec]\nname = "dor8_1_in_z"', "cannot read"),
])
def test_faulty_limits_fail(tmp_path, old, new, message):
    assert old in SPEC
    path = tmp_path / "l.toml"
    path.write_text(SPEC.replace(old, new, 1))
    with pytest.raises(select.SelectError, match=message):
        select.limits("dor8_1", path)


def test_limits_of_an_unknown_cell_fail():
    with pytest.raises(select.SelectError, match="one row nocell_clk_z"):
        select.limits("nocell", ROOT / "signoff" / "fendo.limits.toml")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(select.SelectError, match="cannot read"):
        select.limits("dor8_1", tmp_path / "none.toml")


def test_duplicated_row_fails(tmp_path):
    path = tmp_path / "l.toml"
    path.write_text(SPEC + SPEC)
    with pytest.raises(select.SelectError, match="it has 2"):
        select.limits("dor8_1", path)


# verdicts

def test_recorded_verdicts_agree():
    for path in sorted(CASES.glob("loop_*.csv")):
        if "garbled" in path.name:
            continue
        for record in select.read_record(path):
            if record["stage"] == "simulated":
                judged = select.verdict(record, LIMITS)
                assert judged == (record["verdict"], record["missed"]), f"{path.name} point {record['point']}"


def test_just_past_each_limit_fails():
    records = select.read_record(CASES / "loop_limits_edge.csv")
    judged = [select.verdict(record, LIMITS) for record in records]
    assert judged == [("fail", ["clk_z_ps@ss"]), ("fail", ["in_z_ps@tt"]), ("fail", ["dyn_mv@ss"]),
                      ("fail", ["clk_uw@tt"]), ("pass", [])]


def test_verdict_needs_every_row():
    record = select.read_record(CASES / "loop_limits_edge.csv")[4]
    partial = {figure: bounds for figure, bounds in LIMITS.items() if figure != "dyn_mv"}
    with pytest.raises(select.SelectError, match="needs exactly"):
        select.verdict(record, partial)


def test_verdict_needs_the_post_layout_figures():
    record = select.read_record(CASES / "loop_screen_fooled.csv")[0]
    with pytest.raises(select.SelectError, match="not a number"):
        select.verdict(record, LIMITS)


# choice

def test_screen_passing_point_failing_extraction_is_not_chosen():
    assert chosen("loop_screen_fooled.csv") == 2


@pytest.mark.parametrize("case, point", [("loop_sites_small_first.csv", 0), ("loop_sites_small_last.csv", 2)])
def test_fewest_sites_chosen(case, point):
    assert chosen(case) == point


@pytest.mark.parametrize("case, point", [("loop_power_low_first.csv", 1), ("loop_power_low_last.csv", 2)])
def test_equal_sites_lower_clock_power_chosen(case, point):
    assert chosen(case) == point


def test_equal_power_lower_slow_delay_then_grid_order():
    assert chosen("loop_slow_delay.csv") == 1


def test_probe_failure_passes_over_the_smallest_point():
    assert chosen("loop_probe_failed.csv") == 2


def test_point_on_every_limit_chosen():
    assert chosen("loop_limits_edge.csv") == 4


# no passing point

def test_no_pass_names_the_closest_simulated_point():
    with pytest.raises(select.SelectError, match=r"post-layout figures is point 1 \(13 sites\), which misses in_z_ps@ss"):
        chosen("loop_none_pass.csv")


def test_no_pass_names_a_point_that_failed_the_probe():
    records = [record for record in select.read_record(CASES / "loop_probe_failed.csv") if record["point"] != 2]
    with pytest.raises(select.SelectError, match="point 1 .* meets every row but has probe fail"):
        select.choose(records, LIMITS)


def test_no_pass_falls_back_to_the_screen():
    with pytest.raises(select.SelectError, match="screen figures is point 1, which misses clk_uw@ss"):
        chosen("loop_none_simulated.csv")


def test_no_pass_and_no_screen_says_so():
    with pytest.raises(select.SelectError, match="none was screened"):
        chosen("loop_none_screened.csv")


# garbled records

@pytest.mark.parametrize("case, message", [
    ("loop_garbled_column.csv", "header lacks probe"),
    ("loop_garbled_stage.csv", "stage 'extracted'"),
    ("loop_garbled_figure.csv", "dyn_mv_ss empty beside"),
    ("loop_garbled_number.csv", "clk_uw_tt is 'n/a'"),
    ("loop_garbled_point.csv", "point 0 is also on line 3"),
])
def test_garbled_record_fails(case, message):
    with pytest.raises(select.SelectError, match=message):
        select.read_record(CASES / case)


@pytest.mark.parametrize("old, new, message", [
    (",pass,pass,\n", ",pass,pass\n", "fields, the header has"),
    (",pass,pass,\n", ",pass,pass,,\n", "fields, the header has"),
    (",pass,pass,\n", ",pass,pass,slow\n", "missed row 'slow'"),
    (",pass,pass,\n", ",maybe,pass,\n", "probe 'maybe'"),
    ("131.0,193.6,124.0,185.2,415.0,342.0,3.3,4.2,pass,pass,", ",,,,,,,,pass,pass,",
     "simulated point needs its post-layout figures"),
    (",13,simulated,", ",,simulated,", "needs its sites"),
    (",13,simulated,", ",13.5,simulated,", "not a whole number"),
    (",13,simulated,", ",13,not_drawn,", "not_drawn point has post-layout figures"),
    ("\n2,0.42,1.04,", "\n2,0.42,nan,", "not a finite number"),
    ("\n2,0.42,1.04,", "\n-2,0.42,1.04,", "below 0"),
    ("\n2,0.42,1.04,", "\n\n2,0.42,1.04,", "0 fields"),
    (",11,screened_out,112.0,232.0,", ",11,screened_out,,232.0,", "screen_clk_z_ps_tt empty"),
    ("keeper_l,", "keeper_len,", "header lacks keeper_l; has unknown keeper_len"),
])
def test_garbled_line_fails(tmp_path, old, new, message):
    with pytest.raises(select.SelectError, match=message):
        select.read_record(rewritten(tmp_path, "loop_screen_fooled.csv", old, new))


def test_screened_out_point_without_screen_figures_fails(tmp_path):
    path = rewritten(tmp_path, "loop_screen_fooled.csv", ",11,screened_out,112.0,232.0,106.0,221.0,3.0,3.9,",
                     ",11,screened_out,,,,,,,")
    with pytest.raises(select.SelectError, match="needs its screen figures"):
        select.read_record(path)


def test_record_with_only_a_header_fails(tmp_path):
    text = (CASES / "loop_screen_fooled.csv").read_text().splitlines()
    path = tmp_path / "loop.csv"
    path.write_text("\n".join(text[:2]) + "\n")
    with pytest.raises(select.SelectError, match="has no points"):
        select.read_record(path)


def test_record_with_only_comments_fails(tmp_path):
    path = tmp_path / "loop.csv"
    path.write_text("# dor8_1\n")
    with pytest.raises(select.SelectError, match="no header line"):
        select.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(select.SelectError, match="cannot read"):
        select.read_record(tmp_path / "loop.csv")
