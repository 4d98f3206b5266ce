import json
from pathlib import Path

import pytest

from fendo import datasheet, runstamp

CASES = Path(__file__).resolve().parent / "cases"
HEADER = "row,where,value,unit,netlist\n"
ROWS = [
    ("dor8_1_clk_z", "tt", 269.6, "ps"), ("dor8_1_clk_z", "ss", 417.3, "ps"),
    ("dor8_1_in_z", "tt", 253.4, "ps"), ("dor8_1_in_z", "ss", 385.4, "ps"),
    ("dor8_1_margin", "tt", 578.6, "mV"), ("dor8_1_margin", "ss", 518.9, "mV"),
    ("dor8_1_clk_power", "tt", 1.35, "uW"), ("dor8_1_clk_power", "ss", 1.05, "uW"),
    ("dor8_1_area", "the bounding box of dor8_1", 31.6, "um2"),
]


def write_values(path, rows):
    path.write_text(HEADER + "".join(f"{name},{where},{value},{unit},layout\n" for name, where, value, unit in rows))
    return path


def test_spec_values_are_read_per_corner(tmp_path):
    values = datasheet.spec_values(write_values(tmp_path / "values.csv", ROWS), "dor8_1")
    assert values[("clk_z", "ss")] == 417.3
    assert values[("margin", "tt")] == 578.6
    assert len(values) == 8


def test_a_missing_corner_or_row_fails(tmp_path):
    for dropped in (1, 6):
        rows = ROWS[:dropped] + ROWS[dropped + 1:]
        with pytest.raises(datasheet.DatasheetError):
            datasheet.spec_values(write_values(tmp_path / "values.csv", rows), "dor8_1")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spec_values(tmp_path / "missing.csv", "dor8_1")


def test_a_cell_without_rows_is_named_by_its_own_row(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="has no dpe8_1_clk_z at tt"):
        datasheet.spec_values(write_values(tmp_path / "values.csv", ROWS), "dpe8_1")


def test_a_garbled_value_fails(tmp_path):
    rows = [(name, where, "4l7.3" if value == 417.3 else value, unit) for name, where, value, unit in ROWS]
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.spec_values(write_values(tmp_path / "values.csv", rows), "dor8_1")


def test_sites_are_whole(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO x\n  SIZE 6.72 BY 3.78 ;\nEND x\n")
    assert datasheet.sites(lef) == 14
    lef.write_text("MACRO x\n  SIZE 6.73 BY 3.78 ;\nEND x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sites(lef)
    lef.write_text("MACRO x\nEND x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sites(lef)


LIBRARY = """library (test) {
  cell (dor8_1) {
    leakage_power () { value : 1.5; when : "!CLK"; }
    leakage_power () { value : 2.5; when : "CLK&!A0"; }
    %s
    pin (A0) { direction : "input"; capacitance : 0.0014; }
    pin (Z) { direction : "output"; function : "CLK&A0"; }
  }
}
"""


def test_library_figures_need_three_leakage_states(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(LIBRARY % 'leakage_power () { value : 3.5; when : "CLK&A0"; }')
    capacitance, leakage = datasheet.library_figures(path, "dor8_1")
    assert capacitance == {"A0": pytest.approx(1.4)}
    assert leakage["CLK&A0"] == 3.5
    path.write_text(LIBRARY % "")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.library_figures(path, "dor8_1")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.library_figures(path, "dor4_1")


def report_with(tmp_path, **changes):
    """The recorded report in a folder of its own, beside its recorded stamp with changes."""
    report = tmp_path / "report.json"
    report.write_bytes((CASES / "datasheet_report.json").read_bytes())
    stamp = json.loads((CASES / "datasheet_run.json").read_text())
    for key, value in changes.items():
        if value is None:
            del stamp[key]
        else:
            stamp[key] = value
    (tmp_path / runstamp.NAME).write_text(json.dumps(stamp))
    return report


def test_run_label_takes_the_date_and_commit_of_the_run(tmp_path):
    label = datasheet.run_label(report_with(tmp_path))
    assert label == "signoff run of 2026-12-21 at commit 46c9242"
    label = datasheet.run_label(report_with(tmp_path, changed=True))
    assert label == "signoff run of 2026-12-21 at commit 46c9242 with uncommitted changes"


def test_report_without_a_stamp_fails():
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.run_label(CASES / "datasheet_report.json")


def test_stamp_without_a_date_or_commit_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no date"):
        datasheet.run_label(report_with(tmp_path, date=None))
    with pytest.raises(datasheet.DatasheetError, match="no commit"):
        datasheet.run_label(report_with(tmp_path, commit=None))
    with pytest.raises(datasheet.DatasheetError, match="whether the tree"):
        datasheet.run_label(report_with(tmp_path, changed=None))


def test_garbled_date_or_commit_fails(tmp_path):
    for changes in ({"date": "2026-12-32"}, {"date": "21.12.2026"}, {"date": 20261221},
                    {"commit": "46c9242"}, {"commit": "46c9242-dirty"}, {"commit": 46}):
        with pytest.raises(datasheet.DatasheetError, match="is not a"):
            datasheet.run_label(report_with(tmp_path, **changes))


def test_stamp_of_another_report_fails(tmp_path):
    report = report_with(tmp_path)
    report.write_text(report.read_text().replace('"OPEN"', '"PASS"'))
    with pytest.raises(datasheet.DatasheetError, match="another report"):
        datasheet.run_label(report)


def test_missing_or_unreadable_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.run_label(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"verdict": "OPEN", "checks": ')
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.run_label(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('["2026-12-21", "46c9242"]')
    with pytest.raises(datasheet.DatasheetError, match="not a sign-off report"):
        datasheet.run_label(tmp_path / "report.json")


def test_stamp_is_written_for_the_report_and_the_checkout(tmp_path):
    report = report_with(tmp_path)
    assert runstamp.main([str(report)]) == 0
    stamp = json.loads((tmp_path / runstamp.NAME).read_text())
    assert len(stamp["commit"]) == 40 and isinstance(stamp["changed"], bool)
    assert datasheet.run_label(report).startswith(f"signoff run of {stamp['date']} at commit {stamp['commit'][:7]}")


def test_stamp_of_a_missing_report_or_outside_a_checkout_fails(tmp_path):
    assert runstamp.main([str(tmp_path / "report.json")]) == 1
    report = report_with(tmp_path)
    with pytest.raises(runstamp.StampError, match="git"):
        runstamp.stamp(report, root=tmp_path)


def test_main_fails_on_a_run_without_a_date(tmp_path, capsys):
    out = tmp_path / "sheet.rst"
    code = datasheet.main(["dor8_1", "--report", str(report_with(tmp_path, date=None)), "--out", str(out)])
    assert code == 1
    assert "no date" in capsys.readouterr().err
    assert not out.exists()


CELL_TEXT = """The cell does one thing.

It does it twice.

Timing
------

Slow at ss.

Detail
~~~~~~

More.
"""


def test_cell_text_splits_opening_from_sections(tmp_path):
    path = tmp_path / "datasheet.rst"
    path.write_text(CELL_TEXT)
    text = datasheet.cell_text(path)
    assert text["opening"] == "The cell does one thing.\n\nIt does it twice."
    assert text["sections"].startswith("Timing\n------\n\nSlow at ss.")
    assert text["sections"].endswith("More.")
    path.write_text("The cell does one thing.\n")
    assert datasheet.cell_text(path) == {"opening": "The cell does one thing.", "sections": ""}


def test_cell_text_needs_an_opening_and_no_second_title(tmp_path):
    path = tmp_path / "datasheet.rst"
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.cell_text(path)
    path.write_text("Timing\n------\n\nSlow at ss.\n")
    with pytest.raises(datasheet.DatasheetError, match="no text before"):
        datasheet.cell_text(path)
    path.write_text("The cell does one thing.\n\nTiming\n======\n\nSlow at ss.\n")
    with pytest.raises(datasheet.DatasheetError, match="'='"):
        datasheet.cell_text(path)


def test_a_short_rule_under_a_line_is_no_section(tmp_path):
    path = tmp_path / "datasheet.rst"
    path.write_text("The cell does one thing\n--\n\nand no more.\n")
    assert datasheet.cell_text(path)["sections"] == ""


def test_sheet_holds_the_cell_text_and_the_run_of_its_figures():
    values = {(key, corner): 100.0 + index for index, (key, corner) in
              enumerate((key, corner) for key in datasheet.ROWS for corner in ("tt", "ss"))}
    corner_figures = {"rise_ps": 120.0, "fall_ps": 90.0, "switching_uw": 3.0}
    designs = {name: {"sites": 16, "tt": corner_figures, "ss": corner_figures}
               for name in ("dor8_1",) + datasheet.EQUIVALENTS}
    nets = {"kpex_fF": 2.0, "magic_fF": 2.2, "ratio": 0.91}
    kpex = {"kpex_version": "0.0", "engine": "2.5D", "nets": {"dyn": nets, "Z": nets}}
    libraries = {corner: ({"A0": 1.4, "CLK": 2.2}, {"!CLK": 1.0, "CLK&A0": 2.0, "CLK&!A0": 3.0})
                 for corner in ("tt", "ss")}
    label = "signoff run of 2026-12-21 at commit 46c9242"
    sheet = datasheet.build("dor8_1", values, {"designs": designs}, kpex, libraries, label)
    prose = datasheet.cell_text(datasheet.ROOT / "cells" / "dor8_1" / "datasheet.rst")

    assert "signoff run of 2026-12-21 at commit 46c9242" in sheet
    assert prose["opening"] in sheet
    assert sheet.rstrip().endswith(prose["sections"])
    assert sheet.count("footed domino OR") == 1
