import klayout.db as db
import pytest

from fendo import dpe, join
from fendo.tech.layers import METAL1, METAL1_TEXT, METAL2, METAL3, PR_BOUNDARY, VIA1, VIA2

HEIGHT = 3780
COLUMNS = {"first": 8, "middle": 6, "last": 4}


def slice_layout(folder, part, pads=True, labels=None, clock_pads=True):
    """A stand-in slice: outline, chain and clock pads at the edges that meet a neighbour, and pin
    labels."""
    width = (COLUMNS[part] + 1) * dpe.GATE_PITCH
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(dpe.slice_name("dpe8_1", part))
    cell.shapes(layout.layer(*PR_BOUNDARY)).insert(db.Box(0, 0, width, HEIGHT))
    metal1 = cell.shapes(layout.layer(*METAL1))
    half = dpe.PAD // 2
    edges = {"first": ["CR"], "middle": ["CL", "CR"], "last": ["CL"]}[part]
    for name in edges:
        x = dpe.GATE_PITCH // 2 if name == "CL" else width - dpe.GATE_PITCH // 2
        if pads:
            metal1.insert(db.Box(x - half, dpe.CHAIN_Y - half, x + half, dpe.CHAIN_Y + half))
        if clock_pads:
            metal1.insert(db.Box(x - half, dpe.CLOCK_Y - half, x + half, dpe.CLOCK_Y + half))
    clock = db.Vector(width - dpe.GATE_PITCH // 2 if part == "first" else dpe.GATE_PITCH // 2, dpe.CLOCK_Y)
    names = labels if labels is not None else ["P", "EP", "CLK"] + (["LA"] if part == "first" else []) + edges
    texts = cell.shapes(layout.layer(*METAL1_TEXT))
    for index, name in enumerate(names):
        spot = clock if name == "CLK" else db.Vector(1500 + 300 * index, 1600)
        texts.insert(db.Text(name, db.Trans(spot)))
    layout.write(str(folder / f"{dpe.slice_name('dpe8_1', part)}.gds"))
    return width


def joined(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    texts = [shape.text.string for shape in cell.shapes(layout.find_layer(*METAL1_TEXT)).each()]
    counts = [db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged().count()
              for layer in (METAL1, METAL2, VIA2, METAL3)]
    return texts, counts


def test_slices_join_into_one_cell(tmp_path):
    widths = {part: slice_layout(tmp_path, part) for part in COLUMNS}
    width = join.join("dpe8_1", tmp_path, tmp_path / "dpe8_1.gds")
    assert width == widths["first"] + 6 * widths["middle"] + widths["last"]
    texts, (metal1, metal2, via2, metal3) = joined(tmp_path / "dpe8_1.gds")
    assert sorted(texts) == sorted(port for port in dpe.ports("dpe8_1") if port not in ("VDD", "VSS"))
    # seven chain joins and seven clock joins on Metal1, and nothing above Metal1
    assert metal1 == 7 + 7
    assert (metal2, via2, metal3) == (0, 0, 0)


def test_pin_labels_move_with_their_slice(tmp_path):
    widths = {part: slice_layout(tmp_path, part) for part in COLUMNS}
    join.join("dpe8_1", tmp_path, tmp_path / "dpe8_1.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "dpe8_1.gds"))
    texts = {shape.text.string: shape.text.trans.disp for shape in layout.top_cell().shapes(layout.find_layer(*METAL1_TEXT)).each()}
    assert texts["CLK"].x == widths["first"] - dpe.GATE_PITCH // 2
    assert texts["P1"].x == widths["first"] + 1500 and texts["P2"].x == widths["first"] + widths["middle"] + 1500
    assert texts["P7"].x == widths["first"] + 6 * widths["middle"] + 1500


def test_missing_chain_pad_fails(tmp_path):
    for part in COLUMNS:
        slice_layout(tmp_path, part, pads=part != "last")
    with pytest.raises(join.JoinError, match="chain pad"):
        join.join("dpe8_1", tmp_path, tmp_path / "dpe8_1.gds")


def test_missing_pin_label_fails(tmp_path):
    for part in COLUMNS:
        slice_layout(tmp_path, part, labels=["EP", "CLK", "CL", "CR"] if part == "middle" else None)
    with pytest.raises(join.JoinError, match="no pin label for P1"):
        join.join("dpe8_1", tmp_path, tmp_path / "dpe8_1.gds")


def test_unexpected_label_fails(tmp_path):
    for part in COLUMNS:
        slice_layout(tmp_path, part, labels=["P", "EP", "CLK", "CL", "CR", "DYN"] if part == "middle" else None)
    with pytest.raises(join.JoinError, match="DYN"):
        join.join("dpe8_1", tmp_path, tmp_path / "dpe8_1.gds")


def test_missing_clock_pad_fails(tmp_path):
    for part in COLUMNS:
        slice_layout(tmp_path, part, clock_pads=part != "middle")
    with pytest.raises(join.JoinError, match="clock pad"):
        join.join("dpe8_1", tmp_path, tmp_path / "dpe8_1.gds")


def test_missing_slice_fails(tmp_path):
    slice_layout(tmp_path, "first")
    with pytest.raises(join.JoinError, match="cannot read"):
        join.join("dpe8_1", tmp_path, tmp_path / "dpe8_1.gds")


def test_pads_of_one_net_meeting_corner_to_corner_are_bridged():
    # two Metal1 pads of one net, joined through Metal2, whose corners are 0.12 um apart
    drawn = {spec: db.Region() for spec in join.DRAWN}
    drawn[METAL1].insert(db.Box(750, 1950, 1050, 2250))
    drawn[METAL1].insert(db.Box(1050, 2370, 1350, 2790))
    drawn[VIA1].insert(db.Box(805, 2005, 995, 2195))
    drawn[VIA1].insert(db.Box(1105, 2485, 1295, 2675))
    drawn[METAL2].insert(db.Box(750, 1950, 1350, 2790))
    closed = join.close_gaps(drawn, METAL1, 180, 160, 5)
    assert closed.count() == 1
    assert closed.width_check(160).is_empty() and closed.space_check(180).is_empty()
    assert closed.bbox() == db.Box(750, 1950, 1350, 2790)
