import csv
import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fendo.limits.toml"

CORNERS = ("tt", "ss")
ROWS = {"clk_z": "clk_z_ps", "in_z": "in_z_ps", "margin": "dyn_mv", "clk_power": "clk_uw"}
FIGURES = tuple(ROWS.values())
SCREENED = ("clk_z_ps", "in_z_ps", "clk_uw")
SIZING = ("pulldown_w", "footer_w", "precharge_w", "keeper_w", "keeper_l", "out_n_w", "out_p_w")
SCREEN_COLUMNS = tuple(f"screen_{figure}_{corner}" for figure in SCREENED for corner in CORNERS)
POST_COLUMNS = tuple(f"{figure}_{corner}" for figure in FIGURES for corner in CORNERS)
COLUMNS = ("point", *SIZING, "pattern", "sites", "stage", *SCREEN_COLUMNS, *POST_COLUMNS,
           "probe", "verdict", "missed")
STAGES = ("screened_out", "not_drawn", "layout_failed", "finish_failed", "lef_failed", "extraction_failed",
          "probe_failed", "simulated")
PROBES = ("pass", "fail", "not_run")
VERDICTS = ("pass", "fail", "not_judged")
MISSES = tuple(f"{figure}@{corner}" for figure in FIGURES for corner in CORNERS)


class SelectError(Exception):
    pass


# limits file

def limits(cell, path=LIMITS):
    try:
        spec = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SelectError(f"cannot read {path}: {error}") from None
    rows = spec.get("spec")
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise SelectError(f"{path} has no [[spec]] rows")

    found = {}
    for suffix, figure in ROWS.items():
        name = f"{cell}_{suffix}"
        matches = [row for row in rows if row.get("name") == name]
        if len(matches) != 1:
            raise SelectError(f"{path} needs one row {name}, it has {len(matches)}")
        row = matches[0]
        if row.get("stretch", False):
            raise SelectError(f"{path}: row {name} is a stretch row, which gates nothing")
        if not str(row.get("figure", "")).endswith(f".{figure}"):
            raise SelectError(f"{path}: row {name} measures {row.get('figure')!r}, not {figure}")
        bounds = []
        for key in ("min", "max"):
            value = row.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value)):
                raise SelectError(f"{path}: row {name} has {key} = {value!r}, which is not a number")
            bounds.append(None if value is None else float(value))
        if bounds == [None, None]:
            raise SelectError(f"{path}: row {name} has neither a min nor a max")
        found[figure] = tuple(bounds)
    return found


# record file

def number(text, column, where):
    try:
        value = float(text)
    except ValueError:
        raise SelectError(f"{where}: {column} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise SelectError(f"{where}: {column} is {text!r}, not a finite number")
    return value


def whole(text, column, where, least):
    try:
        value = int(text)
    except ValueError:
        raise SelectError(f"{where}: {column} is {text!r}, not a whole number") from None
    if value < least:
        raise SelectError(f"{where}: {column} is {value}, below {least}")
    return value


def group(fields, columns, where):
    filled = [column for column in columns if fields[column] != ""]
    if not filled:
        return {column: None for column in columns}
    if len(filled) != len(columns):
        empty = [column for column in columns if fields[column] == ""]
        raise SelectError(f"{where}: {', '.join(empty)} empty beside {', '.join(filled)}")
    return {column: number(fields[column], column, where) for column in columns}


def parse(fields, where):
    record = {"point": whole(fields["point"], "point", where, 0)}
    for column in SIZING:
        record[column] = number(fields[column], column, where)
    if not fields["pattern"]:
        raise SelectError(f"{where}: pattern is empty")
    record["pattern"] = fields["pattern"]

    for column, allowed in (("stage", STAGES), ("probe", PROBES), ("verdict", VERDICTS)):
        if fields[column] not in allowed:
            raise SelectError(f"{where}: {column} {fields[column]!r} is not one of {', '.join(allowed)}")
        record[column] = fields[column]
    stage = record["stage"]

    record["sites"] = None if fields["sites"] == "" else whole(fields["sites"], "sites", where, 1)
    if stage == "simulated" and record["sites"] is None:
        raise SelectError(f"{where}: a simulated point needs its sites")

    record.update(group(fields, SCREEN_COLUMNS, where))
    if stage == "screened_out" and record[SCREEN_COLUMNS[0]] is None:
        raise SelectError(f"{where}: a screened_out point needs its screen figures")

    record.update(group(fields, POST_COLUMNS, where))
    simulated = record[POST_COLUMNS[0]] is not None
    if stage == "simulated" and not simulated:
        raise SelectError(f"{where}: a simulated point needs its post-layout figures")
    if stage != "simulated" and simulated:
        raise SelectError(f"{where}: a {stage} point has post-layout figures")

    record["missed"] = fields["missed"].split(";") if fields["missed"] else []
    for miss in record["missed"]:
        if miss not in MISSES:
            raise SelectError(f"{where}: missed row {miss!r} is not one of {', '.join(MISSES)}")
    return record


def read_record(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SelectError(f"cannot read {path}: {error}") from None
    skipped = 0
    while skipped < len(lines) and lines[skipped].startswith("#"):
        skipped += 1
    rows = list(csv.reader(lines[skipped:]))
    if not rows:
        raise SelectError(f"{path} has no header line")

    header = rows[0]
    missing = [column for column in COLUMNS if column not in header]
    unknown = [column for column in header if column not in COLUMNS]
    repeated = sorted({column for column in header if header.count(column) > 1})
    faults = [f"{label} {', '.join(columns)}" for label, columns in
              (("lacks", missing), ("has unknown", unknown), ("repeats", repeated)) if columns]
    if faults:
        raise SelectError(f"{path}:{skipped + 1}: the header {'; '.join(faults)}")

    records = []
    points = {}
    for number, row in enumerate(rows[1:], skipped + 2):
        where = f"{path}:{number}"
        if len(row) != len(header):
            raise SelectError(f"{where}: {len(row)} fields, the header has {len(header)}")
        record = parse(dict(zip(header, row)), where)
        if record["point"] in points:
            raise SelectError(f"{where}: point {record['point']} is also on line {points[record['point']]}")
        points[record["point"]] = number
        records.append(record)
    if not records:
        raise SelectError(f"{path} has no points")
    return records


# judging

def excess(value, low, high):
    # a zero bound counts the excess in the figure's own unit
    worst = -math.inf
    if high is not None:
        worst = max(worst, (value - high) / (abs(high) or 1.0))
    if low is not None:
        worst = max(worst, (low - value) / (abs(low) or 1.0))
    return worst


def judge(record, limits, figures=FIGURES, prefix=""):
    judged = []
    for figure in figures:
        low, high = limits[figure]
        for corner in CORNERS:
            column = f"{prefix}{figure}_{corner}"
            value = record.get(column)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SelectError(f"point {record.get('point')} has {value!r} in {column}, not a number")
            judged.append((f"{figure}@{corner}", excess(value, low, high)))
    return judged


def covered(limits):
    if set(limits) != set(FIGURES):
        raise SelectError(f"limits cover {sorted(limits)}, the selection needs exactly {sorted(FIGURES)}")


def verdict(record, limits):
    covered(limits)
    missed = [row for row, over in judge(record, limits) if over > 0]
    return ("fail" if missed else "pass"), missed


# choice

def rank(record):
    return (record["sites"],
            max(record["clk_uw_tt"], record["clk_uw_ss"]),
            max(record["clk_z_ps_ss"], record["in_z_ps_ss"]),
            record["point"])


def described(record):
    sites = "" if record["sites"] is None else f" ({record['sites']} sites)"
    return f"point {record['point']}{sites}"


def closest(records, limits):
    simulated = [record for record in records if record["stage"] == "simulated"]
    screened = [record for record in records if record.get(SCREEN_COLUMNS[0]) is not None]
    if simulated:
        pool, figures, prefix, kind = simulated, FIGURES, "", "post-layout"
    elif screened:
        pool, figures, prefix, kind = screened, SCREENED, "screen_", "screen"
    else:
        return f"no point of {len(records)} passes, and none was screened"

    def worst(record):
        return max(judge(record, limits, figures, prefix), key=lambda item: item[1])

    best = min(pool, key=lambda record: (worst(record)[1], record["point"]))
    row, over = worst(best)
    head = f"no point of {len(records)} passes; the closest on its {kind} figures is {described(best)}"
    if over > 0:
        return f"{head}, which misses {row} by {over:.2%}"
    if simulated:
        return f"{head}, which meets every row but has probe {best['probe']}"
    return f"{head}, which meets the screen rows but stopped at {best['stage']}"


def choose(records, limits):
    covered(limits)
    passing = [record for record in records
               if record["stage"] == "simulated" and record["probe"] == "pass"
               and verdict(record, limits)[0] == "pass"]
    if not passing:
        raise SelectError(closest(records, limits))
    for record in passing:
        if not isinstance(record.get("sites"), int):
            raise SelectError(f"{described(record)} passes but has no sites")
    return min(passing, key=rank)
