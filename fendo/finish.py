import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from fendo.nets import NetError, Nets
from fendo.render import RenderError, outputs
from fendo.tech import kit
from fendo.tech.layers import (
    ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL3, NWELL, PR_BOUNDARY, PSD, VIA1, VIA2, nm,
)

DRAWN = (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3)
POWER = ("VDD", "VSS")


# widest input pad after stretching; a wider pad would only hold M1.e against its neighbours
PIN_WIDTH = 460


class FinishError(Exception):
    pass


class MetalRules:
    def __init__(self, rules, reach):
        self.space = nm(rules["M1_b"])
        self.wide_space = nm(rules["M1_e"])
        self.long_run = nm(rules["M1_e_cr"])
        self.pin_width = PIN_WIDTH
        self.reach = reach


def read_raw(path, cell):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (OSError, RuntimeError) as error:
        raise FinishError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise FinishError(f"{path} has no cell {cell}")
    return layout, top


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [(shape.text.string, shape.text.trans.disp) for shape in cell.shapes(index).each() if shape.is_text()]


def snap(value, grid):
    return int(round(value / grid)) * grid


def grow_to_area(metal, min_area, space, grid, fixed=None):
    """Stretch every piece of metal below the minimum area along its longer side, clear of the
    other pieces and of fixed metal such as the rails."""
    fixed = fixed if fixed is not None else db.Region()
    pieces = [db.Region(polygon) for polygon in metal.each_merged()]
    for index, piece in enumerate(pieces):
        polygon = next(piece.each())
        if polygon.area() >= min_area:
            continue
        others = fixed.dup()
        for other in pieces[:index] + pieces[index + 1:]:
            others += other
        for candidate in stretched(polygon, min_area, grid):
            if (others & candidate.sized(space - 1)).is_empty():
                pieces[index] = candidate
                break
        else:
            raise FinishError(f"no room to bring the metal at {polygon.bbox()} to {min_area} nm2")
    grown = db.Region()
    for piece in pieces:
        grown += piece
    return grown.merged()


def clear(candidate, others, rules):
    """True when a Metal1 shape keeps M1.b from every other shape, and M1.e over long runs."""
    if not (others & candidate.sized(rules.space - 1)).is_empty():
        return False
    return candidate.separation_check(
        others, rules.wide_space, False, db.Region.Euclidian, None, rules.long_run, None).is_empty()


def stretch_pin(piece, others, rules, grid):
    """Extend a rectangular pad up and down along free Metal1, then sideways up to the widest pin."""
    box = piece.bbox()
    if not (db.Region(box) - piece).is_empty():
        return piece
    sideways = max(0, (rules.pin_width - box.width()) // 2)
    for side, limit in (("top", rules.reach), ("bottom", rules.reach), ("left", sideways), ("right", sideways)):
        step = 0
        while step + grid <= limit:
            trial = grown_box(box, side, step + grid)
            if not clear(db.Region(trial), others, rules):
                break
            step += grid
        box = grown_box(box, side, step)
    return db.Region(box)


def grown_box(box, side, by):
    if side == "top":
        return db.Box(box.left, box.bottom, box.right, box.top + by)
    if side == "bottom":
        return db.Box(box.left, box.bottom - by, box.right, box.top)
    if side == "left":
        return db.Box(box.left - by, box.bottom, box.right, box.top)
    return db.Box(box.left, box.bottom, box.right + by, box.top)


def stretched(polygon, min_area, grid):
    box = polygon.bbox()
    for vertical in sorted((True, False), key=lambda v: v != (box.height() >= box.width())):
        across = box.width() if vertical else box.height()
        need = math.ceil((min_area - polygon.area()) / across / grid) * grid
        for before in range(0, need + grid, grid):
            after = need - before
            if vertical:
                patch = db.Box(box.left, box.bottom - before, box.right, box.top + after)
            else:
                patch = db.Box(box.left - before, box.bottom, box.right + after, box.top)
            yield (db.Region(polygon) + db.Region(patch)).merged()


def finish(raw_gds, cell, out_gds, ports, outputs):
    row = kit.row()
    rules = kit.rules()
    grid = nm(rules["grid"])
    site = row.site_width
    height = row.row_height

    layout, top = read_raw(raw_gds, cell)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise FinishError(f"{raw_gds} has a database unit of {layout.dbu} um, not 1 nm")

    boundary = region(layout, top, PR_BOUNDARY)
    if boundary.is_empty():
        raise FinishError(f"{raw_gds} has no cell outline")
    raw_width = boundary.bbox().width()
    width = math.ceil(raw_width / site) * site
    shift = db.Trans(snap((width - raw_width) / 2, grid), 0)

    out = db.Layout()
    out.dbu = 0.001
    cell_out = out.create_cell(cell)

    def layer(spec):
        return out.layer(*spec)

    drawn = {spec: region(layout, top, spec).transformed(shift).merged() for spec in DRAWN}

    # rails and ties
    half_rail = row.rail_width // 2
    rails = {
        "VSS": db.Box(0, row.vss_rail_y - half_rail, width, row.vss_rail_y + half_rail),
        "VDD": db.Box(0, row.vdd_rail_y - half_rail, width, row.vdd_rail_y + half_rail),
    }
    rail_metal = db.Region(rails["VSS"]) + db.Region(rails["VDD"])
    metal1 = drawn[METAL1] - rail_metal
    metal1 = grow_to_area(metal1, round(rules["M1_d"] * 1e6), nm(rules["M1_b"]), grid, rail_metal)

    # input pads stretched along free Metal1, so a router meets them at more track phases
    spots = pin_spots(layout, top, shift, ports)
    metal_rules = MetalRules(rules, height)
    pieces = [db.Region(polygon) for polygon in metal1.each_merged()]
    for name in ports:
        if name in POWER or name in outputs:
            continue
        index = next((i for i, piece in enumerate(pieces) if piece_holds(piece, spots[name])), None)
        if index is None:
            raise FinishError(f"pin label {name} at {spots[name]} is not on Metal1")
        others = rail_metal.dup()
        for other in pieces[:index] + pieces[index + 1:]:
            others += other
        pieces[index] = stretch_pin(pieces[index], others, metal_rules, grid)
    metal1 = rail_metal.dup()
    for piece in pieces:
        metal1 += piece
    drawn[METAL1] = metal1.merged()

    activ = drawn[ACTIV]
    contacts = drawn[CONT]
    cont = nm(rules["Cnt_a"])
    for tie in (row.vss_tie, row.vdd_tie):
        activ += db.Region(db.Box(0, tie[0], width, tie[1]))
        middle = (tie[0] + tie[1]) // 2
        for column in range(width // site):
            centre = column * site + site // 2
            contacts.insert(db.Box(centre - cont // 2, middle - cont // 2, centre + cont // 2, middle + cont // 2))
    drawn[ACTIV] = activ.merged()
    drawn[CONT] = contacts.merged()

    for spec, shapes in drawn.items():
        cell_out.shapes(layer(spec)).insert(shapes)

    # wells, implant and outline
    psd_x = (-row.psd_overhang, width + row.psd_overhang)
    cell_out.shapes(layer(PSD)).insert(db.Box(psd_x[0], row.vss_tie_psd[0], psd_x[1], row.vss_tie_psd[1]))
    cell_out.shapes(layer(PSD)).insert(db.Box(psd_x[0], row.psd_pmos[0], psd_x[1], row.psd_pmos[1]))
    cell_out.shapes(layer(NWELL)).insert(
        db.Box(-row.nwell_overhang, row.nwell[0], width + row.nwell_overhang, row.nwell[1]))
    cell_out.shapes(layer(PR_BOUNDARY)).insert(db.Box(0, 0, width, height))

    # pins: all Metal1 of each port's net
    nets = Nets(out, cell_out)
    taken = []
    for name in ports:
        spot = rails[name].center() if name in POWER else spots[name]
        try:
            net = nets.net_at(spot)
        except NetError as error:
            raise FinishError(f"pin label {name}: {error}") from None
        if net.cluster_id in taken:
            raise FinishError(f"pin {name} shares its net with another pin")
        taken.append(net.cluster_id)
        cell_out.shapes(layer(METAL1_PIN)).insert(nets.metal1(net))
        cell_out.shapes(layer(METAL1_TEXT)).insert(db.Text(name, db.Trans(spot)))

    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds))
    return width


def pin_spots(layout, top, shift, ports):
    found = {}
    for name, position in labels(layout, top, METAL1_TEXT):
        if name not in ports:
            raise FinishError(f"pin label {name} names no port")
        if name in found:
            raise FinishError(f"two pin labels of {name}")
        # A text's place is a vector, which a transformation turns but does not move, so it is
        # taken as a point before the shift.
        found[name] = shift * db.Point(position.x, position.y)
    missing = [port for port in ports if port not in found and port not in POWER]
    if missing:
        raise FinishError(f"raw layout has no pin label for {' '.join(missing)}")
    return found


def piece_holds(piece, spot):
    return any(polygon.inside(spot) for polygon in piece.each())


def ports_of(schematic, cell):
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise FinishError(f"{schematic} has no subcircuit {cell}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fendo.finish")
    parser.add_argument("cell")
    parser.add_argument("raw")
    parser.add_argument("out")
    parser.add_argument("--schematic", required=True)
    args = parser.parse_args(argv)
    try:
        width = finish(args.raw, args.cell, args.out, ports_of(args.schematic, args.cell), outputs(args.cell))
    except (FinishError, RenderError, kit.KitError) as error:
        print(f"finish: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: {width / 1000:.2f} um wide, {width // kit.row().site_width} sites")
    return 0


if __name__ == "__main__":
    sys.exit(main())
