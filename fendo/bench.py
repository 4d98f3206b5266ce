import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

import jinja2

from fendo import ngspice, render

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TEMPLATES = BENCHES / "templates"
CONDITIONS = BENCHES / "conditions.toml"
MEASUREMENTS = ("delay", "margin", "power")
KEYS = ("slew_ns", "load_pf", "period_ns", "noise_v")

MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
CORNERS = {
    "tt": {"section": "mos_tt", "vdd": 1.20, "temp": 25},
    "ss": {"section": "mos_ss", "vdd": 1.08, "temp": 125},
}
TITLES = {
    "delay": "{cell} delay: CLK to Z and input to Z, slowest input",
    "margin": "{cell} noise margin: lowest dynamic node less the output inverter's threshold",
    "power": "{cell} clock power: all inputs low",
}
EXPECTED = {"delay": ("clk_z_ps", "in_z_ps"), "margin": ("dyn_mv",), "power": ("clk_uw",)}
LOOP_START = "* loop setup"
LOOP_END = "* end of loop setup"

# a figure as ngspice prints it
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(Exception):
    pass


def conditions(cell, path=CONDITIONS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if cell not in table:
        raise BenchError(f"{path} has no conditions for {cell}")
    values = table[cell]
    missing = [key for key in KEYS if key not in values]
    unknown = [key for key in values if key not in KEYS]
    if missing or unknown:
        raise BenchError(f"{path}: {cell} misses {missing}, has unknown {unknown}")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise BenchError(f"{path}: {cell}.{key} = {value!r} is not a positive number")
    return values


def body(cell, measurement, size=None, bench_conditions=None):
    if measurement not in MEASUREMENTS:
        raise BenchError(f"unknown measurement {measurement}")
    if size is None:
        size = render.read_sizing(ROOT / "cells" / cell / "sizing.toml")
    if bench_conditions is None:
        bench_conditions = conditions(cell)
    widths = render.max_widths()
    split = {name: render.fingers(size[f"{name}_w"], widths[kind]) for name, kind in render.FINGERED.items()}
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    inputs = [name for name in render.FAMILIES[cell][1]["inputs"]] if cell in render.FAMILIES else None
    if inputs is None:
        raise BenchError(f"no template for {cell}")
    return environment.get_template(f"{measurement}.sp.j2").render(
        cell=cell, inputs=inputs, length=render.min_length(),
        fingers={name: count for name, (count, _) in split.items()},
        finger_w={name: width for name, (_, width) in split.items()},
        **bench_conditions)


def deck(cell, measurement, corner=None, netlist=None, pdk_root=None, **options):
    """The sign-off deck, or with a corner and a netlist the loop's own deck."""
    title = TITLES[measurement].format(cell=cell) if measurement in TITLES else None
    if title is None:
        raise BenchError(f"unknown measurement {measurement}")
    lines = [title, f"* rendered by fendo.bench from benches/templates/{measurement}.sp.j2 and benches/conditions.toml; do not edit", ""]
    if corner is not None:
        if corner not in CORNERS:
            raise BenchError(f"unknown corner {corner}")
        if netlist is None:
            raise BenchError("the loop's deck needs a netlist")
        root = Path(pdk_root or os.environ.get("PDK_ROOT") or "")
        if not str(root):
            raise BenchError("PDK_ROOT is not set")
        values = CORNERS[corner]
        lines += [
            LOOP_START,
            f".lib {root / MODELS} {values['section']}",
            f".param vdd={values['vdd']}",
            f".temp {values['temp']}",
            f".option temp={values['temp']}",
            f".include {Path(netlist).resolve()}",
            LOOP_END,
            "",
        ]
    return "\n".join(lines) + body(cell, measurement, **options)


def measurement_lines(text):
    """A deck without its title and loop setup."""
    lines = text.splitlines()[1:]
    if LOOP_START in lines:
        start = lines.index(LOOP_START)
        end = lines.index(LOOP_END)
        lines = lines[:start] + lines[end + 1:]
    return [line for line in lines if line.strip()]


def screen_netlist(schematic):
    """The schematic with empty junctions, which no layout of the same sizing can beat."""
    lines = []
    for line in schematic.splitlines():
        if line.upper().startswith("X") and re.search(r"\bsg13_lv_[np]mos\b", line):
            if re.search(r"\b(as|ad|ps|pd)=", line):
                raise BenchError(f"the schematic already sets junctions: {line}")
            line += " as=1e-49 ad=1e-49 ps=0 pd=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def figures(log):
    """Every 'name = number' line that ngspice printed."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def simulate(cell, measurement, corner, netlist, folder, pdk_root=None, timeout=600):
    """Runs the loop's deck of one measurement in its own folder, one thread; returns its figures."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "")
    if not Path(netlist).is_file():
        raise BenchError(f"no netlist {netlist}")
    stem = f"{cell}_{measurement}_{corner}"
    try:
        ngspice.spiceinit(folder, root)
        log = ngspice.run(folder, stem, deck(cell, measurement, corner, netlist, root), root, timeout)
    except ngspice.SpiceError as error:
        raise BenchError(str(error)) from None
    found = figures(log)
    for name in EXPECTED[measurement]:
        if len(found.get(name, ())) != 1:
            raise BenchError(f"{Path(folder) / stem}.log: ngspice printed {name} {len(found.get(name, ()))} times, not once")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fendo.bench")
    parser.add_argument("cell")
    parser.add_argument("--out", default=str(BENCHES), help="folder of the sign-off decks")
    parser.add_argument("--sizing", help="default: cells/CELL/sizing.toml")
    args = parser.parse_args(argv)
    try:
        size = render.read_sizing(args.sizing or ROOT / "cells" / args.cell / "sizing.toml")
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for measurement in MEASUREMENTS:
            (out / f"{args.cell}_{measurement}.sp").write_text(deck(args.cell, measurement, size=size))
    except (BenchError, render.RenderError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
