import os

import pytest

from fendo import bench

SIZE = {"pulldown_w": 0.5, "footer_w": 0.66, "precharge_w": 0.5, "keeper_w": 0.22, "keeper_l": 0.13,
        "out_n_w": 0.45, "out_p_w": 0.9}
CONDITIONS = {"slew_ns": 0.0966, "load_pf": 0.0234, "period_ns": 2, "noise_v": 0.15}
PDK_ROOT = os.environ["PDK_ROOT"]


@pytest.mark.parametrize("measurement", bench.MEASUREMENTS)
@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
def test_loop_deck_measures_what_signoff_measures(measurement, corner, tmp_path):
    netlist = tmp_path / "dor8_1.spice"
    netlist.write_text("* extracted\n")
    signoff = bench.deck("dor8_1", measurement, size=SIZE, bench_conditions=CONDITIONS)
    loop = bench.deck("dor8_1", measurement, corner, netlist, pdk_root=PDK_ROOT, size=SIZE,
                      bench_conditions=CONDITIONS)
    assert signoff.splitlines()[0] == loop.splitlines()[0]
    assert bench.measurement_lines(signoff) == bench.measurement_lines(loop)
    assert bench.LOOP_START not in signoff
    assert f".include {netlist.resolve()}" in loop
    assert f"cornerMOSlv.lib {bench.CORNERS[corner]['section']}" in loop


def test_signoff_deck_feeds_the_cell_from_vdd():
    for measurement in bench.MEASUREMENTS:
        text = bench.deck("dor8_1", measurement, size=SIZE, bench_conditions=CONDITIONS)
        assert "vdd vdd 0 {vdd}" in text
        assert ".lib" not in text and ".include" not in text
        assert text.rstrip().endswith(".end")


def test_a_wider_inverter_reaches_the_threshold_circuit():
    wide = dict(SIZE, out_p_w=2.4)
    text = bench.deck("dor8_1", "margin", size=wide, bench_conditions=CONDITIONS)
    pmos = [line for line in text.splitlines() if line.startswith("XMp")]
    assert len(pmos) > 1
    assert sum(float(line.split("w=")[1].split("u")[0]) for line in pmos) == pytest.approx(2.4)


def test_conditions_past_their_limits_fail(tmp_path):
    path = tmp_path / "conditions.toml"
    path.write_text("[dor8_1]\nslew_ns = 0.0966\nload_pf = 0.0234\nperiod_ns = 2\nnoise_v = 0.15\n")
    assert bench.conditions("dor8_1", path)["noise_v"] == 0.15
    for broken in ("noise_v = 0", "noise_v = -0.01", 'noise_v = "0.15"', "noise_v = true"):
        path.write_text("[dor8_1]\nslew_ns = 0.0966\nload_pf = 0.0234\nperiod_ns = 2\n" + broken + "\n")
        with pytest.raises(bench.BenchError):
            bench.conditions("dor8_1", path)


def test_missing_or_garbled_conditions_fail(tmp_path):
    path = tmp_path / "conditions.toml"
    with pytest.raises(bench.BenchError):
        bench.conditions("dor8_1", path)
    path.write_text("[dor8_1\nslew_ns = 0.0966\n")
    with pytest.raises(bench.BenchError):
        bench.conditions("dor8_1", path)
    path.write_text("[dor8_1]\nslew_ns = 0.0966\nload_pf = 0.0234\nperiod_ns = 2\n")
    with pytest.raises(bench.BenchError, match="noise_v"):
        bench.conditions("dor8_1", path)
    path.write_text("[dor4_1]\nslew_ns = 0.0966\nload_pf = 0.0234\nperiod_ns = 2\nnoise_v = 0.15\n")
    with pytest.raises(bench.BenchError, match="no conditions"):
        bench.conditions("dor8_1", path)


def test_unknown_measurement_or_corner_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.deck("dor8_1", "gain", size=SIZE, bench_conditions=CONDITIONS)
    with pytest.raises(bench.BenchError):
        bench.deck("dor8_1", "delay", "ff", tmp_path / "x.spice", pdk_root=PDK_ROOT, size=SIZE,
                   bench_conditions=CONDITIONS)
    with pytest.raises(bench.BenchError):
        bench.deck("dor8_1", "delay", "tt", None, pdk_root=PDK_ROOT, size=SIZE, bench_conditions=CONDITIONS)


def test_figures_are_read_as_ngspice_prints_them():
    log = "\n".join([
        "clk_z0              =  4.172620e-10 targ=  1.497762e-09 trig=  1.080500e-09",
        "clk_z_ps = 4.172620e+02",
        "in_z_ps = 385.449",
        "dyn_mv = -1.5e+01",
        "note = not a number",
    ])
    found = bench.figures(log)
    assert found["clk_z_ps"] == [417.262]
    assert found["in_z_ps"] == [385.449]
    assert found["dyn_mv"] == [-15.0]
    assert "clk_z0" not in found and "note" not in found


def test_screen_netlist_empties_every_junction():
    schematic = "\n".join([
        ".subckt dor8_1 A0 CLK Z VDD VSS",
        "XMpre0 dyn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u",
        "XMa0 dyn A0 foot VSS sg13_lv_nmos w=0.5u l=0.13u",
        ".ends",
    ])
    screen = bench.screen_netlist(schematic).splitlines()
    assert screen[1].endswith("as=1e-49 ad=1e-49 ps=0 pd=0")
    assert screen[2].endswith("as=1e-49 ad=1e-49 ps=0 pd=0")
    assert screen[0] == schematic.splitlines()[0]
    with pytest.raises(bench.BenchError):
        bench.screen_netlist(schematic.replace("l=0.13u", "l=0.13u as=0.1p", 1))


def test_simulation_without_its_netlist_or_kit_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no netlist"):
        bench.simulate("dor8_1", "power", "tt", tmp_path / "missing.spice", tmp_path / "run", pdk_root=PDK_ROOT)
    (tmp_path / "x.spice").write_text("* empty\n")
    with pytest.raises(bench.BenchError, match="PDK_ROOT"):
        bench.simulate("dor8_1", "power", "tt", tmp_path / "x.spice", tmp_path / "run", pdk_root=tmp_path / "nokit")


def test_a_failed_measure_fails_the_run(tmp_path):
    # an empty subcircuit leaves every node but the sources floating, so the measures fail
    netlist = tmp_path / "dor8_1.spice"
    netlist.write_text(".subckt dor8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS\nr1 Z VSS 1k\n.ends\n")
    with pytest.raises(bench.BenchError, match="measure clk_z0 failed"):
        bench.simulate("dor8_1", "delay", "tt", netlist, tmp_path / "run", pdk_root=PDK_ROOT)
