import json

import klayout.db as db
import pytest

from fendo.tech import kit

# row table, micrometres
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
RAIL_WIDTH = 0.44
VSS_TIE = (-0.15, 0.15)
VSS_TIE_PSD = (-0.18, 0.18)
PSD_OVERHANG = 0.07
VDD_TIE = (3.63, 3.93)
NWELL = (1.75, 4.17)
NWELL_OVERHANG = 0.24
PSD_PMOS = (1.76, 3.60)

INVERTER = "sg13g2_inv_1"
INVERTER_SITES = 3


def nm(value):
    return round(value * 1000)


def span(low, high):
    return (nm(low), nm(high))


TABLE = kit.Row(
    site_name="CoreSite",
    site_width=nm(SITE_WIDTH),
    row_height=nm(ROW_HEIGHT),
    rail_width=nm(RAIL_WIDTH),
    vss_rail_y=0,
    vdd_rail_y=nm(ROW_HEIGHT),
    vss_tie=span(*VSS_TIE),
    vdd_tie=span(*VDD_TIE),
    vss_tie_psd=span(*VSS_TIE_PSD),
    psd_overhang=nm(PSD_OVERHANG),
    nwell=span(*NWELL),
    nwell_overhang=nm(NWELL_OVERHANG),
    psd_pmos=span(*PSD_PMOS),
)


def test_inverter_geometry():
    values = kit.cell_values(INVERTER)
    width = nm(INVERTER_SITES * SITE_WIDTH)

    assert values["width"] == width
    assert values["height"] == nm(ROW_HEIGHT)
    assert values["vss_rail"] == span(-RAIL_WIDTH / 2, RAIL_WIDTH / 2)
    assert values["vdd_rail"] == span(ROW_HEIGHT - RAIL_WIDTH / 2, ROW_HEIGHT + RAIL_WIDTH / 2)
    assert values["vss_tie"] == span(*VSS_TIE)
    assert values["vdd_tie"] == span(*VDD_TIE)

    # implant and well extend past both cell edges
    psd = nm(PSD_OVERHANG)
    well = nm(NWELL_OVERHANG)
    assert values["vss_tie_psd"] == (-psd, nm(VSS_TIE_PSD[0]), width + psd, nm(VSS_TIE_PSD[1]))
    assert values["psd_pmos"] == (-psd, nm(PSD_PMOS[0]), width + psd, nm(PSD_PMOS[1]))
    assert values["nwell"] == (-well, nm(NWELL[0]), width + well, nm(NWELL[1]))


def test_inverter_row():
    assert kit.row(cell=INVERTER) == TABLE


def test_kit_row():
    measured = kit.row()
    assert measured == TABLE
    assert all(isinstance(value, int) for value in (measured.site_width, *measured.vss_tie))


def test_most_common_tie():
    assert kit.most_common([30, 70, 70, 30]) == kit.most_common([70, 30, 30, 70]) == 30
    assert kit.most_common([(2, 3), (1, 4)]) == kit.most_common([(1, 4), (2, 3)])


def test_most_common_majority():
    assert kit.most_common([70, 70, 30]) == 70
    assert kit.most_common([30, 70, 70]) == 70


def test_rules():
    table = kit.rules()
    assert table["Act_b"] == 0.21
    assert table["Cnt_a"] == 0.16
    assert all(isinstance(value, (int, float)) for value in table.values())


def test_report(tmp_path):
    out = tmp_path / "kit.json"
    kit.main([str(out)])
    report = json.loads(out.read_text())
    assert report["row"]["site_width"] == TABLE.site_width
    assert report["rules"]["Act_b"] == 0.21


def test_missing_files(tmp_path):
    with pytest.raises(kit.KitError):
        kit.row(lef=tmp_path / "missing.lef")
    with pytest.raises(kit.KitError):
        kit.row(gds=tmp_path / "missing.gds")
    with pytest.raises(kit.KitError):
        kit.rules(tmp_path / "missing.json")


def test_unset_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        kit.row()


def test_garbled_lef(tmp_path):
    lef = tmp_path / "garbled.lef"
    lef.write_text("VERSION 5.7 ;\nMACRO cell\n  SITE CoreSite ;\nEND cell\n")
    with pytest.raises(kit.KitError):
        kit.row(lef=lef)


def test_garbled_json(tmp_path):
    deck = tmp_path / "garbled.json"
    deck.write_text('{"drc_rules": {"Act_b": 0.21,')
    with pytest.raises(kit.KitError):
        kit.rules(deck)


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes([0x5A, 0x01, 0xC3, 0x7E, 0x00, 0x9B, 0x42, 0xE8]))
    with pytest.raises(kit.KitError):
        kit.row(gds=gds)


def test_truncated_gds(tmp_path):
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(kit.GDS_HEADER + bytes([0x02, 0x58, 0x13]))
    with pytest.raises(kit.KitError):
        kit.row(gds=gds)


def test_bare_gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(INVERTER)
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, nm(INVERTER_SITES * SITE_WIDTH), nm(ROW_HEIGHT)))
    gds = tmp_path / "bare.gds"
    layout.write(str(gds))
    with pytest.raises(kit.KitError, match="rail width"):
        kit.row(gds=gds)
