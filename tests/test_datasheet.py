import pytest

from fendo import datasheet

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
