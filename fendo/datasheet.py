import argparse
import csv
import datetime
import hashlib
import json
import re
import sys
import tomllib
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

from fendo import bench, render, runstamp

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).resolve().parent / "templates"
SITE_WIDTH = 0.48
LIBRARIES = {"tt": "lib/fendo_typ_1p20V_25C.lib", "ss": "lib/fendo_slow_1p08V_125C.lib"}
ROWS = {"clk_z": "dor8_1_clk_z", "in_z": "dor8_1_in_z", "margin": "dor8_1_margin", "clk_power": "dor8_1_clk_power"}
EQUIVALENTS = ("nor4_nand2", "or4_or2")
COMMIT = re.compile(r"[0-9a-f]{40}")
UNDERLINE = re.compile(r"([-=~^\"'`#*+.:_])\1+")


class DatasheetError(Exception):
    pass


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def spec_values(path, cell):
    """Figures of the spec rows at each corner, from signoff's values.csv."""
    try:
        rows = list(csv.DictReader(Path(path).open()))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for row in rows:
        try:
            name, where, value = row["row"], row["where"], float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: unreadable row {row}") from None
        values[(name, where)] = value
    found = {}
    for key, name in ROWS.items():
        row = name.replace("dor8_1", cell)
        for corner in bench.CORNERS:
            if (row, corner) not in values:
                raise DatasheetError(f"{path} has no {row} at {corner}")
            found[(key, corner)] = values[(row, corner)]
    return found


def sites(lef_path):
    words = Path(lef_path).read_text().split()
    try:
        width = float(words[words.index("SIZE") + 1])
    except (ValueError, IndexError):
        raise DatasheetError(f"{lef_path} has no SIZE") from None
    count = width / SITE_WIDTH
    if abs(count - round(count)) > 1e-6:
        raise DatasheetError(f"{lef_path}: {width} um is not a whole number of sites")
    return round(count)


def library_figures(path, cell):
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    for group in library.get_groups("cell"):
        if group.args and str(group.args[0]).strip('"') == cell:
            break
    else:
        raise DatasheetError(f"{path} has no cell {cell}")
    capacitance = {}
    for pin in group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        if pin["direction"] == "input":
            capacitance[name] = float(pin["capacitance"]) * 1000
    leakage = {str(item["when"]).strip('"'): float(item["value"]) for item in group.get_groups("leakage_power")}
    if not capacitance or len(leakage) != 3:
        raise DatasheetError(f"{path}: {cell} lacks pin capacitances or its three leakage states")
    return capacitance, leakage


def run_label(path):
    """The date and commit of the sign-off run whose report this is, from the stamp that make wrote
    beside it when the run ended."""
    path = Path(path)
    report = read_json(path)
    if not isinstance(report, dict) or "checks" not in report:
        raise DatasheetError(f"{path} is not a sign-off report")
    stamp = read_json(path.with_name(runstamp.NAME))
    if not isinstance(stamp, dict):
        raise DatasheetError(f"{path.with_name(runstamp.NAME)} is not a run stamp")
    date, commit = stamp.get("date"), stamp.get("commit")
    if date is None:
        raise DatasheetError(f"{path.with_name(runstamp.NAME)} carries no date of its run")
    if commit is None:
        raise DatasheetError(f"{path.with_name(runstamp.NAME)} carries no commit of its run")
    try:
        datetime.date.fromisoformat(date)
    except (TypeError, ValueError):
        raise DatasheetError(f"{path.with_name(runstamp.NAME)}: {date!r} is not a date") from None
    if not isinstance(commit, str) or not COMMIT.fullmatch(commit):
        raise DatasheetError(f"{path.with_name(runstamp.NAME)}: {commit!r} is not a commit")
    if stamp.get("report_sha256") != hashlib.sha256(path.read_bytes()).hexdigest():
        raise DatasheetError(f"{path.with_name(runstamp.NAME)} belongs to another report than {path}")
    if not isinstance(stamp.get("changed"), bool):
        raise DatasheetError(f"{path.with_name(runstamp.NAME)} does not say whether the tree had changes")
    return f"signoff run of {date} at commit {commit[:7]}" + (" with uncommitted changes" if stamp["changed"] else "")


def cell_text(path):
    """The cell's own text: what comes before its first section, and its sections."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    first = None
    for index in range(1, len(lines)):
        title = lines[index - 1]
        if UNDERLINE.fullmatch(lines[index]) and title.strip() and title == title.lstrip() \
                and len(lines[index]) >= len(title.rstrip()):
            if lines[index][0] == "=":
                raise DatasheetError(f"{path}:{index + 1}: a section underlined with '=' would stand beside "
                                     "the sheet's title")
            if first is None:
                first = index - 1
    if first is None:
        first = len(lines)
    opening = "\n".join(lines[:first]).strip()
    if not opening:
        raise DatasheetError(f"{path} has no text before its first section")
    return {"opening": opening, "sections": "\n".join(lines[first:]).strip()}


def build(cell, values, equivalents, kpex, libraries, label):
    size = render.read_sizing(ROOT / "cells" / cell / "sizing.toml")
    prose = cell_text(ROOT / "cells" / cell / "datasheet.rst")
    conditions = bench.conditions(cell)
    designs = equivalents.get("designs", {})
    for name in (cell,) + EQUIVALENTS:
        if name not in designs:
            raise DatasheetError(f"the kit-equivalent figures lack {name}")
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
        trim_blocks=True, lstrip_blocks=True)
    return environment.get_template("datasheet.rst.j2").render(
        cell=cell, size=size, conditions=conditions, values=values, designs=designs,
        sites=sites(ROOT / "cells" / cell / f"{cell}.lef"), kpex=kpex, libraries=libraries, run=label, prose=prose)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fendo.datasheet")
    parser.add_argument("cell")
    parser.add_argument("--report", default="build/signoff/fendo/report.json")
    parser.add_argument("--values", default="build/signoff/fendo/spec/values.csv")
    parser.add_argument("--equivalent", default="build/equivalent/figures.json")
    parser.add_argument("--kpex", default="build/kpex/{cell}/report.json")
    parser.add_argument("--out", default="doc/datasheets/{cell}.rst")
    args = parser.parse_args(argv)
    try:
        label = run_label(ROOT / args.report)
        values = spec_values(ROOT / args.values, args.cell)
        equivalents = read_json(ROOT / args.equivalent)
        kpex = read_json(ROOT / args.kpex.format(cell=args.cell))
        libraries = {corner: library_figures(ROOT / path, args.cell) for corner, path in LIBRARIES.items()}
        text = build(args.cell, values, equivalents, kpex, libraries, label)
    except (DatasheetError, bench.BenchError, render.RenderError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out = ROOT / args.out.format(cell=args.cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
