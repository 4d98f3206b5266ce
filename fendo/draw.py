import argparse
import json
import os
import platform
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TECH = Path(__file__).resolve().parent / "tech" / "sg13g2.py"
ROUTE_ITERATIONS = 100

# lclayout's router breaks ties by set and memory order, so two draws of the same cell can
# converge differently or not at all. String hashing is pinned and address randomisation is
# turned off for the run, which makes every draw of the same inputs repeat.
HASH_SEED = "0"
NO_RANDOM_ADDRESSES = ["setarch", platform.machine(), "--addr-no-randomize"]

DONE = re.compile(r"Global routing done in (\d+) iterations")
ITERATION = re.compile(r"Routing iteration (\d+)")


class DrawError(Exception):
    pass


def route_record(log_text):
    """Iterations of lclayout's first global routing, which routes the signal nets."""
    done = DONE.search(log_text)
    started = ITERATION.findall(log_text)
    if done is None:
        return {"converged": False, "iterations": len(started)}
    return {"converged": True, "iterations": int(done.group(1)) + 1}


def draw(cell, deck, out_dir, placement, tech=TECH, iterations=ROUTE_ITERATIONS, keep_placement=False):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    log = out_dir / f"{cell}.lclayout.log"
    work_placement = out_dir / f"{cell}.placement.json"
    if placement is not None:
        if not Path(placement).is_file():
            raise DrawError(f"no placement at {placement}")
        shutil.copyfile(placement, work_placement)
    elif work_placement.exists():
        work_placement.unlink()
    # lclayout appends to its log, so an old log would be read as this run's
    gds = out_dir / f"{cell}.gds"
    for stale in (gds, log):
        if stale.exists():
            stale.unlink()
    command = NO_RANDOM_ADDRESSES + [
        str(Path(sys.executable).parent / "lclayout"),
        "--cell", cell, "--netlist", str(deck), "--tech", str(tech),
        "--output-dir", str(out_dir), "--placement-file", str(work_placement),
        "--route-max-iter", str(iterations), "--log", str(log),
    ]
    start = time.monotonic()
    environment = dict(os.environ, PYTHONHASHSEED=HASH_SEED)
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    seconds = time.monotonic() - start
    text = log.read_text() if log.exists() else ""
    record = {"cell": cell, "limit": iterations, "seconds": round(seconds, 1), **route_record(text)}
    (out_dir / f"{cell}.route.json").write_text(json.dumps(record, indent=2) + "\n")
    if result.returncode != 0 or not gds.exists():
        errors = [line for line in text.splitlines() if "ERROR" in line][-3:]
        raise DrawError(f"lclayout failed on {cell} (exit {result.returncode}): "
                        + " | ".join(errors or [result.stderr.strip()[-300:]]))
    if "LVS result: SUCCESS" not in text:
        raise DrawError(f"lclayout's own LVS did not pass on {cell}")
    if keep_placement:
        shutil.copyfile(work_placement, ROOT / "cells" / cell / "placement.json")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fendo.draw")
    parser.add_argument("cell")
    parser.add_argument("deck")
    parser.add_argument("out_dir")
    parser.add_argument("--placement", help="default: cells/CELL/placement.json")
    parser.add_argument("--place", action="store_true",
                        help="run lclayout's placer and keep its placement in cells/CELL")
    parser.add_argument("--iterations", type=int, default=ROUTE_ITERATIONS)
    parser.add_argument("--tech", default=str(TECH))
    args = parser.parse_args(argv)
    placement = None if args.place else (args.placement or ROOT / "cells" / args.cell / "placement.json")
    try:
        record = draw(args.cell, args.deck, args.out_dir, placement, args.tech, args.iterations, args.place)
    except DrawError as error:
        print(f"draw: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: routed in {record['iterations']} iterations, {record['seconds']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
