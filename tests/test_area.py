import klayout.db as db
import pytest

from conftest import ROOT, built
from fendo import area
from fendo.tech.layers import NWELL, PR_BOUNDARY


def cell_with_outline(path, width, extra=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("dor8_1")
    cell.shapes(layout.layer(*NWELL)).insert(db.Box(-240, 1750, width + 240, 4170))
    for box in (db.Box(0, 0, width, 3780), *extra):
        cell.shapes(layout.layer(*PR_BOUNDARY)).insert(box)
    layout.write(str(path))
    return path


def limits_file(path, maximum):
    path.write_text(f'[[spec]]\nname = "a"\nfigure = "dor8_1.area_um2"\nmax = {maximum}\n')
    return path


def test_outline_not_the_wells(tmp_path):
    # 15 sites of 0.48 um by 3.78 um
    assert area.outline_um2(cell_with_outline(tmp_path / "a.gds", 7200), "dor8_1") == pytest.approx(15 * 0.48 * 3.78)


def test_one_site_past_the_limit_fails(tmp_path):
    gds = cell_with_outline(tmp_path / "a.gds", 7680)
    limits = limits_file(tmp_path / "l.toml", 27.216)
    assert area.main(["dor8_1", "--gds", str(gds), "--limits", str(limits)]) == 1
    assert area.main(["dor8_1", "--gds", str(cell_with_outline(tmp_path / "b.gds", 7200)),
                      "--limits", str(limits)]) == 0


def test_two_outlines_fail(tmp_path):
    gds = cell_with_outline(tmp_path / "a.gds", 7200, [db.Box(0, 0, 480, 3780)])
    with pytest.raises(area.AreaError, match="exactly one"):
        area.outline_um2(gds, "dor8_1")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.outline_um2(tmp_path / "none.gds", "dor8_1")


def test_missing_area_row_fails(tmp_path):
    path = tmp_path / "l.toml"
    path.write_text('[[spec]]\nname = "a"\nfigure = "dor8_1_delay.clk_z_ps"\nmax = 200\n')
    with pytest.raises(area.AreaError, match="one area row"):
        area.limit(path, "dor8_1")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "l.toml"
    path.write_text("[[spec]\n")
    with pytest.raises(area.AreaError):
        area.limit(path, "dor8_1")


def test_dor8_1_meets_its_area_row():
    bound = area.limit(ROOT / "signoff/fendo.limits.toml", "dor8_1")
    assert area.outline_um2(built("gds/dor8_1.gds"), "dor8_1") <= bound
