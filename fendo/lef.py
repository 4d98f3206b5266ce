import argparse
import sys
from pathlib import Path

import klayout.db as db

from fendo.finish import FinishError, ports_of, read_raw, region
from fendo.nets import NetError, Nets
from fendo.render import RenderError, outputs
from fendo.tech import kit
from fendo.tech.layers import METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL3, PR_BOUNDARY, VIA1, VIA2, nm

POWER = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def rectangles(shapes):
    boxes = []
    for polygon in shapes.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"{piece} is not a rectangle")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def filled(obstruction, signal, rails, width, space, keep):
    """Other nets' metal with every gap that no wire and its spacing fit in filled, except within keep of
    a signal pin, so a router's via pad on the pin meets the same obstruction as before."""
    gap = width + 2 * space
    half = (gap - 1) // 2
    closed = (obstruction + rails).sized(half).sized(-half)
    fill = closed - obstruction - rails.sized(space) - signal.sized(keep)
    return (obstruction + fill).merged()


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def rect_lines(boxes, indent):
    return [f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in boxes]


def pin_labels(layout, cell, ports):
    pins = region(layout, cell, METAL1_PIN).merged()
    index = layout.find_layer(*METAL1_TEXT)
    texts = [s.text for s in cell.shapes(index).each() if s.is_text()] if index is not None else []
    spots = {}
    for text in texts:
        name = text.string
        if name not in ports:
            raise LefError(f"label {name} is not a port")
        if not any(p.inside(text.trans.disp) for p in pins.each()):
            raise LefError(f"label {name} is not on a Metal1 pin shape")
        if name in spots:
            raise LefError(f"two labels of {name}")
        spots[name] = text.trans.disp
    missing = [port for port in ports if port not in spots]
    if missing:
        raise LefError(f"no pin for {' '.join(missing)}")
    return spots


def area_um2(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def write_lef(gds, cell_name, ports, output_pins):
    row = kit.row()
    layout, cell = read_raw(gds, cell_name)
    boundary = region(layout, cell, PR_BOUNDARY).bbox()
    if boundary.empty() or boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{gds} has no outline at the origin")
    if boundary.height() != row.row_height or boundary.width() % row.site_width:
        raise LefError(f"{gds} is {boundary.width()} by {boundary.height()} nm, not whole sites of the row")

    # a pin is all metal of its net, as in the kit's cells
    spots = pin_labels(layout, cell, ports)
    nets = Nets(layout, cell)
    pins = {}
    for name in ports:
        net = nets.net_at(spots[name])
        if any(net.cluster_id == other.cluster_id for other, *_ in pins.values()):
            raise LefError(f"pin {name} shares its net with another pin")
        pins[name] = (net, nets.metal1(net), nets.metal2(net))
    # A Metal3 strap of a pin's net stays an obstruction. With dpe8_1's clock spine under PIN CLK as well
    # as its Metal2 landings, OpenROAD found no valid access pattern for the cell in 11 of the 84 placements
    # probed (rows 2 and 5), and with the spine as an obstruction it found one in every placement tried.
    pinned = {METAL1: db.Region(), METAL2: db.Region(), METAL3: db.Region()}
    for _, metal1, metal2 in pins.values():
        pinned[METAL1] += metal1
        pinned[METAL2] += metal2
    obstructions = {layer: region(layout, cell, layer) - pinned[layer] for layer in pinned}
    rules = kit.rules()
    grid = nm(rules["grid"])
    signal = db.Region()
    for name, (_, metal1, metal2) in pins.items():
        if name not in POWER:
            signal += metal1 + metal2
    rails = db.Region()
    for name in POWER:
        if name in pins:
            rails += pins[name][1]
    # a via's cut lies on the pin, so its pad reaches at most the end enclosure past the pin's edge
    reach = nm(rules["V1_c1"]) + grid
    obstructions[METAL1] = filled(obstructions[METAL1], signal, rails, nm(rules["M1_a"]), nm(rules["M1_b"]),
                                  nm(rules["M1_b"]) + reach)
    obstructions[METAL2] = filled(obstructions[METAL2], signal, db.Region(), nm(rules["Mn_a"]), nm(rules["Mn_b"]),
                                  nm(rules["Mn_b"]) + reach)
    cuts = {"Via1": region(layout, cell, VIA1), "Via2": region(layout, cell, VIA2)}

    lines = [
        f"# {cell_name}: written by fendo.lef from the finished layout; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {row.site_name} ;",
    ]
    for name in ports:
        net, metal1, metal2 = pins[name]
        if name in POWER:
            head = ["    DIRECTION INOUT ;", f"    USE {POWER[name]} ;", "    SHAPE ABUTMENT ;"]
        elif name in output_pins:
            area = nets.diffusion_area_um2(net)
            if area <= 0:
                raise LefError(f"output {name} drives no diffusion")
            head = ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;",
                    f"    ANTENNADIFFAREA {area_um2(area)} LAYER Metal1 ;"]
        else:
            area = nets.gate_area_um2(net)
            if area <= 0:
                raise LefError(f"input {name} drives no gate")
            head = ["    DIRECTION INPUT ;", "    USE SIGNAL ;", "    ANTENNAMODEL OXIDE1 ;",
                    f"      ANTENNAGATEAREA {area_um2(area)} LAYER Metal1 ;"]
        port = ["      LAYER Metal1 ;", *rect_lines(rectangles(metal1), "        ")]
        if not metal2.is_empty():
            port += ["      LAYER Metal2 ;", *rect_lines(rectangles(metal2), "        ")]
        lines += [f"  PIN {name}", *head, "    PORT", *port, "    END", f"  END {name}"]
    lines.append("  OBS")
    for layer_name, shapes in (("Metal1", obstructions[METAL1]), ("Via1", cuts["Via1"]),
                               ("Metal2", obstructions[METAL2]), ("Via2", cuts["Via2"]),
                               ("Metal3", obstructions[METAL3])):
        if not shapes.is_empty():
            lines += [f"    LAYER {layer_name} ;", *rect_lines(rectangles(shapes), "      ")]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fendo.lef")
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--schematic", required=True)
    args = parser.parse_args(argv)
    try:
        text = write_lef(args.gds, args.cell, ports_of(args.schematic, args.cell), outputs(args.cell))
    except (LefError, FinishError, NetError, RenderError, kit.KitError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
