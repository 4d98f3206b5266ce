from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from fendo import bench

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "dor8_1.spice"
SCHEMATIC = ROOT / "cells" / "dor8_1" / "dor8_1.spice"
FIGURES = {"delay": ("clk_z_ps", "in_z_ps"), "power": ("clk_uw",)}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; make extract writes it"
    folder = tmp_path_factory.mktemp("screen")
    screen = folder / "dor8_1_screen.spice"
    screen.write_text(bench.screen_netlist(SCHEMATIC.read_text()))
    runs = [(kind, netlist, measurement, corner)
            for kind, netlist in (("screen", screen), ("extracted", EXTRACTED))
            for measurement in FIGURES for corner in sorted(bench.CORNERS)]

    def run(job):
        kind, netlist, measurement, corner = job
        return job, bench.simulate("dor8_1", measurement, corner, netlist, folder / f"{kind}_{measurement}_{corner}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        return {(kind, measurement, corner): found for (kind, _, measurement, corner), found in pool.map(run, runs)}


@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
@pytest.mark.parametrize("measurement", sorted(FIGURES))
def test_screen_is_faster_and_draws_less_than_the_layout(figures, measurement, corner):
    for name in FIGURES[measurement]:
        screen = figures[("screen", measurement, corner)][name][0]
        extracted = figures[("extracted", measurement, corner)][name][0]
        assert 0 < screen < extracted, f"{name} at {corner}: screen {screen}, extracted {extracted}"
