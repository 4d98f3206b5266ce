import argparse
import json
import os
import sys
from collections import Counter
from dataclasses import asdict, dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

SITE = "CoreSite"

LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

ACTIV = ((1, 0),)
PSD = ((14, 0),)
METAL1 = ((8, 0), (8, 2))
NWELL = ((31, 0),)
BOUNDARY = ((189, 4),)

GDS_HEADER = b"\x00\x06\x00\x02"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    site_name: str
    site_width: int
    row_height: int
    rail_width: int
    vss_rail_y: int
    vdd_rail_y: int
    vss_tie: tuple[int, int]
    vdd_tie: tuple[int, int]
    vss_tie_psd: tuple[int, int]
    psd_overhang: int
    nwell: tuple[int, int]
    nwell_overhang: int
    psd_pmos: tuple[int, int]


def kit_path(relative, path=None):
    if path is not None:
        return Path(path)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root) / relative


def most_common(values):
    counts = Counter(values)
    if not counts:
        raise KitError("no values to choose from")
    top = max(counts.values())
    # a tie goes to the smallest value, so the cell order never matters
    return min(value for value, count in counts.items() if count == top)


def rules(path=None):
    path = kit_path(RULES, path)
    try:
        deck = json.loads(path.read_text())
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from error
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise KitError(f"{path} is not valid JSON") from error

    table = deck.get("drc_rules") if isinstance(deck, dict) else None
    if not isinstance(table, dict):
        raise KitError(f"{path} has no drc_rules table")
    numbers = {
        name: value
        for name, value in table.items()
        if isinstance(value, (int, float)) and not isinstance(value, bool)
    }
    if not numbers:
        raise KitError(f"{path} has no numeric rules")
    return numbers


def nanometres(text, path):
    try:
        value = Decimal(text) * 1000
    except InvalidOperation as error:
        raise KitError(f"{path}: {text!r} is not a number") from error
    if value != value.to_integral_value():
        raise KitError(f"{path}: {text} um is off the 1 nm grid")
    return int(value)


def site(lef=None):
    path = kit_path(LEF, lef)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise KitError(f"{path} is not a LEF text file") from error
    words = " ".join(line.split("#", 1)[0] for line in text.splitlines()).split()

    # the definition, not a macro's "SITE CoreSite ;"
    for start in range(len(words) - 2):
        if words[start:start + 2] == ["SITE", SITE] and words[start + 2] != ";":
            break
    else:
        raise KitError(f"{path} defines no SITE {SITE}")

    for index in range(start + 2, len(words) - 1):
        if words[index:index + 2] == ["END", SITE]:
            break
        if words[index] == "SIZE":
            size = words[index + 1:index + 4]
            if len(size) < 3 or size[1] != "BY":
                raise KitError(f"{path}: SITE {SITE} has a malformed SIZE")
            return nanometres(size[0], path), nanometres(size[2], path)
    raise KitError(f"{path}: SITE {SITE} has no SIZE")


def read_layout(gds=None):
    path = kit_path(GDS, gds)
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from error
    if header != GDS_HEADER:
        raise KitError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"{path} does not parse: {error}") from error
    if abs(layout.dbu - 0.001) > 1e-12:
        raise KitError(f"{path} has a database unit of {layout.dbu} um, not 1 nm")
    return layout


def region(layout, cell, layers):
    shapes = db.Region()
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            shapes.insert(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def bands(shapes, left, right):
    if shapes.is_empty():
        return []
    extent = shapes.bbox()
    gaps = db.Region(db.Box(left, extent.bottom, right, extent.top)) - shapes

    # every gap is connected, so its bounding box gives the y range it blocks
    found = []
    y = extent.bottom
    for bottom, top in sorted((gap.bbox().bottom, gap.bbox().top) for gap in gaps.each()):
        if bottom > y:
            found.append((y, bottom))
        y = max(y, top)
    if extent.top > y:
        found.append((y, extent.top))
    return found


def box(extent, left):
    return (extent.left - left, extent.bottom, extent.right - left, extent.top)


def measure(layout, cell):
    values = {}
    boundary = region(layout, cell, BOUNDARY)
    if boundary.is_empty():
        return values
    edge = boundary.bbox()
    left, right = edge.left, edge.right
    values["width"] = edge.width()
    values["height"] = edge.height()

    # supply rails
    rails = bands(region(layout, cell, METAL1), left, right)
    if len(rails) < 2:
        return values
    values["vss_rail"] = rails[0]
    values["vdd_rail"] = rails[-1]

    # tie strips under the rails
    strips = bands(region(layout, cell, ACTIV), left, right)
    for name, rail in (("vss_tie", rails[0]), ("vdd_tie", rails[-1])):
        under = [strip for strip in strips if strip[0] < rail[1] and strip[1] > rail[0]]
        if under:
            values[name] = under[0]

    # implant and well
    psd = region(layout, cell, PSD)
    tie_psd = db.Region()
    if "vss_tie" in values:
        bottom, top = values["vss_tie"]
        tie_psd = psd.covering(db.Region(db.Box(left, bottom, right, top)))
        if not tie_psd.is_empty():
            values["vss_tie_psd"] = box(tie_psd.bbox(), left)

    nwell = region(layout, cell, NWELL)
    if not nwell.is_empty():
        values["nwell"] = box(nwell.bbox(), left)
        pmos = psd.overlapping(nwell) - tie_psd
        if not pmos.is_empty():
            values["psd_pmos"] = box(pmos.bbox(), left)
    return values


def cell_values(name, gds=None):
    layout = read_layout(gds)
    cell = layout.cell(name)
    if cell is None:
        raise KitError(f"no cell {name} in {kit_path(GDS, gds)}")
    return measure(layout, cell)


def row(lef=None, gds=None, cell=None):
    site_width, site_height = site(lef)
    layout = read_layout(gds)
    if cell is None:
        cells = [each for each in layout.each_cell() if "fill" not in each.name]
    elif layout.cell(cell) is not None:
        cells = [layout.cell(cell)]
    else:
        raise KitError(f"no cell {cell} in {kit_path(GDS, gds)}")
    measured = [measure(layout, each) for each in cells]

    def vote(field, keys, reduce):
        found = [reduce(values[key]) for values in measured for key in keys if key in values]
        if not found:
            raise KitError(f"no cell in {kit_path(GDS, gds)} gives the {field}")
        return most_common(found)

    def centre(field, key):
        doubled = vote(field, [key], lambda band: band[0] + band[1])
        if doubled % 2:
            raise KitError(f"{field} lies off the 1 nm grid")
        return doubled // 2

    return Row(
        site_name=SITE,
        site_width=site_width,
        row_height=site_height,
        rail_width=vote("rail width", ["vss_rail", "vdd_rail"], lambda band: band[1] - band[0]),
        vss_rail_y=centre("VSS rail", "vss_rail"),
        vdd_rail_y=centre("VDD rail", "vdd_rail"),
        vss_tie=vote("substrate tie", ["vss_tie"], tuple),
        vdd_tie=vote("well tie", ["vdd_tie"], tuple),
        vss_tie_psd=vote("tie pSD", ["vss_tie_psd"], lambda extent: (extent[1], extent[3])),
        psd_overhang=vote("pSD overhang", ["vss_tie_psd"], lambda extent: -extent[0]),
        nwell=vote("NWell", ["nwell"], lambda extent: (extent[1], extent[3])),
        nwell_overhang=vote("NWell overhang", ["nwell"], lambda extent: -extent[0]),
        psd_pmos=vote("pMOS pSD", ["psd_pmos"], lambda extent: (extent[1], extent[3])),
    )


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fendo.tech.kit",
        description="Standard-cell row and rule values measured from the IHP SG13G2 kit.",
    )
    parser.add_argument("out", nargs="?", type=Path, help="JSON file to write (default: standard output)")
    arguments = parser.parse_args(argv)

    try:
        report = {"row": asdict(row()), "rules": rules()}
    except KitError as error:
        sys.exit(f"kit: {error}")

    text = json.dumps(report, indent=2) + "\n"
    if arguments.out is None:
        sys.stdout.write(text)
    else:
        arguments.out.write_text(text)


if __name__ == "__main__":
    main()
