import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from fendo.tech import kit
from fendo.tech.layers import (
    ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, NWELL, PR_BOUNDARY, PSD, VIA1, nm,
)

DRAWN = (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2)
POWER = ("VDD", "VSS")


class FinishError(Exception):
    pass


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


def grow_to_area(metal, min_area, space, grid):
    """Stretch every piece of metal below the minimum area along its longer side."""
    pieces = [db.Region(polygon) for polygon in metal.each_merged()]
    for index, piece in enumerate(pieces):
        polygon = next(piece.each())
        if polygon.area() >= min_area:
            continue
        others = db.Region()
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


def finish(raw_gds, cell, out_gds, ports, pin_map=None):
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
    metal1 = drawn[METAL1] - db.Region(rails["VSS"]) - db.Region(rails["VDD"])
    metal1 = grow_to_area(metal1, round(rules["M1_d"] * 1e6), nm(rules["M1_b"]), grid)
    metal1 = (metal1 + db.Region(rails["VSS"]) + db.Region(rails["VDD"])).merged()
    drawn[METAL1] = metal1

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

    # pins
    pin_map = pin_map or {}
    found = {}
    for text, position in labels(layout, top, METAL1_TEXT):
        name = pin_map.get(text, text)
        if name in found or name not in ports:
            continue
        found[name] = shift * position
    missing = [port for port in ports if port not in found]
    if missing:
        raise FinishError(f"{raw_gds} has no pin label for {' '.join(missing)}")

    pieces = list(metal1.each_merged())
    for name in ports:
        if name in POWER:
            shape = db.Region(rails[name])
            spot = rails[name].center()
        else:
            spot = found[name]
            hits = [p for p in pieces if p.inside(spot)]
            if not hits:
                raise FinishError(f"pin label {name} at {spot} is not on Metal1")
            shape = db.Region(hits[0])
        cell_out.shapes(layer(METAL1_PIN)).insert(shape)
        cell_out.shapes(layer(METAL1_TEXT)).insert(db.Text(name, db.Trans(spot)))

    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds))
    return width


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
        width = finish(args.raw, args.cell, args.out, ports_of(args.schematic, args.cell))
    except (FinishError, kit.KitError) as error:
        print(f"finish: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: {width / 1000:.2f} um wide, {width // kit.row().site_width} sites")
    return 0


if __name__ == "__main__":
    sys.exit(main())
