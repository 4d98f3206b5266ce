import json
import subprocess

import pytest

from conftest import BUILD, ROOT, built
from fendo import kpex

CASES = ROOT / "tests" / "cases"
K25D = CASES / "kpex_k25d.spice"
NAMES = {"$3": "DYN", "$4": "FOOT"}


# stands in for klayout-pex: writes a fixture netlist and an empty LVSDB where the real one would
KPEX_WRITES = f"""
[ "$1" = --version ] && echo "kpex 0.0.0" && exit 0
while [ $# -gt 0 ]; do
    case "$1" in
        --out-netlist) netlist=$2 ;;
        --out-dir) run=$2 ;;
    esac
    shift
done
mkdir -p "$run/dor8_1__dor8_1" && : > "$run/dor8_1__dor8_1/dor8_1.lvsdb.gz"
cp "{K25D}" "$netlist"
"""


def net_map(status):
    found = {"circuits": [["dor8_1", "DOR8_1", status]], "nets": NAMES}
    return f"cat <<'END'\n{json.dumps(found)}\nEND"


def fake_venv(tmp_path, kpex_script, python_script="exit 0"):
    bin_dir = tmp_path / "venv" / "bin"
    bin_dir.mkdir(parents=True)
    for name, script in (("kpex", kpex_script), ("python", python_script)):
        (bin_dir / name).write_text(f"#!/bin/sh\n{script}\n")
        (bin_dir / name).chmod(0o755)
    return bin_dir.parent


def run_with(tmp_path, venv, timeout=60):
    gds = tmp_path / "dor8_1.gds"
    gds.write_bytes(b"")
    return kpex.main(["dor8_1", "--gds", str(gds), "--magic", str(CASES / "kpex_magic.spice"),
                      "--schematic", str(ROOT / "cells/dor8_1/dor8_1.spice"), "--out", str(tmp_path / "out"),
                      "--venv", str(venv), "--timeout", str(timeout)])


# real extraction

def test_dor8_1_against_magic(tmp_path, record_property):
    if not (kpex.KPEX_VENV / "bin" / "kpex").is_file():
        pytest.fail(f"klayout-pex is not installed in {kpex.KPEX_VENV}; run tools/kpex_venv.sh")
    gds = built("gds/dor8_1.gds")
    magic = subprocess.run(["signoff", "extract", "signoff/fendo.toml", "dor8_1", "--to", str(tmp_path)],
                           cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert magic.returncode == 0, magic.stdout + magic.stderr

    out = BUILD / "kpex" / "dor8_1"
    status = kpex.main(["dor8_1", "--gds", str(gds), "--magic", str(tmp_path / "dor8_1.spice"), "--out", str(out)])
    assert (out / "report.json").is_file(), "klayout-pex gave no report"
    report = json.loads((out / "report.json").read_text())
    record_property("kpex_seconds", report["kpex_seconds"])
    for net, row in report["nets"].items():
        record_property(f"{net}_ratio", row["ratio"])
    assert set(report["nets"]) == {"dyn", "Z"}
    assert status == 0, report["nets"]


# netlists

def test_magic_totals_leave_devices_out():
    capacitors = kpex.read_capacitors(CASES / "kpex_magic.spice")
    assert kpex.wiring_ff(capacitors, "dyn") == pytest.approx(1.5)
    assert kpex.wiring_ff(capacitors, "Z") == pytest.approx(0.8)


def test_kpex_totals_take_schematic_names():
    capacitors = kpex.read_capacitors(K25D)
    assert kpex.wiring_ff(capacitors, "dyn", NAMES) == pytest.approx(1.15)
    # a capacitor from VSS to VSS is shorted and counts for neither net
    assert kpex.wiring_ff(capacitors, "Z", NAMES) == pytest.approx(0.6)


def test_compare_gives_both_nets():
    rows = kpex.compare(kpex.read_capacitors(CASES / "kpex_magic.spice"),
                        kpex.read_capacitors(K25D), NAMES)
    assert rows["dyn"]["ratio"] == pytest.approx(1.15 / 1.5, abs=1e-4)
    assert rows["Z"]["ratio"] == pytest.approx(0.75)
    assert rows["dyn"]["pass"] and rows["Z"]["pass"]


def test_spice_numbers():
    assert kpex.spice_number("0.394622f") == pytest.approx(0.394622e-15)
    assert kpex.spice_number("2.3881e-16") == pytest.approx(2.3881e-16)
    assert kpex.spice_number("1.2fF") == pytest.approx(1.2e-15)
    assert kpex.spice_number("3meg") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        kpex.spice_number("2.0e-1x6")


def test_missing_net_fails():
    capacitors = kpex.read_capacitors(CASES / "kpex_no_dyn.spice")
    with pytest.raises(kpex.KpexError, match="net dyn"):
        kpex.wiring_ff(capacitors, "dyn")


def test_garbled_capacitor_fails():
    with pytest.raises(kpex.KpexError, match=r"kpex_garbled.spice:5: cannot read the capacitance"):
        kpex.read_capacitors(CASES / "kpex_garbled.spice")


def test_unknown_line_fails(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text(".subckt a x y\n.include models.lib\n.ends\n")
    with pytest.raises(kpex.KpexError, match=":2: cannot read"):
        kpex.read_capacitors(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(kpex.KpexError, match="cannot read"):
        kpex.read_capacitors(tmp_path / "none.spice")


def test_mos_calls_become_devices(tmp_path):
    path = kpex.device_schematic(ROOT / "cells/dor8_1/dor8_1.spice", tmp_path / "lvs.spice")
    lines = path.read_text().splitlines()
    assert "Mpre0 dyn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u" in lines
    assert not [line for line in lines if line.startswith("X")]


# judge

@pytest.mark.parametrize("kpex_ff, passed", [(2.0, False), (1.99, True), (0.5, False), (0.51, True)])
def test_ratio_limits(kpex_ff, passed):
    assert kpex.judge(1.0, kpex_ff) == (pytest.approx(kpex_ff), passed)


# klayout-pex runs

def test_missing_kpex_fails(tmp_path, capsys):
    assert run_with(tmp_path, tmp_path / "none") == 1
    assert "klayout-pex is not installed" in capsys.readouterr().err


def test_crash_fails(tmp_path, capsys):
    assert run_with(tmp_path, fake_venv(tmp_path, "exit 3")) == 1
    assert "exit status 3" in capsys.readouterr().err


def test_time_out_fails(tmp_path, capsys):
    assert run_with(tmp_path, fake_venv(tmp_path, "exec sleep 30"), timeout=1) == 1
    assert "timed out" in capsys.readouterr().err


def test_no_netlist_fails(tmp_path, capsys):
    assert run_with(tmp_path, fake_venv(tmp_path, "exit 0")) == 1
    assert "wrote no netlist" in capsys.readouterr().err
    assert not (tmp_path / "out" / "report.json").exists()


def test_fixture_run_passes(tmp_path, capsys):
    assert run_with(tmp_path, fake_venv(tmp_path, KPEX_WRITES, net_map("Match"))) == 0
    assert "pass dor8_1 dyn: magic 1.500 fF, kpex 1.150 fF, ratio 0.767" in capsys.readouterr().out
    report = json.loads((tmp_path / "out" / "report.json").read_text())
    assert report["verdict"] == "pass" and report["kpex_version"] == "0.0.0"


def test_lvs_mismatch_fails(tmp_path, capsys):
    assert run_with(tmp_path, fake_venv(tmp_path, KPEX_WRITES, net_map("NoMatch"))) == 1
    assert "no schematic names" in capsys.readouterr().err


@pytest.mark.parametrize("printed", ["", "kpex", "kpex unknown", "kpex 0.6.x"])
def test_unreadable_version_fails(tmp_path, capsys, printed):
    script = KPEX_WRITES.replace('echo "kpex 0.0.0"', f'echo "{printed}"')
    assert run_with(tmp_path, fake_venv(tmp_path, script, net_map("Match"))) == 1
    assert "cannot read klayout-pex's version" in capsys.readouterr().err
    assert not (tmp_path / "out" / "report.json").exists()
