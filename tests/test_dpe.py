import re

import pytest

from fendo import dpe
from fendo.render import RenderError

WIDTHS = {"nmos": 0.66, "pmos": 0.94}
SIZE = dict(chain_w=0.66, precharge_w=0.5, keeper_w=0.15, keeper_l=0.13, keeper_stack=2, out_n_w=0.45, out_p_w=0.9,
            inv_n_w=0.4, inv_p_w=0.6)


def devices(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if re.match(r"X?M", line)}


def test_dpe8_1_schematic_topology():
    lines = devices(dpe.render("dpe8_1", "schematic", SIZE, WIDTHS))
    assert len(lines) == 2 + 8 * 6 + 7 * 3
    assert lines["XMfoot"][:3] == ["f", "CLK", "VSS"]
    assert lines["XMla"][:3] == ["c0", "LA", "f"]
    for bit in range(8):
        assert lines[f"XMsel{bit}"][:3] == [f"dyn{bit}", f"P{bit}", f"c{bit}"]
        assert lines[f"XMkeep{bit}a"][:3] == [f"dyn{bit}", f"EP{bit}", f"k{bit}a"]
        assert lines[f"XMkeep{bit}b"][:3] == [f"k{bit}a", f"EP{bit}", "VDD"]
    for bit in range(7):
        assert lines[f"XMskip{bit}"][:3] == [f"c{bit + 1}", f"np{bit}", f"c{bit}"]
    assert "XMskip7" not in lines and "XMinvn7" not in lines


def test_ten_devices_in_series_to_the_last_output():
    lines = devices(dpe.render("dpe8_1", "schematic", SIZE, WIDTHS))
    node, path = "dyn7", 0
    edges = {(words[0], words[2]) for words in lines.values() if words[4].endswith("nmos")}
    while node != "VSS":
        node = next(source for drain, source in edges if drain == node)
        path += 1
    assert path == 10


def test_slice_decks_hold_every_device_once():
    schematic = devices(dpe.render("dpe8_1", "schematic", SIZE, WIDTHS))
    slices = {part: devices(dpe.render("dpe8_1", "lclayout", SIZE, WIDTHS, part)) for part in dpe.SLICES}
    count = sum(len(slices[part]) for part in dpe.parts("dpe8_1"))
    assert count == len(schematic)
    assert "Mfoot" in slices["first"] and "Mskip0" not in slices["last"]


def test_parts_of_a_four_bit_cell():
    assert dpe.parts("dpe4_1") == ["first", "middle", "middle", "last"]


def test_chain_pads_sit_at_the_slice_edges():
    rules = dpe.rules("middle", 6)
    assert rules["pins"] == {"CL": [300, dpe.CHAIN_Y], "CR": [3900, dpe.CHAIN_Y]}
    assert "CL" not in dpe.rules("first", 8)["pins"] and "CR" not in dpe.rules("last", 4)["pins"]


def test_the_clock_ends_on_its_row_at_every_slice_edge_that_meets_a_neighbour():
    ends = {part: dpe.rules(part, 6)["ends"]["CLK"] for part in dpe.SLICES}
    assert {end["layer"] for end in ends.values()} == {"metal1"}
    assert {end["y"] for end in ends.values()} == {dpe.CLOCK_Y}
    assert [ends[part]["sides"] for part in dpe.SLICES] == [["right"], ["left", "right"], ["left"]]


def test_device_wider_than_the_row_fails():
    with pytest.raises(RenderError, match="out_p_w"):
        dpe.render("dpe8_1", "schematic", dict(SIZE, out_p_w=0.95), WIDTHS)


def test_device_at_the_row_limit_renders():
    assert "w=0.94u" in dpe.render("dpe8_1", "schematic", dict(SIZE, out_p_w=0.94), WIDTHS)


def test_unknown_cell_fails():
    with pytest.raises(RenderError):
        dpe.render("dpe9_1", "schematic", SIZE, WIDTHS)


def test_missing_sizing_key_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("\n".join(f"{key} = {value}" for key, value in SIZE.items() if key != "chain_w"))
    with pytest.raises(RenderError, match="chain_w"):
        dpe.read_sizing(path)


def test_garbled_sizing_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("chain_w = = 0.66\n")
    with pytest.raises(RenderError):
        dpe.read_sizing(path)


def test_keeper_stack_past_the_limit_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("\n".join(f"{key} = {value}" for key, value in dict(SIZE, keeper_stack=5).items()))
    with pytest.raises(RenderError, match="keeper_stack"):
        dpe.read_sizing(path)


def test_committed_sizing_reads():
    size = dpe.read_sizing(dpe.ROOT / "cells" / "dpe8_1" / "sizing.toml")
    assert size["keeper_stack"] == 2


def test_slice_columns_come_from_the_committed_placements():
    columns = {part: dpe.columns(dpe.ROOT / "cells" / "dpe8_1" / "slices" / f"{part}.placement.json")
               for part in dpe.SLICES}
    assert columns == {"first": 8, "middle": 9, "last": 4}


def test_garbled_placement_fails(tmp_path):
    path = tmp_path / "middle.placement.json"
    path.write_text("{")
    with pytest.raises(RenderError, match="placement"):
        dpe.columns(path)
