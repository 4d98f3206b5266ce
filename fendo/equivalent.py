import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from fendo import bench, ngspice

ROOT = bench.ROOT
EXTRACTED = ROOT / "build" / "extracted"
TEMPLATES = Path(__file__).resolve().parent / "templates"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SITE_WIDTH = 0.48

CELL = "dor8_1"
CELL_LEF = ROOT / "cells" / CELL / f"{CELL}.lef"
INPUTS = tuple(f"A{index}" for index in range(8))
CORNERS = ("tt", "ss")
RUNS = 2
CYCLES = 20
SWITCHING = ("supply_w", "input_a", "switching_w", "last_rise", "last_fall")

# input edges of the delay deck, in ns
RISE_NS = 0.5
FALL_NS = 2.5
STOP_NS = 4.5

# a figure as ngspice prints it, the echo of a measure, and any line that claims to be a figure
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$")
ECHO = re.compile(rf"^\w+\s*=\s*{NUMBER}(?:\s+\w+\s*=\s*{NUMBER})+\s*$")
CLAIM = re.compile(r"^(\w+)\s*=")


class EquivalentError(Exception):
    pass


@dataclass(frozen=True)
class Gate:
    cell: str
    inputs: tuple
    output: str


# two four-input gates into one two-input gate
EQUIVALENTS = {
    "nor4_nand2": (Gate("sg13g2_nor4_1", ("A", "B", "C", "D"), "Y"), Gate("sg13g2_nand2_1", ("A", "B"), "Y")),
    "or4_or2": (Gate("sg13g2_or4_1", ("A", "B", "C", "D"), "X"), Gate("sg13g2_or2_1", ("A", "B"), "X")),
}


def equivalent_cells(equivalent):
    first, last = EQUIVALENTS[equivalent]
    return [first.cell, first.cell, last.cell]


def kit_cells():
    return sorted({gate.cell for gates in EQUIVALENTS.values() for gate in gates})


# netlists and instances

def netlist_path(cell, folder=EXTRACTED):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise EquivalentError(f"no extracted netlist {path}; run signoff extract signoff/fendo.toml {cell}")
    return path


def ports(path, cell):
    """The port order of a subcircuit, continuation lines included."""
    text = Path(path).read_text()
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise EquivalentError(f"{path} has no subcircuit {cell}")


def instance(name, cell, order, connections):
    connections = dict(connections, VDD="vdd", VSS="0")
    missing = [port for port in order if port not in connections]
    unknown = [port for port in connections if port not in order]
    if missing or unknown:
        raise EquivalentError(f"{cell}: ports {missing} left open, {unknown} not on the cell")
    return f"x{name} " + " ".join(connections[port] for port in order) + f" {cell}"


def tree(equivalent, copy, nodes, output, orders):
    """One equivalent with its eight inputs on the given nodes."""
    first, last = EQUIVALENTS[equivalent]
    width = len(first.inputs)
    middle = [f"m{copy}_{branch}" for branch in range(len(last.inputs))]
    lines = []
    for branch, node in enumerate(middle):
        pins = dict(zip(first.inputs, nodes[branch * width:(branch + 1) * width]), **{first.output: node})
        lines.append(instance(f"{copy}_{branch}", first.cell, orders[first.cell], pins))
    pins = dict(zip(last.inputs, middle), **{last.output: output})
    lines.append(instance(f"{copy}_out", last.cell, orders[last.cell], pins))
    return lines


def held(index):
    return ["in" if other == index else "0" for other in range(len(INPUTS))]


# decks

def kit_root(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise EquivalentError("PDK_ROOT is not set")
    return Path(root)


def setup(corner, netlists, pdk_root):
    if corner not in bench.CORNERS:
        raise EquivalentError(f"unknown corner {corner}")
    values = bench.CORNERS[corner]
    lines = [
        f".lib {kit_root(pdk_root) / bench.MODELS} {values['section']}",
        f".param vdd={values['vdd']}",
        f".temp {values['temp']}",
        f".option temp={values['temp']}",
    ]
    return lines + [f".include {Path(path).resolve()}" for path in netlists]


def render(template, **values):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(template).render(**values)


def delay_deck(title, corner, netlists, instances, loads, probes, conditions, pdk_root):
    return render(
        "equivalent_delay.sp.j2", title=title, setup=setup(corner, netlists, pdk_root),
        slew_ns=conditions["slew_ns"], load_pf=conditions["load_pf"],
        rise_ns=RISE_NS, fall_ns=FALL_NS, stop_ns=STOP_NS,
        instances=instances, loads=loads, probes=probes)


def switching_deck(title, corner, netlists, instances, loads, conditions, pdk_root):
    period = conditions["period_ns"]
    return render(
        "equivalent_switching.sp.j2", title=title, setup=setup(corner, netlists, pdk_root),
        slew_ns=conditions["slew_ns"], load_pf=conditions["load_pf"], period_ns=period,
        start_ns=period / 10, stop_ns=CYCLES * period, cycles=CYCLES, instances=instances, loads=loads)


# runs

def run(deck, name, folder, pdk_root=None, timeout=600):
    """Runs one deck in the folder with one thread and returns ngspice's log."""
    root = kit_root(pdk_root)
    try:
        ngspice.spiceinit(folder, root)
        return ngspice.run(folder, name, deck, root, timeout)
    except ngspice.SpiceError as error:
        raise EquivalentError(str(error)) from None


def read_figures(log, names):
    """The named figures of a log, each a positive number; a measure's echo may repeat its value."""
    found = {}
    for line in log.splitlines():
        claim = CLAIM.match(line.strip())
        if not claim or claim.group(1) not in names or ECHO.match(line.strip()):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise EquivalentError(f"cannot read the figure in '{line.strip()}'")
        name, value = claim.group(1), float(match.group(2))
        if found.get(name, value) != value:
            raise EquivalentError(f"{name} is printed twice, as {found[name]} and {value}")
        found[name] = positive(name, value)
    missing = [name for name in names if name not in found]
    if missing:
        raise EquivalentError(f"no figure for {', '.join(missing)}")
    return found


def positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise EquivalentError(f"{name} = {value!r} is not a positive number")
    return value


def slowest(delays):
    """The input with the largest delay, and that delay."""
    if not delays:
        raise EquivalentError("no delays to choose from")
    name = max(delays, key=lambda key: delays[key])
    return name, delays[name]


# measurements

def kit_orders(cells, netlists):
    return {cell: ports(netlist_path(cell, netlists), cell) for cell in cells}


def equivalent_delay(equivalent, corner, folder, conditions, netlists=EXTRACTED, pdk_root=None):
    """Slowest input rising to the output rising and falling to it falling, in ps."""
    cells = [gate.cell for gate in EQUIVALENTS[equivalent]]
    orders = kit_orders(cells, netlists)
    instances, loads, probes = [], [], []
    for index in range(len(INPUTS)):
        output = f"out{index}"
        instances += tree(equivalent, index, held(index), output, orders)
        loads.append(output)
        probes.append(dict(name=f"rise{index}", input_edge="rise", output=output, output_edge="rise"))
        probes.append(dict(name=f"fall{index}", input_edge="fall", output=output, output_edge="fall"))
    paths = [netlist_path(cell, netlists) for cell in dict.fromkeys(cells)]
    title = f"{equivalent} delay at {corner}: every input rising and falling, others low"
    deck = delay_deck(title, corner, paths, instances, loads, probes, conditions, pdk_root)
    name = f"{equivalent}_delay_{corner}"
    log = run(deck, name, folder, pdk_root)
    return slowest_inputs(read_figures(log, [probe["name"] for probe in probes]))


def slowest_inputs(values):
    """Slowest input of each edge from the figures rise0..rise7 and fall0..fall7, in s."""
    result = {}
    for edge in ("rise", "fall"):
        delays = {INPUTS[index]: values[f"{edge}{index}"] * 1e12 for index in range(len(INPUTS))}
        pin, delay = slowest(delays)
        result[f"{edge}_ps"] = delay
        result[f"{edge}_input"] = pin
    return result


def equivalent_switching(equivalent, corner, folder, conditions, netlists=EXTRACTED, pdk_root=None):
    """A0 toggling every period, others low; uW from VDD and the input's delivered charge."""
    cells = [gate.cell for gate in EQUIVALENTS[equivalent]]
    orders = kit_orders(cells, netlists)
    instances = tree(equivalent, 0, held(0), "out", orders)
    paths = [netlist_path(cell, netlists) for cell in dict.fromkeys(cells)]
    title = f"{equivalent} switching power at {corner}: A0 toggling, others low"
    deck = switching_deck(title, corner, paths, instances, ["out"], conditions, pdk_root)
    log = run(deck, f"{equivalent}_switching_{corner}", folder, pdk_root)
    return switching_figures(log)


def cell_switching(corner, folder, conditions, netlists=EXTRACTED, pdk_root=None):
    """dor8_1 with A0 high and the clock running, so Z rises and falls every cycle."""
    path = netlist_path(CELL, netlists)
    pins = {pin: "0" for pin in INPUTS}
    pins.update(A0="vdd", CLK="in", Z="out")
    instances = [instance("0", CELL, ports(path, CELL), pins)]
    title = f"{CELL} switching power at {corner}: A0 high, CLK running"
    deck = switching_deck(title, corner, [path], instances, ["out"], conditions, pdk_root)
    log = run(deck, f"{CELL}_switching_{corner}", folder, pdk_root)
    return switching_figures(log)


def switching_figures(log):
    # the output must have switched once each way in every cycle, the last time inside the window
    values = read_figures(log, SWITCHING)
    return {"switching_uw": values["switching_w"] * 1e6}


def arc_delay(cell, pin, output, input_edge, output_edge, others, corner, folder, conditions,
              netlists=EXTRACTED, pdk_root=None):
    """One arc of one cell, the other inputs held at the given nodes, in ps."""
    path = netlist_path(cell, netlists)
    pins = dict(others, **{pin: "in", output: "out"})
    instances = [instance("0", cell, ports(path, cell), pins)]
    probes = [dict(name="arc", input_edge=input_edge, output="out", output_edge=output_edge)]
    title = f"{cell} {pin} {input_edge} to {output} {output_edge} at {corner}"
    deck = delay_deck(title, corner, [path], instances, ["out"], probes, conditions, pdk_root)
    log = run(deck, f"{cell}_{pin}_{output_edge}_{corner}", folder, pdk_root)
    return read_figures(log, ["arc"])["arc"] * 1e12


# sites

def width(lef_text, macro, source):
    match = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                      lef_text, re.MULTILINE | re.DOTALL)
    size = match and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.MULTILINE)
    if not size:
        raise EquivalentError(f"{source} has no SIZE of {macro}")
    try:
        return positive(f"{macro} width", float(size.group(1)))
    except ValueError:
        raise EquivalentError(f"{source}: garbled SIZE of {macro}") from None


def sites(widths):
    count = sum(widths) / SITE_WIDTH
    if abs(count - round(count)) > 1e-6:
        raise EquivalentError(f"{sum(widths)} um is not a whole number of {SITE_WIDTH} um sites")
    return int(positive("sites", round(count)))


def equivalent_sites(equivalent, pdk_root=None):
    path = kit_root(pdk_root) / KIT_LEF
    if not path.is_file():
        raise EquivalentError(f"no kit LEF {path}")
    text = path.read_text()
    return sites([width(text, cell, path) for cell in equivalent_cells(equivalent)])


def cell_sites(path=CELL_LEF):
    if not Path(path).is_file():
        raise EquivalentError(f"no LEF {path}")
    return sites([width(Path(path).read_text(), CELL, path)])


# all figures

def measure(out, netlists=EXTRACTED, pdk_root=None):
    conditions = bench.conditions(CELL)
    for cell in [CELL] + kit_cells():
        netlist_path(cell, netlists)
    out = Path(out)
    jobs = {}
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        for corner in CORNERS:
            folder = out / corner
            jobs[CELL, corner, "switching"] = pool.submit(
                cell_switching, corner, folder, conditions, netlists, pdk_root)
            for equivalent in EQUIVALENTS:
                jobs[equivalent, corner, "delay"] = pool.submit(
                    equivalent_delay, equivalent, corner, folder, conditions, netlists, pdk_root)
                jobs[equivalent, corner, "switching"] = pool.submit(
                    equivalent_switching, equivalent, corner, folder, conditions, netlists, pdk_root)
        try:
            results = {key: job.result() for key, job in jobs.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    designs = {CELL: {"cells": [CELL], "sites": cell_sites()}}
    for equivalent in EQUIVALENTS:
        designs[equivalent] = {"cells": equivalent_cells(equivalent),
                               "sites": equivalent_sites(equivalent, pdk_root)}
    for (design, corner, _), figures in results.items():
        designs[design].setdefault(corner, {}).update(figures)
    return {"conditions": {key: conditions[key] for key in ("slew_ns", "load_pf", "period_ns")},
            "cycles": CYCLES, "designs": designs}


def table(figures):
    columns = ["design", "sites"] + [f"{corner} {figure}" for corner in CORNERS
                                     for figure in ("rise ps", "fall ps", "uW")]
    rows = [columns]
    for design, values in figures["designs"].items():
        row = [design, str(values["sites"])]
        for corner in CORNERS:
            here = values[corner]
            row += [f"{here[key]:.0f}" if key in here else "-" for key in ("rise_ps", "fall_ps")]
            row.append(f"{here['switching_uw']:.2f}")
        rows.append(row)
    widths = [max(len(row[column]) for row in rows) for column in range(len(columns))]
    return "\n".join("  ".join(cell.ljust(size) for cell, size in zip(row, widths)).rstrip() for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fendo.equivalent")
    parser.add_argument("--out", default=str(ROOT / "build" / "equivalent"))
    parser.add_argument("--netlists", default=str(EXTRACTED), help="folder of the extracted CELL.spice")
    args = parser.parse_args(argv)
    begin = time.monotonic()
    try:
        figures = measure(args.out, args.netlists)
    except (EquivalentError, bench.BenchError) as error:
        print(f"equivalent: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    (out / "figures.json").write_text(json.dumps(figures, indent=2) + "\n")
    print(table(figures))
    print(f"wrote {out / 'figures.json'} in {time.monotonic() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
