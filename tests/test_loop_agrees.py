import csv
import json
import tomllib
from pathlib import Path

from fendo import render, select

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build" / "signoff" / "fendo" / "report.json"
VALUES = ROOT / "build" / "signoff" / "fendo" / "spec" / "values.csv"
RECORD = ROOT / "cells" / "dor8_1" / "loop.csv"
SIZING = ROOT / "cells" / "dor8_1" / "sizing.toml"
ROWS = {"dor8_1_clk_z": "clk_z_ps", "dor8_1_in_z": "in_z_ps", "dor8_1_margin": "dyn_mv", "dor8_1_clk_power": "clk_uw"}


def agree(loop_value, signoff_value, unit):
    difference = abs(loop_value - signoff_value)
    # a hair of slack for floating point at exactly the limits
    return difference <= 0.02 * abs(signoff_value) + 1e-12 or (unit == "ps" and difference <= 1.0 + 1e-12)


def test_agreement_allows_two_percent_or_one_picosecond():
    assert agree(204.0, 200.0, "ps") and not agree(204.1, 200.0, "ps")
    assert agree(30.9, 30.0, "ps") and not agree(31.1, 30.0, "ps")
    assert agree(1.02, 1.0, "uW") and not agree(1.021, 1.0, "uW")
    assert not agree(1.9, 1.0, "uW") and not agree(1.0, 1.9, "uW")


def chosen_row():
    size = tomllib.loads(SIZING.read_text())
    records = select.read_record(RECORD)
    found = [record for record in records
             if all(abs(record[key] - size[key]) < 1e-9 for key in render.SIZES)]
    assert len(found) == 1, f"{RECORD} has {len(found)} rows of the committed sizing"
    return found[0]


def test_the_loop_and_signoff_measure_the_committed_point_alike():
    assert REPORT.is_file() and VALUES.is_file(), "signoff run has not written its report"
    assert RECORD.is_file(), f"{RECORD} is missing; make loop writes it"
    report = json.loads(REPORT.read_text())
    record = chosen_row()
    assert record["stage"] == "simulated", f"the committed point was not simulated by the loop ({record['stage']})"
    units = {"clk_z_ps": "ps", "in_z_ps": "ps", "dyn_mv": "mV", "clk_uw": "uW"}
    seen = 0
    with VALUES.open() as stream:
        for row in csv.DictReader(stream):
            if row["row"] not in ROWS:
                continue
            figure = ROWS[row["row"]]
            loop_value = record[f"{figure}_{row['where']}"]
            assert agree(loop_value, float(row["value"]), units[figure]), (row["row"], row["where"], loop_value, row["value"])
            seen += 1
    assert seen == 8
    for name, figure in ROWS.items():
        worst = report["figures"][f"spec.{name}"]
        assert any(agree(record[f"{figure}_{corner}"], worst, units[figure]) for corner in ("tt", "ss")), name
