import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from fendo import draw

ROOT = Path(__file__).resolve().parent.parent


class PlaceError(Exception):
    pass


def place_only(cell, deck, placement):
    """lclayout's own placer alone, without the routing that its command line always runs after it."""
    import klayout.db as db
    from lclayout import standalone, tech_util
    from lclayout.graphrouter.hv_router import HVGraphRouter
    from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
    from lclayout.graphrouter.signal_router import DijkstraRouter
    from lclayout.place import meta_placer

    tech = tech_util.load_tech_file(str(draw.TECH))
    # the layouter wants a router, which is never called here
    router = HVGraphRouter(PathFinderGraphRouter(DijkstraRouter(), max_iterations=1))
    layouter = standalone.LcLayout(tech=tech, layout=db.Layout(), placer=meta_placer.MetaTransistorPlacer(),
                                   router=router)
    layouter._00_00_check_tech()
    layouter._00_01_prepare_tech()
    layouter._01_load_netlist(str(deck), cell)
    layouter._03_1_init_placer()
    layouter._03_2_next_placement()
    if layouter._abstract_cell is None:
        raise PlaceError(f"lclayout's placer found no placement for {cell}")
    layouter.store_placement(str(placement))


def columns(placement):
    """Transistor columns of a placement file."""
    try:
        locations = json.loads(Path(placement).read_text())["transistor_locations"]
        return 1 + max(int(column) for column, _ in locations.values())
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlaceError(f"cannot read the placement {placement}: {error}") from None


def place(cell, deck, placement, timeout=3600):
    """Runs the placer in a child with the draw's fixed hashing and addresses, so it repeats."""
    placement = Path(placement)
    placement.parent.mkdir(parents=True, exist_ok=True)
    if placement.exists():
        placement.unlink()
    command = draw.NO_RANDOM_ADDRESSES + [sys.executable, "-m", "fendo.place", cell, str(deck), str(placement)]
    environment = dict(draw.ENVIRONMENT, PDK_ROOT=os.environ.get("PDK_ROOT", ""))
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise PlaceError(f"lclayout's placer did not finish on {cell}") from None
    if result.returncode != 0 or not placement.is_file():
        raise PlaceError(f"lclayout's placer failed on {cell}: {result.stderr.strip()[-300:]}")
    return time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fendo.place")
    parser.add_argument("cell")
    parser.add_argument("deck", help="lclayout's deck of the cell")
    parser.add_argument("placement", help="where to write the placement")
    args = parser.parse_args(argv)
    try:
        place_only(args.cell, args.deck, args.placement)
    except PlaceError as error:
        print(f"place: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
