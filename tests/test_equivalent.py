import math
import os
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import built
from fendo import bench, equivalent, ngspice

CASES = Path(__file__).resolve().parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SLOW_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"

# a point of the kit's own Liberty index
POINT = {"slew_ns": 0.0966, "load_pf": 0.0234, "period_ns": 2}

# measured over table value, tight enough to catch a factor of 2
BAND = (0.75, 1.33)

# hand calculation of dor8_1's switching power
HAND_BAND = (0.5, 2.0)
COX_FF_UM2 = 15.0
JUNCTION_FF_UM2 = 1.0
JUNCTION_FF_UM = 0.03


def within(measured, reference, band):
    low, high = band
    return low <= measured / reference <= high


def extracted(*cells):
    for cell in cells:
        built(f"extracted/{cell}.spice")
    return built(f"extracted/{cells[0]}.spice").parent


@pytest.fixture(scope="module")
def slow_library():
    path = Path(PDK_ROOT) / SLOW_LIBERTY
    if not path.is_file():
        pytest.fail(f"no kit Liberty {path}")
    return parse_liberty(path.read_text())


def table_value(library, cell, output, pin, table, slew, load):
    """One entry of a delay table at exactly an index point, in ps."""
    timing = [group for group in library.get_group("cell", cell).get_group("pin", output).get_groups("timing")
              if str(group["related_pin"]).strip('"') == pin]
    assert len(timing) == 1, f"{cell} {pin} to {output}: {len(timing)} timing groups"
    group = timing[0].get_group(table)
    slews = [float(value) for value in group.get_array("index_1")[0]]
    loads = [float(value) for value in group.get_array("index_2")[0]]
    row = [index for index, value in enumerate(slews) if math.isclose(value, slew, rel_tol=1e-9)]
    column = [index for index, value in enumerate(loads) if math.isclose(value, load, rel_tol=1e-9)]
    assert row and column, f"{cell} {table}: ({slew}, {load}) is not an index point"
    return float(group.get_array("values")[row[0]][column[0]]) * 1000


# second source: single arcs against the kit's slow Liberty

# The rise and fall tables of nand2_1 A differ by only 1.37x (175 and 241 ps), so its swapped-edge
# check has little margin. It is kept because a slower nand2 would rather fail here than pass unseen.
ARCS = [
    ("sg13g2_nor4_1", "A", "Y", "rise", "fall", {"B": "0", "C": "0", "D": "0"}, "cell_fall", "cell_rise"),
    ("sg13g2_nand2_1", "A", "Y", "fall", "rise", {"B": "vdd"}, "cell_rise", "cell_fall"),
    ("sg13g2_or4_1", "A", "X", "rise", "rise", {"B": "0", "C": "0", "D": "0"}, "cell_rise", "cell_fall"),
]


@pytest.mark.parametrize("cell, pin, output, input_edge, output_edge, others, table, wrong", ARCS,
                         ids=[arc[0] for arc in ARCS])
def test_arc_matches_slow_liberty(slow_library, tmp_path, cell, pin, output, input_edge, output_edge, others,
                                  table, wrong):
    netlists = extracted(cell)
    measured = equivalent.arc_delay(cell, pin, output, input_edge, output_edge, others, "ss", tmp_path, POINT,
                                    netlists, PDK_ROOT)
    reference = table_value(slow_library, cell, output, pin, table, POINT["slew_ns"], POINT["load_pf"])
    swapped = table_value(slow_library, cell, output, pin, wrong, POINT["slew_ns"], POINT["load_pf"])
    print(f"{cell} {pin}->{output} {output_edge}: {measured:.1f} ps, table {reference:.1f} ps, "
          f"ratio {measured / reference:.3f}, against the other edge {measured / swapped:.3f}")

    assert within(measured, reference, BAND), f"{measured:.1f} ps against {reference:.1f} ps"
    assert not within(measured, swapped, BAND), f"{measured:.1f} ps also fits the other edge, {swapped:.1f} ps"


# second source: dor8_1 switching power by hand

def node_capacitance(netlist, node):
    """Wire capacitance, gate oxide and zero-bias junctions on one node of an extracted netlist, in fF."""
    total = 0.0
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("Cw") and node in words[1:3]:
            total += float(words[3]) * 1e15
        if words[0].startswith("X"):
            drain, gate, source = words[1:4]
            size = {key: float(value.rstrip("pu")) for key, value in
                    (word.split("=") for word in words[6:]) if key in ("w", "l", "ad", "as", "pd", "ps")}
            if gate == node:
                total += size["w"] * size["l"] * COX_FF_UM2
            if drain == node:
                total += size["ad"] * JUNCTION_FF_UM2 + size["pd"] * JUNCTION_FF_UM
            if source == node:
                total += size["as"] * JUNCTION_FF_UM2 + size["ps"] * JUNCTION_FF_UM
    return total


def test_dor8_1_switching_by_hand(tmp_path):
    # P = (load + C(Z) + C(dyn) + C(foot) + C(CLK)) * VDD^2 / period. Z, dyn and CLK swing rail to rail
    # once each way every cycle; foot is joined to dyn through A0 during precharge and is counted in
    # full. Oxide is 2.2 nm, hence 15 fF/um2, and the junctions take the model's zero-bias values.
    netlists = extracted(equivalent.CELL)
    text = (netlists / f"{equivalent.CELL}.spice").read_text()
    nodes = {node: node_capacitance(text, node) for node in ("Z", "dyn", "foot", "CLK")}
    assert all(value > 0 for value in nodes.values()), nodes
    vdd = bench.CORNERS["tt"]["vdd"]
    total_ff = POINT["load_pf"] * 1000 + sum(nodes.values())
    hand_uw = total_ff * 1e-15 * vdd ** 2 / (POINT["period_ns"] * 1e-9) * 1e6

    measured = equivalent.cell_switching("tt", tmp_path, POINT, netlists, PDK_ROOT)["switching_uw"]
    print(f"nodes {nodes} fF, total {total_ff:.1f} fF, hand {hand_uw:.1f} uW, measured {measured:.1f} uW")

    assert within(measured, hand_uw, HAND_BAND)


def test_band_limits():
    assert within(0.75, 1, BAND) and within(1.33, 1, BAND)
    assert not within(0.7499, 1, BAND)
    assert not within(1.3301, 1, BAND)
    assert not within(0.4999, 1, HAND_BAND)
    assert not within(2.0001, 1, HAND_BAND)


# own code

def test_positive_figure_limits():
    assert equivalent.positive("x", 1e-30) == 1e-30
    for value in (0.0, -1e-30, math.nan, math.inf, True):
        with pytest.raises(equivalent.EquivalentError):
            equivalent.positive("x", value)


def delays(rise, fall):
    values = {f"rise{index}": 100e-12 for index in range(8)}
    values.update({f"fall{index}": 200e-12 for index in range(8)})
    values.update(rise)
    values.update(fall)
    return values


def test_slowest_input_in_both_orders():
    first = equivalent.slowest_inputs(delays({"rise2": 150e-12, "rise6": 140e-12}, {"fall1": 201e-12}))
    second = equivalent.slowest_inputs(delays({"rise2": 140e-12, "rise6": 150e-12}, {"fall7": 201e-12}))

    assert (first["rise_input"], first["fall_input"]) == ("A2", "A1")
    assert (second["rise_input"], second["fall_input"]) == ("A6", "A7")
    assert first["rise_ps"] == pytest.approx(150) and second["fall_ps"] == pytest.approx(201)
    assert equivalent.slowest({"A0": 1.0, "A1": 2.0}) == ("A1", 2.0)
    assert equivalent.slowest({"A0": 2.0, "A1": 1.0}) == ("A0", 2.0)


def test_good_log_is_read():
    log = ngspice.check(CASES / "equivalent_good.txt", 0, [])
    assert equivalent.read_figures(log, ["arc"])["arc"] == pytest.approx(1.617979e-10)


def test_failed_measure_fails():
    with pytest.raises(ngspice.SpiceError, match="measure arc failed"):
        ngspice.check(CASES / "equivalent_failed.txt", 0, [])
    log = (CASES / "equivalent_failed.txt").read_text()
    with pytest.raises(equivalent.EquivalentError, match="no figure for arc"):
        equivalent.read_figures(log, ["arc"])


def test_garbled_number_fails():
    log = (CASES / "equivalent_garbled.txt").read_text()
    with pytest.raises(equivalent.EquivalentError, match="cannot read"):
        equivalent.read_figures(log, ["arc"])


def test_conflicting_repeat_fails():
    with pytest.raises(equivalent.EquivalentError, match="twice"):
        equivalent.read_figures("arc = 1e-10\narc = 2e-10\n", ["arc"])
    with pytest.raises(equivalent.EquivalentError, match="not a positive"):
        equivalent.read_figures("arc = -1e-10\n", ["arc"])


def test_measure_that_cannot_trigger_fails_the_run(tmp_path):
    # B held high keeps Y low, so the falling edge never comes
    netlists = extracted("sg13g2_nor4_1")
    with pytest.raises(equivalent.EquivalentError, match="failed"):
        equivalent.arc_delay("sg13g2_nor4_1", "A", "Y", "rise", "fall", {"B": "vdd", "C": "0", "D": "0"}, "ss",
                             tmp_path, POINT, netlists, PDK_ROOT)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(equivalent.EquivalentError, match="no extracted netlist"):
        equivalent.equivalent_delay("nor4_nand2", "ss", tmp_path / "run", POINT, tmp_path, PDK_ROOT)
    with pytest.raises(equivalent.EquivalentError, match="no extracted netlist"):
        equivalent.measure(tmp_path / "out", tmp_path, PDK_ROOT)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "sg13g2_nor4_1.spice"
    path.write_text(".subckt nokit_nor4 Y A B C D VDD VSS\n.ends\n")
    with pytest.raises(equivalent.EquivalentError, match="no subcircuit"):
        equivalent.ports(path, "sg13g2_nor4_1")


def test_open_port_fails():
    with pytest.raises(equivalent.EquivalentError, match="left open"):
        equivalent.instance("0", "sg13g2_nand2_1", ["Y", "A", "B", "VDD", "VSS"], {"Y": "out", "A": "in"})


def test_sites():
    assert equivalent.equivalent_sites("nor4_nand2", PDK_ROOT) == 16
    assert equivalent.equivalent_sites("or4_or2", PDK_ROOT) == 21
    assert equivalent.sites([0.48 * 3]) == 3
    with pytest.raises(equivalent.EquivalentError, match="whole number"):
        equivalent.sites([0.48 * 3 + 1e-5])


def test_garbled_or_missing_size_fails():
    lef = "MACRO nokit_a\n  SIZE 1.x BY 3.78 ;\nEND nokit_a\nMACRO nokit_b\n  CLASS CORE ;\nEND nokit_b\n"
    with pytest.raises(equivalent.EquivalentError, match="garbled"):
        equivalent.width(lef, "nokit_a", "case")
    with pytest.raises(equivalent.EquivalentError, match="no SIZE"):
        equivalent.width(lef, "nokit_b", "case")
    with pytest.raises(equivalent.EquivalentError, match="no SIZE"):
        equivalent.width(lef, "nokit_c", "case")


def test_every_input_is_driven_once():
    orders = {"sg13g2_nor4_1": ["Y", "A", "B", "C", "D", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}
    for index in range(8):
        lines = equivalent.tree("nor4_nand2", index, equivalent.held(index), f"out{index}", orders)
        driven = [(number, line.split().index("in")) for number, line in enumerate(lines) if "in" in line.split()]
        assert driven == [(index // 4, 2 + index % 4)]
        assert lines[2].split()[1:4] == [f"out{index}", f"m{index}_0", f"m{index}_1"]
