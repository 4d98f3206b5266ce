import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from fendo import route_trial

CASES = ROOT / "tests" / "cases"
KIT_LOG = (CASES / "route_trial_kit.log").read_text()
LANDED_LOG = (CASES / "route_trial_landed.log").read_text()


def ordinal(number):
    suffix = {1: "st", 2: "nd", 3: "rd"}.get(number % 10, "th")
    return f"{number}{'th' if number % 100 in (11, 12, 13) else suffix}"


def routing_log(counts, skipped=(), complete=True):
    # the recorded control run up to detailed routing, then the given iterations
    head = KIT_LOG[:KIT_LOG.index("route_trial: step detailed_route")]
    lines = ["route_trial: step detailed_route at 37.6 s", "[INFO DRT-0194] Start detail routing."]
    index = 0
    for count in counts:
        while index in skipped:
            lines.append(f"[INFO DRT-0200] Skipping iteration {index}")
            index += 1
        lines.append(f"[INFO DRT-0195] Start {ordinal(index)} optimization iteration.")
        lines.append(f"    Completing 100% with {count} violations.")
        lines.append(f"[INFO DRT-0199]   Number of violations = {count}.")
        index += 1
    if complete:
        lines += ["[INFO DRT-0198] Complete detail routing.", "route_trial: step done at 90.0 s"]
    return head + "\n".join(lines) + "\n"


def converging(zero_at):
    return route_trial.parse_log(routing_log([40 - index for index in range(zero_at)] + [0]))


# recorded logs

def test_recorded_control_reads():
    block = route_trial.parse_log(KIT_LOG)
    assert block["problems"] == []
    assert block["pin_access"] == []
    assert [entry["violations"] for entry in block["iterations"]] == [27, 0]
    assert block["zero_iteration"] == 1
    assert list(block["steps"]) == route_trial.STEPS


def test_recorded_pin_access_failure_names_the_pins():
    block = route_trial.parse_log(LANDED_LOG)
    assert block["pin_access"] == [f"or_{index}/A2 (dor8_1)" for index in range(5)]
    assert block["iterations"] == []
    passed, reasons = route_trial.verdict(block, route_trial.parse_log(KIT_LOG))
    assert not passed
    assert "no access point for or_0/A2 (dor8_1)" in reasons[0]


def test_pin_access_count_fails():
    text = KIT_LOG.replace("#stdCellPinNoAp        = 0", "#stdCellPinNoAp        = 2")
    assert text != KIT_LOG
    block = route_trial.parse_log(text)
    assert block["pin_access"] == ["stdCellPinNoAp = 2"]
    assert not route_trial.verdict(block, route_trial.parse_log(KIT_LOG))[0]


# verdict

def test_control_plus_five_passes():
    passed, reasons = route_trial.verdict(converging(8), converging(3))
    assert passed, reasons


def test_control_plus_six_fails():
    passed, reasons = route_trial.verdict(converging(9), converging(3))
    assert not passed
    assert "reached zero at iteration 9, later than 8" in reasons[0]


def test_unequal_counts_in_both_orders():
    quick, slow = converging(1), converging(9)
    assert route_trial.verdict(quick, slow)[0]
    assert not route_trial.verdict(slow, quick)[0]


def test_control_that_never_reaches_zero_fails():
    control = route_trial.parse_log(routing_log([30, 4, 2, 2]))
    assert control["problems"] == []
    assert control["zero_iteration"] is None
    passed, reasons = route_trial.verdict(converging(0), control)
    assert not passed
    assert "control never reached zero" in reasons[0]


def test_fendo_block_that_never_reaches_zero_fails():
    passed, reasons = route_trial.verdict(route_trial.parse_log(routing_log([455, 345, 203, 203])), converging(3))
    assert not passed
    assert "ends with 203 violations after iteration 3" in reasons[0]


# iteration numbering

def test_skipped_iterations_keep_their_numbers():
    block = route_trial.parse_log(routing_log([33, 3, 3, 2, 2, 2, 2, 0], skipped=range(6, 10)))
    assert block["problems"] == []
    assert block["skipped"] == [6, 7, 8, 9]
    assert [entry["iteration"] for entry in block["iterations"]] == [0, 1, 2, 3, 4, 5, 10, 11]
    assert block["zero_iteration"] == 11


def test_unannounced_gap_fails():
    text = routing_log([33, 3, 0]).replace("Start 2nd", "Start 4th")
    block = route_trial.parse_log(text)
    assert "iteration 4 where 2 was due" in block["problems"][0]


# broken logs

def test_garbled_count_fails():
    text = routing_log([20, 1, 0]).replace("Number of violations = 1.", "Number of violations = 1e1.")
    block = route_trial.parse_log(text)
    assert any("unreadable violation count" in problem for problem in block["problems"])
    assert not route_trial.verdict(block, converging(3))[0]
    assert not route_trial.verdict(converging(3), block)[0]


def test_garbled_iteration_start_fails():
    text = routing_log([20, 1, 0]).replace("Start 1st optimization iteration.", "Start first optimization iteration.")
    block = route_trial.parse_log(text)
    assert any("unreadable iteration line" in problem for problem in block["problems"])


def test_count_without_iteration_fails():
    text = routing_log([20, 0]).replace("[INFO DRT-0195] Start 1st optimization iteration.\n", "")
    block = route_trial.parse_log(text)
    assert any("outside an iteration" in problem for problem in block["problems"])


def test_truncated_log_fails():
    text = KIT_LOG[:KIT_LOG.index("[INFO DRT-0199]   Number of violations = 0.")]
    block = route_trial.parse_log(text)
    assert "iteration 1 has no violation count" in block["problems"]
    assert "detailed routing did not complete" in block["problems"]
    assert "the log ends before step done" in block["problems"]
    assert not route_trial.verdict(converging(0), block)[0]


def test_log_cut_before_routing_fails():
    text = KIT_LOG[:KIT_LOG.index("route_trial: step global_route")]
    block = route_trial.parse_log(text)
    assert block["problems"] == ["the log ends before step global_route"]
    assert not route_trial.verdict(block, converging(1))[0]


def test_empty_log_fails():
    block = route_trial.parse_log("")
    assert block["problems"] == ["the log ends before step read"]


def test_other_errors_fail():
    text = routing_log([20, 0]).replace("[INFO DRT-0194] Start detail routing.",
                                        "[ERROR GRT-0118] Routing congestion too high.")
    block = route_trial.parse_log(text)
    assert any("GRT-0118" in problem for problem in block["problems"])


def test_garbled_step_mark_fails():
    text = KIT_LOG.replace("route_trial: step pdn at 0.1 s", "route_trial: step pdn at soon")
    block = route_trial.parse_log(text)
    assert any("unreadable step mark" in problem for problem in block["problems"])


# netlists and floorplan

def test_netlists_swap_only_the_cell_under_test():
    fendo = route_trial.netlist(3, kit_only=False)
    kit = route_trial.netlist(3, kit_only=True)
    assert fendo == route_trial.netlist(3, kit_only=False)
    fendo_masters = route_trial.instances(fendo)
    kit_masters = route_trial.instances(kit)
    assert fendo_masters.count("dor8_1") == 3
    assert "dor8_1" not in kit_masters
    assert kit_masters.count("sg13g2_nor4_1") == 6
    assert kit_masters.count("sg13g2_nand2_1") == 3
    assert kit_masters.count("sg13g2_and2_1") == 3
    flops = [line for line in fendo.splitlines() if "sg13g2_dfrbp_1" in line]
    assert flops == [line for line in kit.splitlines() if "sg13g2_dfrbp_1" in line]
    assert len(flops) == 30


def test_every_dor8_1_pin_is_driven_by_a_net():
    text = route_trial.netlist(2, kit_only=False)
    for line in text.splitlines():
        if line.strip().startswith("dor8_1 "):
            pins = dict(re.findall(r"\.(\w+)\((\w+)\)", line))
            assert sorted(pins) == sorted([f"A{bit}" for bit in range(8)] + ["CLK", "Z"])


def test_floorplan_sits_on_rows_and_sites():
    die, core = route_trial.floorplan(3000.0)
    width, height = core[2] - core[0], core[3] - core[1]
    assert abs(width / 0.48 - round(width / 0.48)) < 1e-6
    assert abs(height / 3.78 - round(height / 3.78)) < 1e-6
    assert 0.55 < 3000.0 / (width * height) <= 0.60
    assert die[2] - core[2] == pytest.approx(core[0])
    assert die[3] - core[3] == pytest.approx(core[1])


def test_missing_lef_fails(tmp_path):
    status = route_trial.main(["--lef", str(tmp_path / "nokit.lef"), "--out", str(tmp_path)])
    assert status == 2
    assert not (tmp_path / "route_trial.json").exists()


def test_drc_report_count(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("violation type: Short\n\tsrcs: net:z4 net:VDD\n\tbbox = (0.74, 83.06) - (0.94, 83.14)"
                      " on Layer Metal3\nviolation type: Short\n")
    assert route_trial.drc_count(report) == 2
    assert route_trial.drc_count(tmp_path / "missing.rpt") is None


# every cell of the library

LIBRARY = tomllib.loads((ROOT / "signoff" / "fendo.toml").read_text())["library"]["cells"]
KIT_VERILOG = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
INSTANCE = re.compile(r"^\s+(\w+)\s+(\w+)\s+\((.*)\);$")


def pin_directions():
    lefs = [route_trial.platform() / "lef" / "sg13g2_stdcell.lef"]
    lefs += [ROOT / "cells" / cell / f"{cell}.lef" for cell in LIBRARY]
    table = {}
    for path in lefs:
        text = path.read_text()
        for macro, body in re.findall(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.MULTILINE | re.DOTALL):
            pins = re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", body, re.MULTILINE | re.DOTALL)
            table[macro] = {name: re.search(r"DIRECTION\s+(\w+)", pin).group(1) for name, pin in pins
                            if not re.search(r"USE\s+(POWER|GROUND)", pin)}
    return table


def connections(text):
    for line in text.splitlines():
        found = INSTANCE.match(line)
        if found:
            yield found.group(1), found.group(2), dict(re.findall(r"\.(\w+)\((\w*)\)", found.group(3)))


def test_every_library_cell_has_a_trial():
    assert sorted(route_trial.TRIALS) == sorted(LIBRARY)


@pytest.mark.parametrize("kit_only", [False, True], ids=["fendo", "kit"])
@pytest.mark.parametrize("cell", sorted(route_trial.TRIALS))
def test_every_input_is_driven(cell, kit_only):
    directions = pin_directions()
    text = route_trial.netlist(route_trial.TRIALS[cell].count, kit_only, cell=cell)
    instances = list(connections(text))
    assert len(instances) == len(route_trial.instances(text))

    drivers = {"clk": 1, "rst_n": 1}
    read = set()
    for master, name, pins in instances:
        assert set(pins) == set(directions[master]), name
        for pin, net in pins.items():
            if directions[master][pin] == "OUTPUT" and net:
                drivers[net] = drivers.get(net, 0) + 1
            elif directions[master][pin] == "INPUT":
                read.add(net)
    for master, name, pins in instances:
        for pin, net in pins.items():
            if directions[master][pin] == "INPUT":
                assert drivers.get(net) == 1, f"{name}/{pin} on {net!r}"
    assert all(count == 1 for count in drivers.values())

    # flops feed the cell under trial, a toggling flop clocks it, and every result is read
    flops = {pins["Q"]: pins["D"] for master, name, pins in instances if master == "sg13g2_dfrbp_1"}
    inverters = {pins["Y"]: pins["A"] for master, name, pins in instances if master == "sg13g2_inv_1"}
    trial = route_trial.TRIALS[cell]
    for master, name, pins in instances:
        if master == cell:
            assert all(pins[pin] in flops for pin in trial.inputs), name
            assert inverters.get(flops.get(pins["CLK"])) == pins["CLK"], name
            assert all(pins[pin] in read for pin in trial.outputs), name


def test_dpe8_1_netlists():
    fendo = route_trial.netlist(3, kit_only=False, cell="dpe8_1")
    kit = route_trial.netlist(3, kit_only=True, cell="dpe8_1")
    fendo_masters = route_trial.instances(fendo)
    kit_masters = route_trial.instances(kit)
    assert fendo_masters.count("dpe8_1") == 3
    assert kit_masters.count("sg13g2_and2_1") == 27
    assert kit_masters.count("sg13g2_nor2b_1") == 21
    flops = [line for line in fendo.splitlines() if "sg13g2_dfrbp_1" in line]
    assert flops == [line for line in kit.splitlines() if "sg13g2_dfrbp_1" in line]
    assert len(flops) == 3 * 18
    assert fendo_masters.count("sg13g2_xor2_1") == kit_masters.count("sg13g2_xor2_1") == 3 * 8
    assert "1'b" not in fendo + kit


@pytest.mark.parametrize("cell", sorted(route_trial.TRIALS))
def test_control_has_no_fendo_cell(cell):
    masters = set(route_trial.instances(route_trial.netlist(2, kit_only=True, cell=cell)))
    assert all(master.startswith("sg13g2_") for master in masters), sorted(masters)
    assert not masters & set(LIBRARY)


def test_default_blocks_are_about_the_same_size():
    lefs = [route_trial.platform() / "lef" / "sg13g2_stdcell.lef"]
    sizes = route_trial.macro_sizes(lefs + [ROOT / "cells" / cell / f"{cell}.lef" for cell in LIBRARY])
    areas = {cell: route_trial.area(route_trial.netlist(trial.count, kit_only=False, cell=cell), sizes)
             for cell, trial in route_trial.TRIALS.items()}
    assert max(areas.values()) / min(areas.values()) < 1.2, areas


def test_unknown_cell_fails(tmp_path, capsys):
    with pytest.raises(route_trial.TrialError):
        route_trial.netlist(1, kit_only=False, cell="nocell")
    status = route_trial.main(["--cell", "nocell", "--lef", str(ROOT / "cells" / "dor8_1" / "dor8_1.lef"),
                               "--out", str(tmp_path)])
    assert status == 2
    assert "no route trial for nocell" in capsys.readouterr().err
    assert not (tmp_path / "route_trial.json").exists()


# the control's gates against the cell's own model

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


def kit_file(name):
    path = Path(os.environ["PDK_ROOT"]) / KIT_VERILOG / name
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def compile_bench(sources, top, folder):
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(folder / f"{top}.vvp"),
                               *map(str, sources), str(kit_file("sg13g2_stdcell.v")), str(kit_file("sg13g2_udp.v"))],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    kit = str(Path(os.environ["PDK_ROOT"]) / KIT_VERILOG)
    own = [line for line in compiled.stderr.splitlines() if not line.startswith(kit)]
    assert compiled.returncode == 0 and not own, "\n".join(own)[-2000:]
    return folder / f"{top}.vvp"


def equivalence_bench(cell):
    trial = route_trial.TRIALS[cell]
    inputs = list(trial.inputs) + ["CLK"]
    outputs = list(trial.outputs)
    pins = {pin: pin for pin in inputs} | {pin: f"kit_{pin}" for pin in outputs}
    wires, gates = trial.kit("check", pins)
    model_pins = ", ".join(f".{pin}({pin})" for pin in inputs + outputs)
    lines = ["`timescale 1ns/10ps", "module bench;", f"  reg {', '.join(inputs)};", "  integer vector, misses;",
             f"  wire {', '.join(outputs + list(pins[pin] for pin in outputs) + wires)};",
             f"  {cell} model ({model_pins});", *gates, "  initial begin", "    misses = 0;",
             f"    for (vector = 0; vector < {1 << len(inputs)}; vector = vector + 1) begin",
             f"      {{{', '.join(inputs)}}} = vector;", "      #1;"]
    for pin in outputs:
        lines.append(f"      if ({pin} !== {pins[pin]}) misses = misses + 1;")
    lines += ["    end", f'    $display("vectors %0d misses %0d", vector, misses);', "    $finish;", "  end",
              "endmodule", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("cell", sorted(route_trial.TRIALS))
def test_control_gates_match_the_cell_model(cell, tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text(equivalence_bench(cell))
    compiled = compile_bench([bench, ROOT / "cells" / cell / f"{cell}.v"], "bench", tmp_path)
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stderr[-2000:]
    vectors = 1 << (len(route_trial.TRIALS[cell].inputs) + 1)
    assert f"vectors {vectors} misses 0" in run.stdout, run.stdout[-2000:]


@pytest.mark.parametrize("kit_only", [False, True], ids=["fendo", "kit"])
def test_dpe8_1_blocks_elaborate(kit_only, tmp_path):
    # the dor8_1 block names its result nets after the cell instances, which OpenROAD reads and Icarus refuses
    netlist = tmp_path / "route_trial.v"
    netlist.write_text(route_trial.netlist(3, kit_only, cell="dpe8_1"))
    compile_bench([netlist, ROOT / "cells" / "dpe8_1" / "dpe8_1.v"], "route_trial", tmp_path)


# the pe64 blocks

BLOCK_KIT_LOG = (CASES / "block_kit.log").read_text()


def block_log(counts):
    # the recorded kit block up to detailed routing, then the given iterations
    head = BLOCK_KIT_LOG[:BLOCK_KIT_LOG.index("block: step detailed_route")]
    lines = ["block: step detailed_route at 14.2 s", "[INFO DRT-0194] Start detail routing."]
    for index, count in enumerate(counts):
        lines.append(f"[INFO DRT-0195] Start {ordinal(index)} optimization iteration.")
        lines.append(f"[INFO DRT-0199]   Number of violations = {count}.")
    lines += ["[INFO DRT-0198] Complete detail routing.", "block: step write at 90.0 s", "block: step done at 90.0 s"]
    return head + "\n".join(lines) + "\n"


def write_logs(tmp_path, kit, fendo):
    paths = tmp_path / "kit.log", tmp_path / "fendo.log"
    for path, text in zip(paths, (kit, fendo)):
        path.write_text(text)
    return [str(path) for path in paths]


def test_recorded_kit_block_sets_the_limit(tmp_path, capsys):
    # the kit block reached zero at iteration 3, so the Fendo block may take iterations 0 to 8
    kit, _ = write_logs(tmp_path, BLOCK_KIT_LOG, "")
    assert route_trial.main(["--limit", kit]) == 0
    assert capsys.readouterr().out.strip() == "8"


def test_block_at_the_kit_block_plus_five_passes(tmp_path):
    logs = write_logs(tmp_path, BLOCK_KIT_LOG, block_log([60 - index for index in range(8)] + [0]))
    assert route_trial.main(["--compare", *logs]) == 0


def test_block_one_past_the_limit_fails(tmp_path, capsys):
    logs = write_logs(tmp_path, BLOCK_KIT_LOG, block_log([60 - index for index in range(9)] + [0]))
    assert route_trial.main(["--compare", *logs]) == 1
    assert "later than 8" in capsys.readouterr().out


def test_blocks_in_both_orders(tmp_path):
    # a control that needs ten iterations lets a block that needs four pass, and not the other way round
    early, late = block_log([9, 5, 2, 0]), block_log([40 - index for index in range(10)] + [0])
    assert route_trial.main(["--compare", *write_logs(tmp_path, late, early)]) == 0
    assert route_trial.main(["--compare", *write_logs(tmp_path, early, late)]) == 1


def test_block_with_violations_left_fails(tmp_path, capsys):
    logs = write_logs(tmp_path, BLOCK_KIT_LOG, block_log([585, 545, 520, 456, 409, 397, 397, 397, 394, 384, 324]))
    assert route_trial.main(["--compare", *logs]) == 1
    assert "ends with 324 violations" in capsys.readouterr().out


def test_kit_block_that_never_reaches_zero_sets_no_limit(tmp_path):
    kit, _ = write_logs(tmp_path, block_log([30, 4, 2, 2]), "")
    assert route_trial.main(["--limit", kit]) == 2


def test_missing_block_log_fails(tmp_path):
    assert route_trial.main(["--limit", str(tmp_path / "none.log")]) == 2
    kit, _ = write_logs(tmp_path, BLOCK_KIT_LOG, "")
    assert route_trial.main(["--compare", kit, str(tmp_path / "none.log")]) == 2


def test_garbled_block_log_fails(tmp_path):
    kit, _ = write_logs(tmp_path, BLOCK_KIT_LOG.replace("block: step fill at", "block: step fill after"), "")
    assert route_trial.main(["--limit", kit]) == 2
    cut = BLOCK_KIT_LOG[:BLOCK_KIT_LOG.index("block: step write")]
    assert route_trial.main(["--compare", *write_logs(tmp_path, BLOCK_KIT_LOG, cut)]) == 1


@pytest.mark.parametrize("control_zero, limit", [(2, 7), (None, 20)])
def test_fendo_block_stops_at_the_control_plus_five(tmp_path, monkeypatch, control_zero, limit):
    limits = []

    def fake_run(text, lefs, plan, folder, iterations, threads):
        limits.append(iterations)
        counts = [30, 3, 0] if control_zero == 2 and not lefs else [40, 9, 2]
        block = route_trial.parse_log(routing_log(counts))
        block["seconds"] = 1.0
        return block

    monkeypatch.setattr(route_trial, "run_block", fake_run)
    monkeypatch.setattr(route_trial, "platform", lambda: Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
                        / "platforms" / "ihp-sg13g2")
    route_trial.main(["--lef", str(ROOT / "cells" / "dor8_1" / "dor8_1.lef"), "--out", str(tmp_path)])
    assert limits == [20, limit]
