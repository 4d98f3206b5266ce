import pytest

from fendo.tech import kit, sg13g2


def test_transistor_rows_from_the_kit_row():
    row = kit.row()
    rules = kit.rules()
    bottom, top, nmos, pmos = sg13g2.transistor_rows(row, lambda name: sg13g2.nm(rules[name]))
    # tie pSD edge 0.18 um plus pSD.j 0.30 um; pSD over pMOS 3.60 um less pSD.i 0.30 um
    assert (bottom, top) == (480, 3300)
    # NWell at 1.75 um: NW.d 0.31 below, NW.c 0.31 above; gate contact room Cnt.e 0.14 plus Cnt.a 0.16
    assert nmos == 1440 - 480 - 300
    assert pmos == 3300 - 2060 - 300


def test_pads_meet_the_minimum_metal1_area():
    values = sg13g2.values()
    pad = values["via_size"]["poly_contact"] + 2 * values["minimum_enclosure"][("metal1", "poly_contact")]
    assert pad * pad >= values["min_area"]["metal1"]
    assert pad == 300


def test_gate_pitch_off_the_grid_fails():
    with pytest.raises(ValueError, match="not a multiple"):
        sg13g2.values(gate_pitch=600, grid_x=250)


def test_gate_pitch_on_the_grid():
    assert sg13g2.values(gate_pitch=600, grid_x=300)["unit_cell_width"] == 600
