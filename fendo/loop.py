import argparse
import csv
import itertools
import json
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fendo import bench, draw, place, render, select

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "signoff" / "fendo.limits.toml"
CONFIG = ROOT / "signoff" / "fendo.toml"
SITE_WIDTH = 480
GATE_PITCH = 600
SCREEN = ("delay", "power")
MEASURED = ("delay", "margin", "power")
CORNERS = ("tt", "ss")
FIGURES = {"delay": ("clk_z_ps", "in_z_ps"), "margin": ("dyn_mv",), "power": ("clk_uw",)}
SCREENED = ("clk_z_ps", "in_z_ps", "clk_uw")
COLUMNS = (["point", *render.SIZES, "pattern", "sites", "stage"]
           + [f"screen_{name}_{corner}" for name in SCREENED for corner in CORNERS]
           + [f"{name}_{corner}" for name in ("clk_z_ps", "in_z_ps", "dyn_mv", "clk_uw") for corner in CORNERS]
           + ["probe", "verdict", "missed"])


class LoopError(Exception):
    pass


class StepError(LoopError):
    """A drawing step of one point that failed, with the stage that its record takes."""

    def __init__(self, stage, message):
        super().__init__(message)
        self.stage = stage


def read_grid(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    settings, grid = table.get("loop"), table.get("grid")
    if not isinstance(settings, dict) or not isinstance(grid, dict):
        raise LoopError(f"{path} needs a [loop] and a [grid] table")
    unknown = set(table) - {"loop", "grid"} | set(settings) - {"class_passes", "route_iterations"}
    if unknown:
        raise LoopError(f"{path}: unknown keys {sorted(unknown)}")
    for key in ("class_passes", "route_iterations"):
        value = settings.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise LoopError(f"{path}: loop.{key} = {value!r} is not a positive whole number")
    missing = [key for key in render.SIZES if key not in grid]
    extra = [key for key in grid if key not in render.SIZES]
    if missing or extra:
        raise LoopError(f"{path}: the grid misses {missing}, has unknown {extra}")
    for key, values in grid.items():
        if (not isinstance(values, list) or not values or len(set(values)) != len(values)
                or any(isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0
                       for value in values)):
            raise LoopError(f"{path}: grid.{key} must be a list of distinct positive sizes")
    if any(length != render.min_length() for length in grid["keeper_l"]):
        raise LoopError(f"{path}: a keeper longer than {render.min_length()} um is not drawn yet")
    return settings, grid


def points(grid):
    """Every grid point, in grid order."""
    return [dict(zip(render.SIZES, values)) for values in itertools.product(*(grid[key] for key in render.SIZES))]


def pattern(size, widths):
    counts = {name: render.fingers(size[f"{name}_w"], widths[kind])[0] for name, kind in render.FINGERED.items()}
    return "f{footer}p{precharge}n{out_n}P{out_p}".format(**counts)


def sites(columns):
    # lclayout's cell is one pitch wider than its columns, and the finish rounds it up to whole sites
    return math.ceil((columns + 1) * GATE_PITCH / SITE_WIDTH)


def placements(cell, patterns, folder, log):
    """A placement for each finger pattern: committed ones are reused, the others are placed and kept."""
    found = {}
    for name, (size, deck) in sorted(patterns.items()):
        path = ROOT / "cells" / cell / "placements" / f"{name}.json"
        if not path.is_file():
            log(f"placing finger pattern {name} with lclayout's placer")
            seconds = place.place(cell, deck, path)
            log(f"placed {name} in {seconds:.0f} s")
        found[name] = path
    return found


def write_deck(cell, size, folder):
    widths = render.max_widths()
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / f"{cell}.spice"
    deck = folder / f"{cell}.sp"
    schematic.write_text(render.render(cell, "schematic", size, widths))
    deck.write_text(render.render(cell, "lclayout", size, widths))
    return schematic, deck


def measure(cell, netlist, folder, measurements, prefix=""):
    figures = {}
    for measurement in measurements:
        for corner in CORNERS:
            found = bench.simulate(cell, measurement, corner, netlist, folder / f"{measurement}_{corner}")
            for name in FIGURES[measurement]:
                figures[f"{prefix}{name}_{corner}"] = found[name][0]
    return figures


def screen(cell, size, folder):
    """Pre-layout figures with empty junctions and no wiring, a bound that no layout beats."""
    schematic, _ = write_deck(cell, size, folder)
    netlist = folder / f"{cell}_screen.spice"
    netlist.write_text(bench.screen_netlist(schematic.read_text()))
    return measure(cell, netlist, folder, SCREEN, "screen_")


def screen_passes(figures, limits):
    """Only delay and clock power are screened; the margin waits for the layout."""
    for name in SCREENED:
        low, high = limits[name]
        for corner in CORNERS:
            value = figures[f"screen_{name}_{corner}"]
            if (high is not None and value > high) or (low is not None and value < low):
                return False
    return True


def worker_root(runs, cell, worker):
    """A copy of the project's layout of files, so that signoff extract runs there on its own."""
    root = Path(runs) / cell / f"w{worker}"
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    for name in ("fendo.toml", "fendo.limits.toml"):
        shutil.copyfile(ROOT / "signoff" / name, root / "signoff" / name)
    return root


def layout_point(cell, size, placement, root, iterations, routing):
    """Draws, finishes and extracts one point in a worker's root; returns the extracted netlist."""
    schematic, deck = write_deck(cell, size, root / "cells" / cell)
    raw = root / "build" / "raw"
    try:
        draw.draw(cell, deck, raw, placement, iterations=iterations, record=routing)
    except draw.DrawError as error:
        raise StepError("layout_failed", str(error)) from None
    gds = root / "build" / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    for stage, command in (
        ("finish_failed", [sys.executable, "-m", "fendo.finish", cell, str(raw / f"{cell}.gds"), str(gds),
                           "--schematic", str(schematic)]),
        ("lef_failed", [sys.executable, "-m", "fendo.lef", cell, str(gds), str(root / "build" / "lef" / f"{cell}.lef"),
                        "--schematic", str(schematic)]),
        ("extraction_failed", ["signoff", "extract", "signoff/fendo.toml", cell, "--out", "build/signoff/extract"]),
    ):
        result = subprocess.run(command, cwd=root if command[0] == "signoff" else ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise StepError(stage, f"{' '.join(command[:4])}: {(result.stderr or result.stdout).strip()[-300:]}")
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise StepError("extraction_failed", f"signoff extract wrote no {netlist}")
    return netlist


def probe_point(cell, root):
    lef_path = root / "build" / "lef" / f"{cell}.lef"
    result = subprocess.run([sys.executable, "-m", "fendo.probe", cell, "--lef", str(lef_path),
                             "--out", str(root / "build" / "probe"), "--passes", "1"],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise LoopError(f"the probe could not run on {cell}: {result.stderr.strip()[-300:]}")
    return "pass" if result.returncode == 0 else "fail"


def visit(cell, record, placement, root, limits, iterations, runs):
    """Draw, extract, simulate and, when the figures meet the rows, probe one point."""
    size = {key: record[key] for key in render.SIZES}
    record["routing_file"] = Path(runs) / cell / "points" / f"p{record['point']}" / "routing.json"
    try:
        netlist = layout_point(cell, size, placement, root, iterations, record["routing_file"])
    except StepError as error:
        record["stage"], record["failure"] = error.stage, str(error)
        return record
    record.update(measure(cell, netlist, root / "build" / "sim", MEASURED))
    record["stage"] = "simulated"
    figures_pass, missed = select.verdict({**record, "probe": "pass"}, limits)
    record["probe"] = probe_point(cell, root) if figures_pass == "pass" else "not_run"
    record["verdict"], record["missed"] = select.verdict(record, limits)
    record["missed"] = ";".join(record["missed"])
    return record


def delay_limit(limits):
    """The max of the CLK-to-Z row, which scales the screen's delay margin."""
    high = limits["clk_z_ps"][1]
    if high is None or high <= 0:
        raise LoopError(f"the clk_z_ps row has max {high}, and the screen's delay margin needs a positive max")
    return high


def screen_margin(record, high):
    """The share of the delay limit that the slower screen delay at ss leaves."""
    return (high - max(record["screen_clk_z_ps_ss"], record["screen_in_z_ps_ss"])) / high


def batch(members, workers):
    """The next points to draw, up to one a worker, chosen by CP-SAT from a class in visiting order:
    the lowest pre-layout clock power first, then the most screen delay margin, then grid order."""
    from ortools.sat.python import cp_model

    order = sorted(members, key=lambda record: (record["screen_power"], -record["margin"], record["point"]))
    model = cp_model.CpModel()
    chosen = [model.NewBoolVar(f"p{record['point']}") for record in order]
    model.Add(sum(chosen) == min(workers, len(order)))
    model.Minimize(sum(rank * variable for rank, variable in enumerate(chosen)))
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 0
    if solver.Solve(model) != cp_model.OPTIMAL:
        raise LoopError("CP-SAT found no batch")
    return [record for record, variable in zip(order, chosen) if solver.Value(variable)]


def write_record(path, records, cell, outcome=None):
    with open(path, "w", newline="") as stream:
        stream.write(f"# {cell}: every grid point of the sizing loop; written by python -m fendo.loop, do not edit\n")
        if outcome:
            stream.write(f"# {outcome}\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for record in records:
            writer.writerow({key: ("" if record.get(key) is None else record[key]) for key in COLUMNS})


def write_sizing(path, record, cell, points_drawn):
    lines = [f"# {cell}: the sizing chosen by python -m fendo.loop from {points_drawn} points drawn; do not edit", ""]
    lines += [f"{key} = {record[key]}" for key in render.SIZES]
    Path(path).write_text("\n".join(lines) + "\n")


def plot(path, records, limits):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    figure, axes = plt.subplots(figsize=(6, 4))
    for stage, marker in (("simulated", "o"), ("screened_out", "x"), ("not_drawn", "+")):
        chosen = [record for record in records if record["stage"] == stage]
        key = "clk_z_ps_ss" if stage == "simulated" else "screen_clk_z_ps_ss"
        xs = [record["sites"] for record in chosen if record.get(key) is not None]
        ys = [record[key] for record in chosen if record.get(key) is not None]
        if xs:
            axes.scatter(xs, ys, marker=marker, label=stage.replace("_", " "))
    if limits["clk_z_ps"][1] is not None:
        axes.axhline(limits["clk_z_ps"][1], linestyle="--", color="grey", label="limit")
    axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("sites")
    axes.set_ylabel("CLK to Z at ss (ps)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def run(cell, spec, grid_path, runs, workers, out, log=print):
    limits = select.limits(cell, spec)
    high = delay_limit(limits)
    settings, grid = read_grid(grid_path)
    widths = render.max_widths()
    records = []
    for index, size in enumerate(points(grid)):
        records.append({"point": index, **size, "pattern": pattern(size, widths), "stage": "not_drawn",
                        "probe": "not_run", "verdict": "not_judged", "missed": ""})

    # a placement and sites for every finger pattern
    patterns = {}
    for record in records:
        if record["pattern"] not in patterns:
            size = {key: record[key] for key in render.SIZES}
            _, deck = write_deck(cell, size, Path(runs) / cell / "patterns" / record["pattern"])
            patterns[record["pattern"]] = (size, deck)
    placement_of = placements(cell, patterns, Path(runs) / cell, log)
    for record in records:
        record["sites"] = sites(place.columns(placement_of[record["pattern"]]))

    # pre-layout screen
    def screened(record):
        size = {key: record[key] for key in render.SIZES}
        return record, screen(cell, size, Path(runs) / cell / "screen" / f"p{record['point']}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for record, figures in pool.map(screened, records):
            record.update(figures)
            if not screen_passes(figures, limits):
                record["stage"] = "screened_out"
            log(f"point {record['point']:3d}  {record['sites']:2d} sites  screen "
                f"{'pass' if record['stage'] == 'not_drawn' else 'fail'}")

    # visit the site classes in rising order
    roots = [worker_root(runs, cell, worker) for worker in range(workers)]
    for record in records:
        record["margin"] = screen_margin(record, high)
        record["screen_power"] = max(record["screen_clk_uw_tt"], record["screen_clk_uw_ss"])
    for site_class in sorted({record["sites"] for record in records if record["stage"] == "not_drawn"}):
        members = [record for record in records if record["stage"] == "not_drawn" and record["sites"] == site_class]
        passes = 0
        while members and passes < settings["class_passes"]:
            chosen = batch(members, workers)
            for record in chosen:
                members.remove(record)
            with ThreadPoolExecutor(max_workers=workers) as pool:
                jobs = [pool.submit(visit, cell, record, placement_of[record["pattern"]], roots[slot], limits,
                                    settings["route_iterations"], runs) for slot, record in enumerate(chosen)]
                for job in jobs:
                    record = job.result()
                    passes += record["verdict"] == "pass"
                    log(f"point {record['point']:3d}  {record['sites']:2d} sites  {record['stage']}  "
                        f"{record['verdict']}{'  missed ' + record['missed'] if record['missed'] else ''}"
                        f"{'  ' + record['failure'] if record.get('failure') else ''}")
        if passes:
            break

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write_record(out / "loop.csv", records, cell)
    plot(out / "loop.png", records, limits)
    try:
        chosen = select.choose(select.read_record(out / "loop.csv"), limits)
    except select.SelectError as error:
        write_record(out / "loop.csv", records, cell, f"no point passes: {error}")
        raise
    drawn = sum(record["stage"] not in ("screened_out", "not_drawn") for record in records)
    write_sizing(out / "sizing.toml", chosen, cell, drawn)
    shutil.copyfile(placement_of[chosen["pattern"]], out / "placement.json")
    shutil.copyfile(records[chosen["point"]]["routing_file"], out / "routing.json")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fendo.loop")
    parser.add_argument("cell", nargs="?", default="dor8_1")
    parser.add_argument("--spec", default=str(SPEC), help="limits file with the cell's [[spec]] rows")
    parser.add_argument("--grid", help="default: cells/CELL/loop.toml")
    parser.add_argument("--runs", default=str(ROOT / "build" / "runs"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", help="where the record, sizing and placement go (default: cells/CELL)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        chosen = run(args.cell, args.spec, args.grid or ROOT / "cells" / args.cell / "loop.toml", args.runs,
                     args.workers, args.out or ROOT / "cells" / args.cell)
    except (LoopError, select.SelectError, bench.BenchError, render.RenderError, place.PlaceError) as error:
        print(f"loop: {error} ({time.monotonic() - start:.0f} s)", file=sys.stderr)
        return 1
    print(f"loop: chose point {chosen['point']} ({chosen['sites']} sites) in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
