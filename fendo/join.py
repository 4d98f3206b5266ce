import argparse
import sys
from pathlib import Path

import klayout.db as db

from fendo import dpe
from fendo.finish import FinishError, grow_to_area, labels, read_raw, region
from fendo.nets import Nets
from fendo.render import RenderError
from fendo.tech import kit
from fendo.tech.layers import (
    ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, METAL2, PR_BOUNDARY, VIA1, nm,
)

DRAWN = (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2)


class JoinError(Exception):
    pass


def read_slice(path, name):
    try:
        layout, top = read_raw(path, name)
    except FinishError as error:
        raise JoinError(str(error)) from None
    outline = region(layout, top, PR_BOUNDARY)
    if outline.is_empty():
        raise JoinError(f"{path} has no cell outline")
    return layout, top, outline.bbox()


def nearest(first, second):
    """The nearest points of two axis-parallel edges."""
    def clamp(point, edge):
        return db.Point(min(max(point.x, min(edge.p1.x, edge.p2.x)), max(edge.p1.x, edge.p2.x)),
                        min(max(point.y, min(edge.p1.y, edge.p2.y)), max(edge.p1.y, edge.p2.y)))
    pairs = [(point, clamp(point, second)) for point in (first.p1, first.p2)]
    pairs += [(clamp(point, first), point) for point in (second.p1, second.p2)]
    return min(pairs, key=lambda pair: pair[0].sq_distance(pair[1]))


def close_gaps(drawn, layer, space, width, grid):
    """Metal of each net with its gaps and notches under the spacing filled. lclayout keeps nets
    apart but not two pads of one net, such as two vias of one net a row apart."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("nets")
    for spec, shapes in drawn.items():
        cell.shapes(layout.layer(*spec)).insert(shapes)
    nets = Nets(layout, cell)
    half = (space // 2 // grid + 1) * grid
    closed = db.Region()
    probe = nets.metal1 if layer == METAL1 else nets.metal2
    for net in nets.l2n.netlist().top_circuit().each_net():
        metal = probe(net)
        if metal.is_empty():
            continue
        shut = metal.sized(half).sized(-half)
        closed += shut
        # two pads of one net that meet only corner to corner stay apart after the closing, so a
        # box reaching the minimum width past their nearest points joins them; a narrower box
        # leaves steps that fail the width rule diagonally, and this one stays within the
        # spacing of the two pads
        for pair in (shut + metal).merged().space_check(space, False, db.Metrics.Euclidian).each():
            first, second = nearest(pair.first, pair.second)
            closed.insert(db.Box(min(first.x, second.x) - width, min(first.y, second.y) - width,
                                 max(first.x, second.x) + width, max(first.y, second.y) + width))
    return (closed + drawn[layer]).merged()


def port_name(label, bit, part):
    """The finished cell's port for a slice's pin label, or None for a join or a rail."""
    if label == "P":
        return f"P{bit}"
    if label == "EP":
        return f"EP{bit}"
    if label in ("LA", "CLK"):
        return label if part == "first" else None
    if label in ("CL", "CR", "VDD", "VSS"):
        return None
    raise JoinError(f"unexpected pin label {label} in the {part} slice")


def join(cell, slices, out_gds):
    """Places the slices side by side, joins each chain node and the clock across every slice edge
    with a straight piece of Metal1, and names the pins by bit."""
    if cell not in dpe.BITS:
        raise JoinError(f"{cell} is not drawn in slices")
    parts = dpe.parts(cell)
    rules = kit.rules()
    grid = nm(rules["grid"])

    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell(cell)
    drawn = {spec: db.Region() for spec in DRAWN}
    names = {}
    x = 0
    for bit, part in enumerate(parts):
        name = dpe.slice_name(cell, part)
        layout, slice_top, outline = read_slice(Path(slices) / f"{name}.gds", name)
        if abs(layout.dbu - 0.001) > 1e-9:
            raise JoinError(f"{name} has a database unit of {layout.dbu} um, not 1 nm")
        shift = db.Trans(x - outline.left, -outline.bottom)
        for spec in DRAWN:
            drawn[spec] += region(layout, slice_top, spec).transformed(shift)
        texts = labels(layout, slice_top, METAL1_TEXT)
        for label, position in texts:
            port = port_name(label, bit, part)
            if port is None:
                continue
            if port in names:
                raise JoinError(f"two labels of {port}")
            names[port] = shift * db.Point(position.x, position.y)
        if bit:
            reach = dpe.CHAIN_REACH - dpe.PAD // 2
            for y, what in ((dpe.CHAIN_Y, "chain pad"), (dpe.CLOCK_Y, "clock pad")):
                for end in (x - reach, x + reach):
                    spot = db.Region(db.Box(end - 1, y - 1, end + 1, y + 1))
                    if not drawn[METAL1].interacting(spot).count():
                        raise JoinError(f"no {what} at x {end} nm between slices {bit - 1} and {bit}")
                drawn[METAL1].insert(db.Box(x - dpe.CHAIN_REACH, y - dpe.PAD // 2, x + dpe.CHAIN_REACH, y + dpe.PAD // 2))
        x += outline.width()
        height = outline.height()

    drawn[METAL1] = close_gaps(drawn, METAL1, nm(rules["M1_b"]), nm(rules["M1_a"]), grid)
    drawn[METAL2] = close_gaps(drawn, METAL2, nm(rules["Mn_b"]), nm(rules["Mn_a"]), grid)
    try:
        drawn[METAL2] = grow_to_area(drawn[METAL2], round(rules["Mn_d"] * 1e6), nm(rules["Mn_b"]), grid)
    except FinishError as error:
        raise JoinError(f"Metal2: {error}") from None

    missing = [port for port in dpe.ports(cell) if port not in names and port not in ("VDD", "VSS")]
    if missing:
        raise JoinError(f"no pin label for {' '.join(missing)}")
    # lclayout leaves a few corners off the 5 nm drawing grid where a wire meets a pad
    for spec, shapes in drawn.items():
        top.shapes(out.layer(*spec)).insert(shapes.merged().snapped(grid, grid))
    text_layer = out.layer(*METAL1_TEXT)
    for port, position in names.items():
        top.shapes(text_layer).insert(db.Text(port, db.Trans(db.Vector(position.x, position.y))))
    top.shapes(out.layer(*PR_BOUNDARY)).insert(db.Box(0, 0, x, height))
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds))
    return x


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fendo.join")
    parser.add_argument("cell")
    parser.add_argument("slices", help="folder of the raw slice layouts")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        width = join(args.cell, args.slices, args.out)
    except (JoinError, RenderError, kit.KitError) as error:
        print(f"join: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: slices joined, {width / 1000:.2f} um wide")
    return 0


if __name__ == "__main__":
    sys.exit(main())
