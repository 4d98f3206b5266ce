import argparse
import sys
import tomllib
from pathlib import Path

from fendo.finish import FinishError, read_raw
from fendo.tech.layers import PR_BOUNDARY

ROOT = Path(__file__).resolve().parent.parent


class AreaError(Exception):
    pass


def outline_um2(gds, cell_name):
    try:
        layout, cell = read_raw(gds, cell_name)
    except FinishError as error:
        raise AreaError(str(error)) from None
    index = layout.find_layer(*PR_BOUNDARY)
    outline = [] if index is None else list(cell.shapes(index).each())
    if len(outline) != 1 or not outline[0].is_box():
        raise AreaError(f"{cell_name} needs exactly one prBoundary box, it has {len(outline)} shapes")
    return outline[0].box.area() * layout.dbu ** 2


def limit(limits, cell_name):
    try:
        spec = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AreaError(f"cannot read {limits}: {error}") from None
    rows = [row for row in spec.get("spec", []) if row.get("figure") == f"{cell_name}.area_um2"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise AreaError(f"{limits} needs one area row with a max for {cell_name}, it has {len(rows)}")
    return rows[0]["max"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fendo.area")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default: build/gds/CELL.gds")
    parser.add_argument("--limits", default=str(ROOT / "signoff/fendo.limits.toml"))
    args = parser.parse_args(argv)
    try:
        area = outline_um2(args.gds or ROOT / "build/gds" / f"{args.cell}.gds", args.cell)
        bound = limit(args.limits, args.cell)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    verdict = "pass" if area <= bound + 1e-9 else "fail"
    print(f"{verdict} {args.cell}.area_um2 = {area:.4f} (at most {bound}), prBoundary")
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
