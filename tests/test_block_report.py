import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, built

SCRIPT = ROOT / "block" / "report.py"
CASES = Path(__file__).resolve().parent / "cases" / "block"
KIT_BLOCK = ROOT / "build" / "block" / "kit"
CELLS = ROOT / "cells"

# the fixture as written in PLACED and ROUTED below
DBU = 1000
DIE = (24960, 22680)
SITE = (0.48, 3.78)
ROW_SITES = (40, 40, 25)
ROW_HEIGHT = 3.78

# width and transistors of each instance, from the kit LEF and CDL
INSTANCES = {"tie": (1.92, 4), "stage/invert": (1.44, 2), "merge": (1.92, 4), "drive": (3.84, 4)}

# the project ignores *.def, so the fixture is kept here rather than under tests/cases
PLACED = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pe64 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 24960 22680 ) ;
ROW ROW_0 CoreSite 2880 3780 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 2880 7560 FS DO 40 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 2880 11340 N DO 25 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
    - tie sg13g2_tiehi + PLACED ( 2880 3780 ) N ;
    - stage/invert sg13g2_inv_1 + PLACED ( 4800 3780 ) N ;
    - merge sg13g2_nand2_1 + PLACED ( 2880 7560 ) FS ;
    - drive sg13g2_buf_4 + PLACED ( 2880 11340 ) N ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 6240 3780 ) N ;
END COMPONENTS
PINS 2 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -100 ) ( 100 100 )
        + PLACED ( 2400 0 ) N ;
    - Y + NET Y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -100 ) ( 100 100 )
        + PLACED ( 12000 0 ) N ;
END PINS
END DESIGN
"""

ROUTED = """module pe64 (A,
    Y,
    VDD,
    VSS);
 input A;
 output Y;
 inout VDD;
 inout VSS;

 wire high;
 wire \\stage/mid ;
 wire [0:0] merged;

 sg13g2_tiehi tie (.L_HI(high));
 sg13g2_inv_1 \\stage/invert  (.A(A),
    .Y(\\stage/mid ));
 sg13g2_nand2_1 merge (.A(\\stage/mid ),
    .B(high),
    .Y(merged[0]));
 sg13g2_buf_4 drive (.A(merged[0]),
    .X(Y));
endmodule
"""

# LEF widths of the Fendo-like block, all one row high
DOR8_WIDTH = 7.2
DLHQ_WIDTH = 8.16
DPE8_WIDTH = 44.64
DLHQ_TRANSISTORS = 18


def module():
    spec = importlib.util.spec_from_file_location("block_report", SCRIPT)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


report = module()


def library():
    kit = report.platform()
    return report.Library(kit / "lef" / "sg13g2_stdcell.lef", kit / "cdl" / "sg13g2_stdcell.cdl", CELLS)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def figures(tmp_path, folder, which="kit"):
    out = tmp_path / "report.json"
    result = run("--only", which, f"--{which}", folder, "--json", out)
    assert result.returncode == 0, result.stderr
    return result.stdout, json.loads(out.read_text())["blocks"][which]


def fixture(folder):
    folder.mkdir(exist_ok=True)
    (folder / "pe64.def").write_text(PLACED)
    (folder / "pe64.v").write_text(ROUTED)
    return folder


def spice_devices(cell):
    text = (CELLS / cell / f"{cell}.spice").read_text()
    return sum(1 for line in text.splitlines() if line.startswith(("M", "X")))


# areas

def test_fixture_areas(tmp_path):
    _, block = figures(tmp_path, fixture(tmp_path / "block"))
    assert block["die_area_um2"] == pytest.approx(DIE[0] * DIE[1] / DBU ** 2, abs=1e-3)
    assert block["core_area_um2"] == pytest.approx(sum(ROW_SITES) * SITE[0] * SITE[1], abs=1e-3)
    assert block["cell_area_um2"] == pytest.approx(sum(width for width, _ in INSTANCES.values()) * ROW_HEIGHT,
                                                   abs=1e-3)
    assert block["instances"] == len(INSTANCES)
    assert block["transistors"] == sum(count for _, count in INSTANCES.values())
    assert block["encoder"] is None


# transistor counts

def test_kit_cell_transistors():
    assert library().transistors("sg13g2_nand2_1") == 4


def test_dpe8_1_transistors():
    assert library().transistors("dpe8_1") == spice_devices("dpe8_1")


@pytest.mark.parametrize("cell", ["dor8_1", "dpe8_1"])
def test_cell_transistors_match_the_extracted_netlist(cell):
    # second source: the devices that Magic extracts from the drawn cell, which make test writes
    extracted = built(f"extracted/{cell}.spice").read_text()
    devices = sum(1 for line in extracted.splitlines()
                  if line.startswith(("M", "X")) and re.search(r" sg13_lv_[np]mos ", line))
    assert library().transistors(cell) == devices


@pytest.mark.parametrize("cell, count", [("fingers_same", 1), ("fingers_swapped", 1), ("fingers_gate", 2)])
def test_fingers_merged(cell, count):
    circuits = report.subcircuits(CASES / "fingers.spice")
    assert report.transistor_count(circuits[cell]) == count


# encoder of the Fendo block

def fendo_like(folder, leave_out=()):
    cells = [(f"or{index}", "dor8_1") for index in range(8)]
    cells += [(f"lat{index}/latch", "sg13g2_dlhq_1") for index in range(8)]
    cells += [("look_ahead", "dpe8_1")] + [(f"pe{index}", "dpe8_1") for index in range(8)]
    cells += [("ph1_buffer", "sg13g2_buf_4"), ("valid/merge", "sg13g2_nand2_1")]
    cells = [(name, master) for name, master in cells if name not in leave_out]

    instances = [f" {master} \\{name}  ();" for name, master in cells]
    (folder / "pe64.v").write_text("\n".join(["module pe64 ();", *instances, "endmodule", ""]))
    components = [f"    - {name} {master} + PLACED ( 0 0 ) N ;" for name, master in cells]
    (folder / "pe64.def").write_text("\n".join([
        "DESIGN pe64 ;", "UNITS DISTANCE MICRONS 1000 ;", "DIEAREA ( 0 0 ) ( 400000 60480 ) ;",
        "ROW ROW_0 CoreSite 0 0 N DO 800 BY 16 STEP 480 3780 ;",
        f"COMPONENTS {len(cells)} ;", *components, "END COMPONENTS", "END DESIGN", ""]))
    return folder


def test_encoder_instances(tmp_path):
    _, block = figures(tmp_path, fendo_like(tmp_path), "fendo")
    encoder = block["encoder"]
    area = (8 * DOR8_WIDTH + 8 * DLHQ_WIDTH + 9 * DPE8_WIDTH) * ROW_HEIGHT
    assert encoder["cell_area_um2"] == pytest.approx(area, abs=1e-3)
    assert encoder["instances"] == 25
    assert encoder["transistors"] == 8 * spice_devices("dor8_1") + 8 * DLHQ_TRANSISTORS + 9 * spice_devices("dpe8_1")
    assert block["instances"] == 27
    assert block["core_area_um2"] == pytest.approx(800 * 16 * SITE[0] * SITE[1], abs=1e-3)


def test_encoder_incomplete(tmp_path):
    result = run("--only", "fendo", "--fendo", fendo_like(tmp_path, leave_out=("pe3",)))
    assert result.returncode == 1
    assert "pe3" in result.stderr


# bad inputs

BROKEN = {
    "missing DEF": ("pe64.def", None, None, "no DEF"),
    "no DIEAREA": ("pe64.def", "DIEAREA ( 0 0 ) ( 24960 22680 ) ;\n", "", "no DIEAREA"),
    "unknown master": ("*", "sg13g2_buf_4", "nokit_1", "nokit_1"),
    "garbled line": ("pe64.v", "    .X(Y));", "    .X(Y);", "pe64.v:"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_bad_input(tmp_path, case):
    target, old, new, message = BROKEN[case]
    fixture(tmp_path)
    for name in ("pe64.def", "pe64.v") if target == "*" else (target,):
        path = tmp_path / name
        if old is None:
            path.unlink()
            continue
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))

    result = run("--only", "kit", "--kit", tmp_path, "--json", tmp_path / "report.json")
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("report: ")
    assert message in result.stderr
    assert not (tmp_path / "report.json").exists()


# routed kit block

def test_kit_block(tmp_path):
    routed = all((KIT_BLOCK / name).is_file() for name in ("pe64.def", "pe64.v"))
    stdout, block = figures(tmp_path, KIT_BLOCK if routed else fixture(tmp_path / "block"))
    assert block["instances"] > 0 and block["transistors"] > 0
    assert block["cell_area_um2"] <= block["core_area_um2"] < block["die_area_um2"]
    assert "OpenSTA delays are not reported yet" in stdout
    delays = next(line for line in stdout.splitlines() if line.startswith("delay (ns)"))
    assert re.findall(r"\d+(?:\.\d+)?", delays) == ["0.87"]
