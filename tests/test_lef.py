import re

import klayout.db as db
import pytest

from conftest import ROOT, built
from fendo import lef
from fendo.finish import FinishError
from fendo.tech.layers import METAL1, METAL1_PIN, METAL1_TEXT, PR_BOUNDARY

PORTS = ["A", "Z", "VDD", "VSS"]


def small_cell(path, label="A", width=1440):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    cell.shapes(layout.layer(*PR_BOUNDARY)).insert(db.Box(0, 0, width, 3780))
    for name, box in (("A", db.Box(300, 1500, 600, 1800)), ("Z", db.Box(900, 600, 1160, 3100)),
                      ("VSS", db.Box(0, -220, width, 220)), ("VDD", db.Box(0, 3560, width, 4000))):
        cell.shapes(layout.layer(*METAL1)).insert(box)
        cell.shapes(layout.layer(*METAL1_PIN)).insert(box)
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(label if name == "A" else name, db.Trans(box.center())))
    cell.shapes(layout.layer(*METAL1)).insert(db.Box(300, 2400, 600, 2800))
    layout.write(str(path))
    return path


def test_small_cell_abstract(tmp_path):
    text = lef.write_lef(small_cell(tmp_path / "tiny.gds"), "tiny", PORTS, ["Z"])
    assert "SIZE 1.44 BY 3.78 ;" in text
    assert "SITE CoreSite ;" in text
    assert re.search(r"PIN Z\n    DIRECTION OUTPUT ;", text)
    assert re.search(r"PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;", text)
    assert "RECT 0.3 2.4 0.6 2.8 ;" in text.split("OBS")[1]


def test_label_on_no_pin_fails(tmp_path):
    path = small_cell(tmp_path / "tiny.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(*METAL1_TEXT)).insert(db.Text("A", db.Trans(db.Vector(5000, 5000))))
    layout.write(str(path))
    with pytest.raises(lef.LefError, match="not on a Metal1 pin"):
        lef.write_lef(path, "tiny", PORTS, ["Z"])


def test_missing_pin_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no pin for B"):
        lef.write_lef(small_cell(tmp_path / "tiny.gds"), "tiny", PORTS + ["B"], ["Z"])


def test_width_off_the_site_fails(tmp_path):
    with pytest.raises(lef.LefError, match="whole sites"):
        lef.write_lef(small_cell(tmp_path / "tiny.gds", width=1445), "tiny", PORTS, ["Z"])


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "tiny.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(FinishError):
        lef.write_lef(path, "tiny", PORTS, ["Z"])


def test_dor8_1_abstract_size_in_sites():
    text = built("lef/dor8_1.lef").read_text()
    width, height = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text).groups())
    assert height == 3.78
    sites = width / 0.48
    assert abs(sites - round(sites)) < 1e-9
    # two sg13g2_nor4_1 (2.88 um) and one sg13g2_nand2_1 (1.92 um): 7.68 um, 16 sites
    assert round(sites) < (2 * 2.88 + 1.92) / 0.48


def test_committed_abstract_is_the_built_one():
    assert (ROOT / "cells/dor8_1/dor8_1.lef").read_text() == built("lef/dor8_1.lef").read_text()
