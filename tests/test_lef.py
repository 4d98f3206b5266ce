import re

import klayout.db as db
import pytest

from fendo import lef
from fendo.finish import FinishError
from fendo.tech.layers import (ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL3, PR_BOUNDARY,
                               VIA1, VIA2)

PORTS = ["A", "Z", "VDD", "VSS"]


def small_cell(path, label="A", width=1920):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")

    def put(spec, box):
        cell.shapes(layout.layer(*spec)).insert(box)

    put(PR_BOUNDARY, db.Box(0, 0, width, 3780))
    # one transistor: gate A (0.13 by 0.5 um), drain Z (0.37 by 0.5 um)
    put(ACTIV, db.Box(700, 400, 1300, 900))
    put(GATPOLY, db.Box(800, 300, 930, 1700))
    put(CONT, db.Box(810, 1540, 920, 1650))
    put(CONT, db.Box(1210, 610, 1290, 690))
    for name, box in (("A", db.Box(700, 1450, 1000, 1750)), ("Z", db.Box(1200, 600, 1460, 3100)),
                      ("VSS", db.Box(0, -220, width, 220)), ("VDD", db.Box(0, 3560, width, 4000))):
        put(METAL1, box)
        put(METAL1_PIN, box)
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(label if name == "A" else name, db.Trans(box.center())))
    put(METAL1, db.Box(300, 2400, 600, 2800))
    layout.write(str(path))
    return path


def test_small_cell_abstract(tmp_path):
    text = lef.write_lef(small_cell(tmp_path / "tiny.gds"), "tiny", PORTS, ["Z"])
    assert "SIZE 1.92 BY 3.78 ;" in text
    assert "SITE CoreSite ;" in text
    assert re.search(r"PIN Z\n    DIRECTION OUTPUT ;", text)
    assert re.search(r"PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;", text)
    assert "RECT 0.3 2.4 0.6 2.8 ;" in text.split("OBS")[1]


def test_label_on_no_pin_fails(tmp_path):
    path = edited(small_cell(tmp_path / "tiny.gds"), lambda layout, cell: cell.shapes(
        layout.layer(*METAL1_TEXT)).insert(db.Text("A", db.Trans(db.Vector(5000, 5000)))))
    with pytest.raises(lef.LefError, match="not on a Metal1 pin"):
        lef.write_lef(path, "tiny", PORTS, ["Z"])


def add_label(name, x, y):
    return lambda layout, cell: cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(name, db.Trans(x, y)))


def test_second_label_of_a_pin_fails(tmp_path):
    path = edited(small_cell(tmp_path / "tiny.gds"), add_label("A", 750, 1500))
    with pytest.raises(lef.LefError, match="two labels of A"):
        lef.write_lef(path, "tiny", PORTS, ["Z"])


def test_label_naming_no_port_fails(tmp_path):
    path = edited(small_cell(tmp_path / "tiny.gds"), add_label("B", 750, 1500))
    with pytest.raises(lef.LefError, match="label B is not a port"):
        lef.write_lef(path, "tiny", PORTS, ["Z"])


def test_missing_pin_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no pin for B"):
        lef.write_lef(small_cell(tmp_path / "tiny.gds"), "tiny", PORTS + ["B"], ["Z"])


def test_width_off_the_site_fails(tmp_path):
    with pytest.raises(lef.LefError, match="whole sites"):
        lef.write_lef(small_cell(tmp_path / "tiny.gds", width=1925), "tiny", PORTS, ["Z"])


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "tiny.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(FinishError):
        lef.write_lef(path, "tiny", PORTS, ["Z"])


def test_antenna_areas_are_measured(tmp_path):
    text = lef.write_lef(small_cell(tmp_path / "tiny.gds"), "tiny", PORTS, ["Z"])
    pin_a = text.split("PIN A\n")[1].split("END A")[0]
    pin_z = text.split("PIN Z\n")[1].split("END Z")[0]
    assert "ANTENNAGATEAREA 0.065 LAYER Metal1 ;" in pin_a
    assert "ANTENNADIFFAREA 0.185 LAYER Metal1 ;" in pin_z
    assert "ANTENNAGATEAREA" not in pin_z


def edited(path, change):
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.top_cell())
    layout.write(str(path))
    return path


def add_shapes(*shapes):
    def change(layout, cell):
        for spec, box in shapes:
            cell.shapes(layout.layer(*spec)).insert(box)
    return change


def test_own_metal2_is_under_the_pin(tmp_path):
    path = edited(small_cell(tmp_path / "tiny.gds"), add_shapes(
        (VIA1, db.Box(1235, 2800, 1425, 2990)), (METAL2, db.Box(1180, 2750, 1480, 3300)),
        (METAL2, db.Box(300, 2400, 600, 3300))))
    text = lef.write_lef(path, "tiny", PORTS, ["Z"])
    pin_z = text.split("PIN Z\n")[1].split("END Z")[0]
    assert "LAYER Metal2 ;\n        RECT 1.18 2.75 1.48 3.3 ;" in pin_z
    obstruction = text.split("  OBS\n")[1]
    assert "RECT 0.3 2.4 0.6 3.3 ;" in obstruction
    assert "1.18 2.75" not in obstruction


def test_own_metal3_is_an_obstruction(tmp_path):
    path = edited(small_cell(tmp_path / "tiny.gds"), add_shapes(
        (VIA1, db.Box(1235, 2800, 1425, 2990)), (METAL2, db.Box(1180, 2750, 1480, 3300)),
        (VIA2, db.Box(1235, 3000, 1425, 3190)), (METAL3, db.Box(1000, 2950, 1900, 3250))))
    text = lef.write_lef(path, "tiny", PORTS, ["Z"])
    pin_z = text.split("PIN Z\n")[1].split("END Z")[0]
    assert "Metal3" not in pin_z
    assert "LAYER Metal3 ;\n      RECT 1 2.95 1.9 3.25 ;" in text.split("  OBS\n")[1]


def test_input_on_no_gate_fails(tmp_path):
    path = edited(small_cell(tmp_path / "tiny.gds"), lambda layout, cell: layout.clear_layer(layout.find_layer(*CONT)))
    with pytest.raises(lef.LefError, match="drives no gate"):
        lef.write_lef(path, "tiny", PORTS, ["Z"])


def test_two_pins_on_one_net_fail(tmp_path):
    path = edited(small_cell(tmp_path / "tiny.gds"), add_shapes((METAL1, db.Box(1000, 1500, 1200, 1600))))
    with pytest.raises(lef.LefError, match="shares its net"):
        lef.write_lef(path, "tiny", PORTS, ["Z"])


def obstruction_rects(text, layer):
    obstruction = text.split("  OBS\n")[1].split("  END\n")[0]
    found = re.search(rf"    LAYER {layer} ;\n((?:      RECT .*\n)*)", obstruction)
    return [line.strip() for line in found.group(1).splitlines()] if found else []


def two_pieces(gap, layer=METAL1, y=(1000, 1400)):
    return add_shapes((layer, db.Box(2000, y[0], 2300, y[1])), (layer, db.Box(2300 + gap, y[0], 2600 + gap, y[1])))


@pytest.mark.parametrize("layer, name, fits", [(METAL1, "Metal1", 520), (METAL2, "Metal2", 620)])
def test_gap_that_no_wire_fits_in_is_filled(tmp_path, layer, name, fits):
    # a wire and its spacing on each side: 0.16 + 2 * 0.18 um on Metal1, 0.20 + 2 * 0.21 um on Metal2
    narrow = edited(small_cell(tmp_path / "narrow.gds", width=4800), two_pieces(fits - 5, layer))
    text = lef.write_lef(narrow, "tiny", PORTS, ["Z"])
    assert f"RECT 2 1 {(2600 + fits - 5) / 1000:g} 1.4 ;" in "\n".join(obstruction_rects(text, name))

    wide = edited(small_cell(tmp_path / "wide.gds", width=4800), two_pieces(fits, layer))
    rects = obstruction_rects(lef.write_lef(wide, "tiny", PORTS, ["Z"]), name)
    assert "RECT 2 1 2.3 1.4 ;" in "\n".join(rects)
    assert f"RECT {(2300 + fits) / 1000:g} 1 {(2600 + fits) / 1000:g} 1.4 ;" in "\n".join(rects)


def test_fill_keeps_clear_of_a_signal_pin(tmp_path):
    # pieces on either side of Z's pin (x 1.2 to 1.46 um): the gap holds Z, so nothing is filled
    # within the spacing and a via's end enclosure of it (0.18 + 0.05 + 0.005 um)
    path = edited(small_cell(tmp_path / "tiny.gds", width=4800), add_shapes(
        (METAL2, db.Box(800, 1000, 1100, 1400)), (METAL2, db.Box(1560, 1000, 1860, 1400))))
    rects = obstruction_rects(lef.write_lef(path, "tiny", PORTS, ["Z"]), "Metal2")
    assert rects == ["RECT 0.8 1 1.1 1.4 ;", "RECT 1.56 1 1.86 1.4 ;"]


def test_cuts_are_obstructions_on_their_layers(tmp_path):
    path = edited(small_cell(tmp_path / "tiny.gds", width=4800), add_shapes(
        (VIA1, db.Box(2105, 1105, 2295, 1295)), (METAL2, db.Box(2000, 1000, 2400, 1400)),
        (VIA2, db.Box(2105, 1105, 2295, 1295)), (METAL3, db.Box(2000, 1000, 2400, 1400))))
    text = lef.write_lef(path, "tiny", PORTS, ["Z"])
    assert obstruction_rects(text, "Via1") == ["RECT 2.105 1.105 2.295 1.295 ;"]
    assert obstruction_rects(text, "Via2") == ["RECT 2.105 1.105 2.295 1.295 ;"]
