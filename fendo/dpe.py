import argparse
import json
import sys
from pathlib import Path

import jinja2

from fendo.render import RenderError, max_widths, min_length
from fendo.render import read_sizing as read_sizes

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).resolve().parent / "templates"

BITS = {"dpe8_1": 8, "dpe4_1": 4}
SLICES = ("first", "middle", "last")

# slice joins: the chain node and the clock each hold a Metal1 pad in the slice's edge column, the
# chain on CHAIN_Y and the clock on CLOCK_Y, so two slices join with straight Metal1 pieces and the
# cell needs no metal above Metal2
GATE_PITCH = 600
PAD = 300
CHAIN_Y = 840
CLOCK_Y = 2310
CHAIN_REACH = GATE_PITCH // 2 + PAD // 2

SIZES = ("chain_w", "precharge_w", "keeper_w", "keeper_l", "keeper_stack", "out_n_w", "out_p_w", "inv_n_w", "inv_p_w")
KINDS = {"chain_w": "nmos", "precharge_w": "pmos", "keeper_w": "pmos", "out_n_w": "nmos", "out_p_w": "pmos",
         "inv_n_w": "nmos", "inv_p_w": "pmos"}


def read_sizing(path):
    size = read_sizes(path, SIZES)
    if not isinstance(size["keeper_stack"], int) or not 1 <= size["keeper_stack"] <= 4:
        raise RenderError(f"{path}: keeper_stack = {size['keeper_stack']!r} is not 1 to 4 devices")
    return size


def check_widths(size, widths):
    for key, kind in KINDS.items():
        if size[key] > widths[kind]:
            raise RenderError(f"{key} = {size[key]} um is wider than the row allows ({widths[kind]} um)")


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def slice_name(cell, part):
    return f"{cell}_{part}"


def render(cell, deck, size, widths, part=None):
    """The whole cell's schematic, or lclayout's deck of one slice."""
    if cell not in BITS:
        raise RenderError(f"no dpe template for {cell}")
    check_widths(size, widths)
    template = environment().get_template("dpe.spice.j2")
    if deck == "schematic":
        return template.render(cell=cell, deck=deck, size=size, length=min_length(), bits=BITS[cell])
    if deck != "lclayout" or part not in SLICES:
        raise RenderError(f"unknown deck {deck} {part or ''}".strip())
    return template.render(cell=slice_name(cell, part), parent=cell, slice=part, deck=deck, size=size,
                           length=min_length(), bits=BITS[cell])


def parts(cell):
    """The slice of every bit, from bit 0."""
    return ["first"] + ["middle"] * (BITS[cell] - 2) + ["last"]


def ports(cell):
    if cell not in BITS:
        raise RenderError(f"no dpe template for {cell}")
    bits = range(BITS[cell])
    return [f"P{bit}" for bit in bits] + ["LA", "CLK"] + [f"EP{bit}" for bit in bits] + ["VDD", "VSS"]


def rules(part, columns):
    """Routing rules of one slice for lclayout's router: chain pads and clock ends at the edges."""
    width = (columns + 1) * GATE_PITCH
    pins = {}
    sides = []
    if part != "first":
        pins["CL"] = [GATE_PITCH // 2, CHAIN_Y]
        sides.append("left")
    if part != "last":
        pins["CR"] = [width - GATE_PITCH // 2, CHAIN_Y]
        sides.append("right")
    return {"pins": pins, "ends": {"CLK": {"layer": "metal1", "y": CLOCK_Y, "sides": sides}}}


def columns(placement):
    try:
        locations = json.loads(Path(placement).read_text())["transistor_locations"]
    except (OSError, ValueError, KeyError) as error:
        raise RenderError(f"cannot read the placement {placement}: {error}") from None
    return max(column for column, _ in locations.values()) + 1


def outputs(cell):
    if cell not in BITS:
        raise RenderError(f"no dpe template for {cell}")
    return [f"EP{bit}" for bit in range(BITS[cell])]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fendo.dpe")
    parser.add_argument("cell")
    parser.add_argument("--sizing", help="default: cells/CELL/sizing.toml")
    parser.add_argument("--schematic", required=True, help="where to write the schematic")
    parser.add_argument("--slices", required=True, help="folder for lclayout's deck of each slice")
    parser.add_argument("--rules", action="store_true",
                        help="also write each slice's routing rules beside its deck, for make route")
    args = parser.parse_args(argv)
    try:
        size = read_sizing(args.sizing or ROOT / "cells" / args.cell / "sizing.toml")
        widths = max_widths()
        Path(args.schematic).parent.mkdir(parents=True, exist_ok=True)
        Path(args.schematic).write_text(render(args.cell, "schematic", size, widths))
        Path(args.slices).mkdir(parents=True, exist_ok=True)
        for part in SLICES:
            path = Path(args.slices) / f"{slice_name(args.cell, part)}.sp"
            path.write_text(render(args.cell, "lclayout", size, widths, part))
            if args.rules:
                placement = ROOT / "cells" / args.cell / "slices" / f"{part}.placement.json"
                text = json.dumps(rules(part, columns(placement))) + "\n"
                (Path(args.slices) / f"{slice_name(args.cell, part)}.rules.json").write_text(text)
    except RenderError as error:
        print(f"dpe: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
