import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = Path(__file__).with_name("route_trial.tcl")

CELL = "dor8_1"
SITE = (0.48, 3.78)
UTILIZATION = 0.60
DENSITY = 0.65
ITERATIONS = 20
THREADS = 2
SLACK = 5

# the platform's power ring takes 16.5 um around the core, and its via stacks short with the
# block's own pins when the ring reaches the die edge. The margin leaves about 4 um beyond it,
# on a step of both track grids across (3.36 um) and of whole rows up.
MARGIN = (20.16, 22.68)


class TrialError(Exception):
    pass


def platform():
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    path = flow / "platforms" / "ihp-sg13g2"
    for name in ("lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef", "make_tracks.tcl", "pdn.tcl", "fastroute.tcl",
                 "lib/sg13g2_stdcell_typ_1p20V_25C.lib"):
        if not (path / name).is_file():
            raise TrialError(f"the ORFS platform has no {path / name}")
    return path


# netlists

def dor8_1_kit(suffix, pins):
    inputs = [pins[f"A{bit}"] for bit in range(8)]
    low, high, any_ = f"none_low_{suffix}", f"none_high_{suffix}", f"any_{suffix}"
    cells = [
        f"  sg13g2_nor4_1 or_low_{suffix} (.A({inputs[0]}), .B({inputs[1]}), .C({inputs[2]}), .D({inputs[3]}), "
        f".Y({low}));",
        f"  sg13g2_nor4_1 or_high_{suffix} (.A({inputs[4]}), .B({inputs[5]}), .C({inputs[6]}), .D({inputs[7]}), "
        f".Y({high}));",
        f"  sg13g2_nand2_1 or_any_{suffix} (.A({low}), .B({high}), .Y({any_}));",
        f"  sg13g2_and2_1 or_clk_{suffix} (.A({pins['CLK']}), .B({any_}), .X({pins['Z']}));",
    ]
    return [low, high, any_], cells


def dpe8_1_kit(suffix, pins):
    # the skip chain of the cell's model: CLK and LA start it, and every idle input passes it on
    chain = f"chain_{suffix}_0"
    wires = [chain]
    cells = [f"  sg13g2_and2_1 pe_chain_{suffix}_0 (.A({pins['CLK']}), .B({pins['LA']}), .X({chain}));"]
    for bit in range(8):
        cells.append(f"  sg13g2_and2_1 pe_out_{suffix}_{bit} (.A({chain}), .B({pins[f'P{bit}']}), "
                     f".X({pins[f'EP{bit}']}));")
        if bit < 7:
            following = f"chain_{suffix}_{bit + 1}"
            wires.append(following)
            cells.append(f"  sg13g2_nor2b_1 pe_chain_{suffix}_{bit + 1} (.A({pins[f'P{bit}']}), .B_N({chain}), "
                         f".Y({following}));")
            chain = following
    return wires, cells


@dataclass(frozen=True)
class Trial:
    inputs: tuple
    outputs: tuple
    count: int
    prefix: str
    kit: Callable


# the first input of each instance comes from the one before, so the order of inputs is the chain of flops
TRIALS = {
    "dor8_1": Trial(tuple(f"A{bit}" for bit in range(8)), ("Z",), 5, "or", dor8_1_kit),
    "dpe8_1": Trial(("LA",) + tuple(f"P{bit}" for bit in range(8)), tuple(f"EP{bit}" for bit in range(8)), 3, "pe",
                    dpe8_1_kit),
}


def trial_of(cell):
    if cell not in TRIALS:
        raise TrialError(f"no route trial for {cell} (known: {', '.join(TRIALS)})")
    return TRIALS[cell]


def netlist(count, kit_only, cell=CELL):
    trial = trial_of(cell)
    single = len(trial.outputs) == 1

    def suffix(position):
        return "" if single else f"_{position}"

    results = [[f"z{index}{suffix(position)}" for position in range(len(trial.outputs))] for index in range(count)]
    ports = ["clk", "rst_n"] + [port for group in results for port in group]
    lines = [f"module route_trial ({', '.join(ports)});", "  input clk;", "  input rst_n;"]
    lines += [f"  output {port};" for port in ports[2:]]
    wires = []
    cells = []

    def flop(name, clock, reset, data, out):
        cells.append(f"  sg13g2_dfrbp_1 {name} (.CLK({clock}), .RESET_B({reset}), .D({data}), .Q({out}), .Q_N());")

    for index in range(count):
        clock, reset = f"clk_{index}", f"rst_n_{index}"
        inputs = [f"a_{index}_{bit}" for bit in range(len(trial.inputs))]
        phase = f"phase_{index}"
        nets = [f"{trial.prefix}_{index}{suffix(position)}" for position in range(len(trial.outputs))]
        wires += [clock, reset, phase, f"phase_next_{index}"] + nets + inputs
        wires += [f"a_next_{index}_{bit}" for bit in range(1, len(inputs))]

        cells.append(f"  sg13g2_buf_1 clk_buf_{index} (.A(clk), .X({clock}));")
        cells.append(f"  sg13g2_buf_1 rst_buf_{index} (.A(rst_n), .X({reset}));")

        # input flops, fed from the previous instance and mixed with this instance's results
        flop(f"a_reg_{index}_0", clock, reset, results[(index - 1) % count][-1], inputs[0])
        for bit in range(1, len(inputs)):
            mixed = f"a_next_{index}_{bit}"
            result = results[index][(bit - 1) % len(nets)]
            cells.append(f"  sg13g2_xor2_1 a_mix_{index}_{bit} (.A({inputs[bit - 1]}), .B({result}), .X({mixed}));")
            flop(f"a_reg_{index}_{bit}", clock, reset, mixed, inputs[bit])

        # evaluate phase, a toggling flop
        cells.append(f"  sg13g2_inv_1 phase_inv_{index} (.A({phase}), .Y(phase_next_{index}));")
        flop(f"phase_reg_{index}", clock, reset, f"phase_next_{index}", phase)

        pins = dict(zip(trial.inputs, inputs)) | {"CLK": phase} | dict(zip(trial.outputs, nets))
        if kit_only:
            extra, gates = trial.kit(index, pins)
            wires += extra
            cells += gates
        else:
            connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
            cells.append(f"  {cell} {trial.prefix}_{index} ({connections});")

        for position, (net, port) in enumerate(zip(nets, results[index])):
            flop(f"z_reg_{index}{suffix(position)}", clock, reset, net, port)

    lines += [f"  wire {name};" for name in wires]
    lines += cells
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def instances(text):
    return re.findall(r"^\s+(\w+)\s+\w+\s+\(", text, re.MULTILINE)


def macro_sizes(paths):
    sizes = {}
    for path in paths:
        text = Path(path).read_text()
        for name, body in re.findall(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.MULTILINE | re.DOTALL):
            found = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
            if found:
                sizes[name] = (float(found.group(1)), float(found.group(2)))
    return sizes


# floorplan

def floorplan(cell_area):
    side = math.sqrt(cell_area / UTILIZATION)
    width = math.ceil(side / SITE[0]) * SITE[0]
    height = math.ceil(side / SITE[1]) * SITE[1]
    core = (MARGIN[0], MARGIN[1], MARGIN[0] + width, MARGIN[1] + height)
    die = (0.0, 0.0, 2 * MARGIN[0] + width, 2 * MARGIN[1] + height)
    return tuple(round(value, 3) for value in die), tuple(round(value, 3) for value in core)


def area(text, sizes):
    total = 0.0
    for master in instances(text):
        if master not in sizes:
            raise TrialError(f"no LEF gives the size of {master}")
        width, height = sizes[master]
        total += width * height
    return total


def box(values):
    return " ".join(f"{value:.2f}" for value in values)


# log reading

STEPS = ["read", "floorplan", "pdn", "place", "pin_access", "global_route", "detailed_route", "done"]
BLOCK_STEPS = ["read", "floorplan", "pdn", "place", "fill", "pin_access", "global_route", "detailed_route", "write",
               "done"]

STEP = r"{}: step (\w+) at (\d+(?:\.\d+)?) s"
START = re.compile(r"\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) (\w+(?: \w+)*) iteration\.")
SKIP = re.compile(r"\[INFO DRT-0200\] Skipping iteration (\d+)")
COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
NO_ACCESS = re.compile(r"\[(?:ERROR|WARNING) DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.")
PINS_WITHOUT_ACCESS = re.compile(r"#(stdCellPinNoAp|macroNoAp)\s+= (\d+)")
COMPLETE = "[INFO DRT-0198] Complete detail routing."


def parse_log(text, prefix="route_trial", names=STEPS):
    mark = re.compile(STEP.format(prefix))
    steps = {}
    iterations = []
    skipped = []
    failures = []
    without_access = {}
    problems = []
    complete = False
    due = 0

    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()

        if line.startswith(f"{prefix}: step"):
            found = mark.fullmatch(line)
            if not found or found.group(1) not in names:
                problems.append(f"line {number}: unreadable step mark: {line}")
                continue
            name = found.group(1)
            expected = names[len(steps)] if len(steps) < len(names) else None
            if name != expected:
                problems.append(f"line {number}: step {name} where {expected} was due")
            steps[name] = float(found.group(2))

        # iterations are numbered from 0, and the router announces every number it skips
        elif "DRT-0195" in line or "DRT-0200" in line:
            found = START.fullmatch(line) or SKIP.fullmatch(line)
            if not found:
                problems.append(f"line {number}: unreadable iteration line: {line}")
                continue
            index = int(found.group(1))
            if index != due or (iterations and iterations[-1]["violations"] is None):
                problems.append(f"line {number}: iteration {index} where {due} was due")
            due = index + 1
            if found.re is SKIP:
                skipped.append(index)
            else:
                iterations.append({"iteration": index, "kind": found.group(2), "violations": None})

        elif "DRT-0199" in line:
            found = COUNT.fullmatch(line)
            if not found:
                problems.append(f"line {number}: unreadable violation count: {line}")
                continue
            if not iterations or iterations[-1]["violations"] is not None:
                problems.append(f"line {number}: violation count outside an iteration")
                continue
            iterations[-1]["violations"] = int(found.group(1))

        elif line.startswith("Error"):
            problems.append(f"line {number}: {line}")

        elif "DRT-0073" in line:
            found = NO_ACCESS.fullmatch(line)
            failures.append(f"{found.group(1)}/{found.group(2)} ({found.group(3)})" if found else line)
            if not found:
                problems.append(f"line {number}: unreadable pin access error: {line}")

        elif line.startswith(("#stdCellPinNoAp", "#macroNoAp")):
            found = PINS_WITHOUT_ACCESS.fullmatch(line)
            if not found:
                problems.append(f"line {number}: unreadable pin access count: {line}")
                continue
            without_access[found.group(1)] = int(found.group(2))

        elif line == COMPLETE:
            complete = True

        elif line.startswith("[ERROR"):
            problems.append(f"line {number}: {line}")

    missing = [name for name in names if name not in steps]
    if missing:
        problems.append(f"the log ends before step {missing[0]}")
    if "detailed_route" in steps:
        if iterations and iterations[-1]["violations"] is None:
            problems.append(f"iteration {iterations[-1]['iteration']} has no violation count")
        if not iterations:
            problems.append("detailed routing ran no iteration")
        if not complete:
            problems.append("detailed routing did not complete")
    failures.sort()
    if any(without_access.values()):
        failures.append(", ".join(f"{key} = {value}" for key, value in sorted(without_access.items()) if value))

    counts = [entry["violations"] for entry in iterations]
    zero = None
    if 0 in counts:
        zero = iterations[counts.index(0)]["iteration"]
        if counts.index(0) != len(counts) - 1:
            problems.append(f"routing went on after zero violations at iteration {zero}")

    return {
        "steps": steps,
        "pin_access": failures,
        "iterations": iterations,
        "skipped": skipped,
        "final_violations": counts[-1] if counts else None,
        "zero_iteration": zero,
        "problems": problems,
    }


# verdict

def verdict(fendo, control, slack=SLACK):
    reasons = []
    for name, block in (("kit-only control", control), ("Fendo block", fendo)):
        if block["pin_access"]:
            shown = ", ".join(block["pin_access"][:8])
            more = len(block["pin_access"]) - 8
            reasons.append(f"{name}: no access point for {shown}" + (f" and {more} more" if more > 0 else ""))
        reasons += [f"{name}: {problem}" for problem in block["problems"]]
    if reasons:
        return False, reasons

    allowed = None if control["zero_iteration"] is None else control["zero_iteration"] + slack
    if allowed is None:
        reasons.append(f"kit-only control never reached zero violations "
                       f"({control['final_violations']} after iteration {control['iterations'][-1]['iteration']})")
    if fendo["zero_iteration"] is None:
        reasons.append(f"Fendo block ends with {fendo['final_violations']} violations "
                       f"after iteration {fendo['iterations'][-1]['iteration']}")
    elif allowed is not None and fendo["zero_iteration"] > allowed:
        reasons.append(f"Fendo block reached zero at iteration {fendo['zero_iteration']}, "
                       f"later than {allowed} (the control's {control['zero_iteration']} + {slack})")
    return not reasons, reasons


# runs

def run_block(text, lefs, plan, folder, iterations, threads):
    if shutil.which("openroad") is None:
        raise TrialError("openroad is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist_path = folder / "route_trial.v"
    netlist_path.write_text(text)
    log_path = folder / "openroad.log"

    environment = dict(os.environ)
    environment.update({
        "ROUTE_TRIAL_PLATFORM": str(platform()),
        "ROUTE_TRIAL_OUT": str(folder.resolve()),
        "ROUTE_TRIAL_NETLIST": str(netlist_path.resolve()),
        "ROUTE_TRIAL_TOP": "route_trial",
        "ROUTE_TRIAL_LEFS": " ".join(str(Path(lef).resolve()) for lef in lefs),
        "ROUTE_TRIAL_DIE": box(plan[0]),
        "ROUTE_TRIAL_CORE": box(plan[1]),
        "ROUTE_TRIAL_DENSITY": f"{DENSITY}",
        "ROUTE_TRIAL_ITERATIONS": str(iterations),
        "ROUTE_TRIAL_THREADS": str(threads),
        "IO_PLACER_H": "Metal3",
        "IO_PLACER_V": "Metal2",
        "MIN_ROUTING_LAYER": "Metal2",
        "MAX_ROUTING_LAYER": "Metal5",
    })

    begin = time.monotonic()
    with open(log_path, "w") as log:
        status = subprocess.run(["openroad", "-no_init", "-exit", str(SCRIPT)], stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment).returncode
    seconds = time.monotonic() - begin

    if not log_path.is_file():
        raise TrialError(f"openroad left no log at {log_path}")
    result = parse_log(log_path.read_text(errors="replace"))
    if status != 0:
        result["problems"].append(f"openroad exited with status {status}")
    if result["final_violations"] is not None:
        listed = drc_count(folder / "drc.rpt")
        if listed != result["final_violations"]:
            result["problems"].append(f"drc.rpt lists {listed} violations, the log {result['final_violations']}")
    result.update({"log": str(log_path), "exit_status": status, "seconds": round(seconds, 1)})
    return result


def drc_count(path):
    if not path.is_file():
        return None
    return sum(1 for line in path.read_text(errors="replace").splitlines() if line.startswith("violation type:"))


def table(blocks):
    rows = [("block", "pin access", "violations per iteration", "zero at", "seconds")]
    for name, block in blocks:
        access = "ok" if not block["pin_access"] else f"{len(block['pin_access'])} failed"
        counts, previous = [], -1
        for entry in block["iterations"]:
            prefix = "" if entry["iteration"] == previous + 1 else f"{entry['iteration']}:"
            counts.append(f"{prefix}{entry['violations']}")
            previous = entry["iteration"]
        counts = " ".join(counts) or "-"
        zero = "-" if block["zero_iteration"] is None else str(block["zero_iteration"])
        rows.append((name, access, counts, zero, f"{block['seconds']:.0f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


# the pe64 blocks of block/flow.tcl

def read_block_log(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrialError(f"cannot read {path}: {error.strerror}") from None
    block = parse_log(text, prefix="block", names=BLOCK_STEPS)
    block["seconds"] = max(block["steps"].values(), default=0.0)
    return block


def iteration_limit(kit_log):
    """The last iteration of the Fendo block: the kit block's zero plus the slack (iterations count from 0)."""
    control = read_block_log(kit_log)
    if control["problems"] or control["pin_access"]:
        raise TrialError(f"{kit_log}: " + "; ".join(control["problems"] + control["pin_access"]))
    if control["zero_iteration"] is None:
        raise TrialError(f"{kit_log}: the kit block never reached zero violations")
    return control["zero_iteration"] + SLACK


def compare_blocks(kit_log, fendo_log):
    control = read_block_log(kit_log)
    fendo = read_block_log(fendo_log)
    passed, reasons = verdict(fendo, control)
    print(table([("kit block", control), ("Fendo block", fendo)]))
    for reason in reasons:
        print(f"  {reason}")
    print(f"route_trial: pe64 {'pass' if passed else 'fail'}")
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fendo.route_trial")
    parser.add_argument("--cell", default=CELL, help="the library cell under trial")
    parser.add_argument("--lef", help="its abstract (default cells/CELL/CELL.lef)")
    parser.add_argument("--cells", type=int, help="instances of the cell in the block (default per cell)")
    parser.add_argument("--out", help="output folder (default build/route_trial/CELL)")
    parser.add_argument("--iterations", type=int, default=ITERATIONS, help="detailed-route iteration limit")
    parser.add_argument("--threads", type=int, choices=[1, 2], default=THREADS)
    blocks = parser.add_mutually_exclusive_group()
    blocks.add_argument("--limit", metavar="KIT_LOG", help="print the Fendo pe64 block's last iteration and stop")
    blocks.add_argument("--compare", nargs=2, metavar=("KIT_LOG", "FENDO_LOG"),
                        help="judge the Fendo pe64 block against the kit block and stop")
    args = parser.parse_args(argv)

    if args.limit or args.compare:
        try:
            if args.limit:
                print(iteration_limit(args.limit))
                return 0
            return compare_blocks(*args.compare)
        except TrialError as error:
            print(f"route_trial: {error}", file=sys.stderr)
            return 2

    out = Path(args.out or ROOT / "build" / "route_trial" / args.cell)
    report = out / "route_trial.json"
    if report.exists():
        report.unlink()

    begin = time.monotonic()
    try:
        count = trial_of(args.cell).count if args.cells is None else args.cells
        if count < 1:
            raise TrialError(f"the block needs at least one {args.cell}")
        if args.iterations < 1:
            raise TrialError("the iteration limit must be at least 1")
        lef = Path(args.lef or ROOT / "cells" / args.cell / f"{args.cell}.lef")
        if not lef.is_file():
            raise TrialError(f"no LEF at {lef}")
        sizes = macro_sizes([platform() / "lef" / "sg13g2_stdcell.lef", lef])
        if args.cell not in sizes:
            raise TrialError(f"{lef} has no macro {args.cell}")

        fendo_text = netlist(count, kit_only=False, cell=args.cell)
        kit_text = netlist(count, kit_only=True, cell=args.cell)

        # both blocks share the floorplan drawn for the Fendo block
        plan = floorplan(area(fendo_text, sizes))
        core_area = (plan[1][2] - plan[1][0]) * (plan[1][3] - plan[1][1])

        out.mkdir(parents=True, exist_ok=True)
        control = run_block(kit_text, [], plan, out / "kit", args.iterations, args.threads)
        # iterations past the control's zero plus the slack cannot change the verdict
        limit = args.iterations
        if control["zero_iteration"] is not None and not control["problems"]:
            limit = min(limit, control["zero_iteration"] + SLACK)
        fendo = run_block(fendo_text, [lef], plan, out / "fendo", limit, args.threads)
        control["cell_area_um2"] = round(area(kit_text, sizes), 3)
        fendo["cell_area_um2"] = round(area(fendo_text, sizes), 3)
    except (TrialError, OSError) as error:
        print(f"route_trial: {error}", file=sys.stderr)
        return 2

    passed, reasons = verdict(fendo, control)
    seconds = time.monotonic() - begin
    summary = {
        "cell": args.cell,
        "lef": str(lef),
        "cells": count,
        "iteration_limit": args.iterations,
        "threads": args.threads,
        "slack_iterations": SLACK,
        "die_um": list(plan[0]),
        "core_um": list(plan[1]),
        "core_area_um2": round(core_area, 3),
        "kit_only": control,
        "fendo": fendo,
        "verdict": "pass" if passed else "fail",
        "reasons": reasons,
        "seconds": round(seconds, 1),
    }
    report.write_text(json.dumps(summary, indent=2) + "\n")

    print(table([("kit-only control", control), ("Fendo block", fendo)]))
    for reason in reasons:
        print(f"  {reason}")
    print(f"route_trial: {args.cell} {summary['verdict']} ({seconds:.0f} s, {args.threads} threads, {report})")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
