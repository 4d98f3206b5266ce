import pytest

from fendo import verilog

MODEL = """`timescale 1ns/10ps
`celldefine
module dor2_1 (Z, A0, A1, CLK);

	output Z;
	input A0, A1, CLK;

	wire any;

	or (any, A0, A1);
	and (Z, CLK, any);

endmodule
`endcelldefine
"""


def delay_table(kind, rows):
    values = ", \\\n".join(f'"{", ".join(str(value) for value in row)}"' for row in rows)
    return (f'{kind} (delay_2x2) {{ index_1 ("0.0186, 0.3294"); index_2 ("0.001, 0.0648"); values ({values}); }}\n')


def lib_text(clock_tables):
    groups = "".join(f'timing () {{ related_pin : "CLK"; when : "{when}"; {delay_table("cell_rise", rise)} {delay_table("cell_fall", fall)} }}\n'
                     for when, rise, fall in clock_tables)
    groups += f'timing () {{ related_pin : "A0"; {delay_table("cell_rise", [[0.1, 0.3], [0.2, 0.4]])} }}\n'
    return ("library (test) {\n cell (dor2_1) {\n pin (A0) { direction : input; }\n"
            f" pin (Z) {{ direction : output; function : \"CLK&(A0|A1)\";\n{groups} }}\n }}\n}}\n")


def test_grid_point_and_midpoint(tmp_path):
    path = tmp_path / "a.lib"
    path.write_text(lib_text([("A0&!A1", [[0.1, 0.3], [0.2, 0.4]], [[0.1, 0.3], [0.2, 0.4]])]))
    delays = verilog.path_delays(verilog.read_cell(path, "dor2_1"), "Z", slew=0.0186, load=0.001)
    assert delays["CLK"] == pytest.approx((0.1, 0.1))
    middle = verilog.path_delays(verilog.read_cell(path, "dor2_1"), "Z", slew=(0.0186 + 0.3294) / 2, load=(0.001 + 0.0648) / 2)
    assert middle["A0"] == (pytest.approx(0.25), None)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_conditional_arc_either_order(tmp_path, order):
    fast = ("A0&!A1", [[0.1, 0.3], [0.2, 0.4]], [[0.5, 0.6], [0.7, 0.8]])
    slow = ("A0&A1", [[0.15, 0.3], [0.2, 0.4]], [[0.4, 0.6], [0.7, 0.8]])
    path = tmp_path / "a.lib"
    path.write_text(lib_text([fast, slow][::order]))
    delays = verilog.path_delays(verilog.read_cell(path, "dor2_1"), "Z", slew=0.0186, load=0.001)
    assert delays["CLK"] == pytest.approx((0.15, 0.5))


@pytest.mark.parametrize("sense, path", [
    ("positive_unate", "(posedge A0 => (Z : A0)) = 0.195;"),
    ("negative_unate", "(negedge A0 => (Z : A0)) = 0.195;"),
])
def test_rise_only_arc_writes_only_its_rise(tmp_path, sense, path):
    lib = tmp_path / "a.lib"
    lib.write_text(lib_text([]).replace('related_pin : "A0";', f'related_pin : "A0"; timing_sense : {sense};'))
    model = tmp_path / "dor2_1.v"
    model.write_text(MODEL)
    assert verilog.main(["dor2_1", "--lib", str(lib), "--model", str(model)]) == 0
    assert f"\t\t{path}" in model.read_text().splitlines()
    assert verilog.path_delays(verilog.read_cell(lib, "dor2_1"), "Z", slew=0.0186, load=0.0648)["A0"] == (pytest.approx(0.3), None)


def test_fall_only_arc_writes_only_its_fall():
    block = verilog.specify({"A0": (None, 0.2)}, "Z", {"A0": ["positive_unate"]})
    assert "\t\t(negedge A0 => (Z : A0)) = 0.200;" in block.splitlines()


def test_one_edge_arc_of_two_senses_fails():
    with pytest.raises(verilog.VerilogError, match="positive_unate and negative_unate"):
        verilog.specify({"A0": (0.2, None)}, "Z", {"A0": ["positive_unate", "negative_unate"]})


def test_both_edges_write_one_path():
    block = verilog.specify({"CLK": (0.27, 0.281)}, "Z", {})
    assert block.splitlines()[1] == "\t\t(CLK => Z) = (0.270, 0.281);"


@pytest.mark.parametrize("sense", ["non_unate", None])
def test_one_edge_arc_without_a_sense_fails(tmp_path, sense, capsys):
    lib = tmp_path / "a.lib"
    text = lib_text([])
    if sense:
        text = text.replace('related_pin : "A0";', f'related_pin : "A0"; timing_sense : {sense};')
    lib.write_text(text)
    model = tmp_path / "dor2_1.v"
    model.write_text(MODEL)
    assert verilog.main(["dor2_1", "--lib", str(lib), "--model", str(model)]) == 1
    assert "input edge that drives it is unknown" in capsys.readouterr().err
    assert model.read_text() == MODEL


def test_point_outside_the_table_fails(tmp_path):
    path = tmp_path / "a.lib"
    path.write_text(lib_text([]))
    with pytest.raises(verilog.VerilogError, match="outside"):
        verilog.path_delays(verilog.read_cell(path, "dor2_1"), "Z", slew=0.0186, load=0.0649)


def test_missing_and_garbled_library_fail(tmp_path):
    with pytest.raises(verilog.VerilogError, match="cannot read"):
        verilog.read_cell(tmp_path / "none.lib", "dor2_1")
    garbled = tmp_path / "g.lib"
    garbled.write_text(lib_text([]).replace("0.0648", "0.06x48"))
    with pytest.raises(verilog.VerilogError):
        verilog.path_delays(verilog.read_cell(garbled, "dor2_1"), "Z")
    cut = tmp_path / "c.lib"
    cut.write_text(lib_text([])[:-4])
    with pytest.raises(verilog.VerilogError, match="not Liberty"):
        verilog.read_cell(cut, "dor2_1")
    other = tmp_path / "a.lib"
    other.write_text(lib_text([]))
    with pytest.raises(verilog.VerilogError, match="no cell"):
        verilog.read_cell(other, "dor8_1")


def test_rewrite_keeps_the_logic_and_is_stable():
    block = verilog.specify({"CLK": (0.27, 0.281), "A0": (0.253, 0.253)}, "Z")
    once = verilog.rewrite(MODEL, block, "// dor2_1: generated by python -m fendo.verilog")
    assert once.splitlines()[0] == "// dor2_1: generated by python -m fendo.verilog"
    assert "\t\t(CLK => Z) = (0.270, 0.281);" in once
    assert "and (Z, CLK, any);" in once and once.count("specify") == 2
    again = verilog.rewrite(once, verilog.specify({"CLK": (0.3, 0.3)}, "Z"), "// dor2_1: generated by python -m fendo.verilog")
    assert again.count("endspecify") == 1 and "A0 => Z" not in again
    assert verilog.rewrite(again, verilog.specify({"CLK": (0.3, 0.3)}, "Z"), "// dor2_1: generated by python -m fendo.verilog") == again


def test_two_modules_fail():
    with pytest.raises(verilog.VerilogError, match="one module"):
        verilog.rewrite(MODEL + MODEL, "\tspecify\n\tendspecify", "// x fendo.verilog")
