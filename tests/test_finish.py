import klayout.db as db
import pytest

from conftest import ROOT
from fendo import finish
from fendo.tech import kit
from fendo.tech.layers import ACTIV, CONT, METAL1, METAL1_PIN, METAL1_TEXT, NWELL, PR_BOUNDARY, PSD

MIN_AREA = 90000
SPACE = 180
GRID = 5


def region(boxes):
    shapes = db.Region()
    for box in boxes:
        shapes.insert(box)
    return shapes


def test_pad_at_the_minimum_area_is_kept():
    pad = db.Region(db.Box(0, 0, 300, 300))
    assert (finish.grow_to_area(pad, MIN_AREA, SPACE, GRID) ^ pad).is_empty()


def test_pad_just_under_the_minimum_area_grows_to_it():
    pad = db.Region(db.Box(0, 0, 300, 295))
    grown = finish.grow_to_area(pad, MIN_AREA, SPACE, GRID)
    assert MIN_AREA <= grown.area() <= MIN_AREA + 2 * 300 * GRID
    assert grown.bbox().width() == 300 or grown.bbox().height() == 295


def test_pad_grows_away_from_a_neighbour_in_either_order():
    pad = db.Box(0, 0, 260, 260)
    neighbour = db.Box(0, 260 + SPACE, 260, 800)
    for shapes in ([pad, neighbour], [neighbour, pad]):
        grown = finish.grow_to_area(region(shapes), MIN_AREA, SPACE, GRID)
        small = [p for p in grown.each() if p.bbox().bottom == 0 or p.bbox().top < 440][0]
        assert small.area() >= MIN_AREA
        assert small.bbox().top <= 260


def test_pad_with_no_room_fails():
    pad = db.Box(0, 0, 260, 260)
    walls = [db.Box(-1000, 260 + SPACE, 1000, 1000), db.Box(-1000, -1000, 1000, -SPACE),
             db.Box(260 + SPACE, -SPACE, 1000, 260 + SPACE), db.Box(-1000, -SPACE, -SPACE, 260 + SPACE)]
    with pytest.raises(finish.FinishError, match="no room"):
        finish.grow_to_area(region([pad, *walls]), MIN_AREA, SPACE, GRID)


def test_missing_raw_layout_fails(tmp_path):
    with pytest.raises(finish.FinishError):
        finish.finish(tmp_path / "none.gds", "dor8_1", tmp_path / "out.gds", ["A0"], ["Z"])


def test_garbled_raw_layout_fails(tmp_path):
    raw = tmp_path / "raw.gds"
    raw.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(finish.FinishError):
        finish.finish(raw, "dor8_1", tmp_path / "out.gds", ["A0"], ["Z"])


def test_raw_layout_without_a_label_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("dor8_1")
    cell.shapes(layout.layer(*PR_BOUNDARY)).insert(db.Box(0, 0, 1260, 3780))
    cell.shapes(layout.layer(*METAL1)).insert(db.Box(300, 1000, 600, 1300))
    raw = tmp_path / "raw.gds"
    layout.write(str(raw))
    with pytest.raises(finish.FinishError, match="no pin label for A0"):
        finish.finish(raw, "dor8_1", tmp_path / "out.gds", ["A0", "VDD", "VSS"], [])


PORTS = ["A", "Z", "VDD", "VSS"]


def raw_cell(path, extra_labels=()):
    """A raw layout 1 um wide, which finish widens to three sites and shifts by 220 nm: input pad A
    labelled 10 nm from its left edge, output Z, and the rails."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    for box in (db.Box(0, -220, 1000, 220), db.Box(0, 3560, 1000, 4000), db.Box(100, 1000, 400, 1300),
                db.Box(760, 600, 920, 3000)):
        cell.shapes(layout.layer(*METAL1)).insert(box)
    cell.shapes(layout.layer(*PR_BOUNDARY)).insert(db.Box(0, 0, 1000, 3780))
    labels = [("A", 110, 1150), ("Z", 840, 1800), ("VSS", 500, 0), ("VDD", 500, 3780), *extra_labels]
    for name, x, y in labels:
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(name, db.Trans(x, y)))
    layout.write(str(path))
    return path


def boxes(layout, cell, spec):
    return [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged().each()]


def test_small_cell_is_finished_on_the_kit_row(tmp_path):
    row = kit.row()
    assert finish.finish(raw_cell(tmp_path / "raw.gds"), "tiny", tmp_path / "out.gds", PORTS, ["Z"]) == 1440
    layout = db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    cell = layout.cell("tiny")

    assert boxes(layout, cell, PR_BOUNDARY) == [db.Box(0, 0, 1440, 3780)]
    assert boxes(layout, cell, NWELL) == [db.Box(-240, 1750, 1680, 4170)]
    assert sorted(box.bottom for box in boxes(layout, cell, PSD)) == [-180, 1760]
    assert boxes(layout, cell, ACTIV) == [db.Box(0, row.vss_tie[0], 1440, row.vss_tie[1]),
                                          db.Box(0, row.vdd_tie[0], 1440, row.vdd_tie[1])]
    assert sorted(box.center().x for box in boxes(layout, cell, CONT)) == [240, 240, 720, 720, 1200, 1200]

    # A stretched to the rail spacing and to the widest pin, Z left as drawn
    pins = boxes(layout, cell, METAL1_PIN)
    assert db.Box(240, 400, 700, 3380) in pins and db.Box(980, 600, 1140, 3000) in pins
    texts = {shape.text.string: shape.text.trans.disp for shape in cell.shapes(layout.layer(*METAL1_TEXT)).each()}
    assert texts == {"A": db.Vector(330, 1150), "Z": db.Vector(1060, 1800), "VSS": db.Vector(720, 0),
                     "VDD": db.Vector(720, 3780)}


def test_second_label_of_a_port_fails(tmp_path):
    raw = raw_cell(tmp_path / "raw.gds", [("A", 300, 1200)])
    with pytest.raises(finish.FinishError, match="two pin labels of A"):
        finish.finish(raw, "tiny", tmp_path / "out.gds", PORTS, ["Z"])


def test_label_naming_no_port_fails(tmp_path):
    raw = raw_cell(tmp_path / "raw.gds", [("B", 300, 1200)])
    with pytest.raises(finish.FinishError, match="pin label B names no port"):
        finish.finish(raw, "tiny", tmp_path / "out.gds", PORTS, ["Z"])


def test_ports_of_reads_the_schematic():
    assert finish.ports_of(ROOT / "cells/dor8_1/dor8_1.spice", "dor8_1")[-4:] == ["CLK", "Z", "VDD", "VSS"]


def test_ports_of_a_missing_cell_fails(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text(".subckt other A Z VDD VSS\n.ends\n")
    with pytest.raises(finish.FinishError):
        finish.ports_of(path, "dor8_1")


def test_two_pads_do_not_grow_into_each_other():
    pads = [db.Box(0, 0, 260, 260), db.Box(0, 260 + 2 * SPACE, 260, 2 * 260 + 2 * SPACE)]
    grown = finish.grow_to_area(region(pads), MIN_AREA, SPACE, GRID)
    pieces = list(grown.each())
    assert len(pieces) == 2 and all(p.area() >= MIN_AREA for p in pieces)
    assert grown.space_check(SPACE).is_empty()


RAIL = db.Box(0, -220, 2000, 220)
RULES = finish.MetalRules({"M1_b": 0.18, "M1_e": 0.22, "M1_e_cr": 1.0}, 3780)


def test_pad_beside_the_rail_does_not_grow_into_it():
    # a 0.26 um pad 0.18 um above VSS, with a wire 0.18 um above it
    pad = db.Box(500, 400, 760, 660)
    wire = db.Box(0, 840, 2000, 1000)
    grown = finish.grow_to_area(region([pad, wire]), MIN_AREA, SPACE, GRID, db.Region(RAIL))
    small = [p for p in grown.each() if p.bbox().top <= 660][0]
    assert small.area() >= MIN_AREA
    assert small.bbox().bottom == 400


def test_pad_beside_the_rail_grows_into_it_without_the_rail():
    pad = db.Box(500, 400, 760, 660)
    wire = db.Box(0, 840, 2000, 1000)
    grown = finish.grow_to_area(region([pad, wire]), MIN_AREA, SPACE, GRID)
    small = [p for p in grown.each() if p.bbox().top <= 660][0]
    assert small.bbox().bottom < 400


def test_pin_stretches_to_the_spacing_rule():
    pad = db.Region(db.Box(0, 1000, 300, 1300))
    others = region([RAIL, db.Box(-1000, 2000, 1500, 2160)])
    pin = finish.stretch_pin(pad, others, RULES, GRID).bbox()
    assert (pin.bottom, pin.top) == (220 + 180, 2000 - 180)
    assert (pin.left, pin.right) == (-80, 380)


def test_pin_beside_a_long_wire_keeps_the_wide_spacing():
    # 0.22 um beside a run of more than 1 um, where 0.18 um would allow 0.04 um more
    pad = db.Region(db.Box(0, 1000, 300, 1300))
    others = region([RAIL, db.Box(-1000, 2000, 1500, 2160), db.Box(560, 300, 720, 1900)])
    pin = finish.stretch_pin(pad, others, RULES, GRID).bbox()
    assert pin.right == 560 - 220
    assert pin.left == -80


def test_pin_beside_a_short_wire_keeps_the_plain_spacing():
    pad = db.Region(db.Box(0, 1000, 300, 1300))
    others = region([RAIL, db.Box(-1000, 2000, 1500, 2160), db.Box(520, 1000, 680, 1300)])
    pin = finish.stretch_pin(pad, others, RULES, GRID)
    assert pin.bbox().right > 300
    assert (others & pin.sized(179)).is_empty()


def test_pin_that_is_no_rectangle_is_kept():
    pad = region([db.Box(0, 1000, 300, 1300), db.Box(0, 1000, 800, 1160)]).merged()
    assert (finish.stretch_pin(pad, db.Region(RAIL), RULES, GRID) ^ pad).is_empty()


def test_pin_with_nothing_around_stops_at_its_reach():
    pad = db.Region(db.Box(0, 1000, 300, 1300))
    pin = finish.stretch_pin(pad, db.Region(), RULES, GRID).bbox()
    assert (pin.bottom, pin.top) == (1000 - 3780, 1300 + 3780)
