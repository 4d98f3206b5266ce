import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KPEX_VENV = ROOT / ".venv-kpex"
NETS = ("dyn", "Z")
LOW, HIGH = 0.5, 2.0
TIMEOUT_S = 900
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VERSION = re.compile(r"\d+(?:\.\d+)+")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)

# runs under .venv-kpex, whose klayout module reads the LVSDB that klayout-pex wrote
NET_MAP = """
import json, sys
import klayout.db as db
lvs = db.LayoutVsSchematic()
lvs.read(sys.argv[1])
xref = lvs.xref()
found = {"circuits": [], "nets": {}}
for circuits in xref.each_circuit_pair():
    layout, schematic = circuits.first(), circuits.second()
    found["circuits"].append([layout and layout.name, schematic and schematic.name, str(circuits.status())])
    for nets in xref.each_net_pair(circuits):
        if nets.first() and nets.second():
            found["nets"][nets.first().expanded_name()] = nets.second().expanded_name()
print(json.dumps(found))
"""


class KpexError(Exception):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def _unescaped(name):
    return re.sub(r"\\(.)", r"\1", name)


def _logical_lines(path, text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise KpexError(f"{path}:{number}: a continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def read_capacitors(path):
    """Every capacitor of a flat netlist as (net, net, farads). Devices are read over, anything else fails."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KpexError(f"cannot read {path}: {error}") from None

    capacitors, subcircuits = [], 0
    for number, line in _logical_lines(path, text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2:
            subcircuits += 1
        elif head in (".ends", ".end"):
            pass
        elif head[0] in "xm" and len(words) >= 4:
            pass
        elif head[0] == "c" and len(words) >= 4 and all("=" in word for word in words[4:]):
            try:
                farads = spice_number(words[3])
            except ValueError:
                raise KpexError(f"{path}:{number}: cannot read the capacitance in '{line.strip()}'") from None
            capacitors.append((_unescaped(words[1]), _unescaped(words[2]), farads))
        elif head[0] == "r":
            raise KpexError(f"{path}:{number}: a resistor, but the comparison takes netlists of capacitors only")
        else:
            raise KpexError(f"{path}:{number}: cannot read '{line.strip()}'")

    if subcircuits != 1:
        raise KpexError(f"{path}: a flat netlist has one subcircuit, this one has {subcircuits}")
    return capacitors


def wiring_ff(capacitors, net, names=None):
    """Sum of the capacitors between the net and any other net, in fF. Net names compare as in SPICE."""
    names = {key: value.lower() for key, value in (names or {}).items()}
    wanted = net.lower()
    total, found = 0.0, False
    for first, second, farads in capacitors:
        first, second = (names.get(name, name.lower()) for name in (first, second))
        if wanted in (first, second) and first != second:
            total += farads
            found = True
    if not found:
        raise KpexError(f"no capacitor touches the net {net}")
    return total * 1e15


def judge(magic_ff, kpex_ff):
    if magic_ff <= 0:
        raise KpexError(f"Magic's total of {magic_ff} fF cannot be compared")
    ratio = kpex_ff / magic_ff
    return ratio, LOW < ratio < HIGH


def device_schematic(schematic, path):
    """The schematic with its MOS subcircuit calls as M devices, the form the kit's KLayout LVS deck reads."""
    try:
        lines = Path(schematic).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KpexError(f"cannot read {schematic}: {error}") from None
    converted = []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() in MOS_MODELS:
            name = words[0][1:] if words[0][1:2] in ("m", "M") else "M" + words[0][1:]
            line = " ".join([name, *words[1:]])
        converted.append(line)
    path.write_text("\n".join(converted) + "\n")
    return path


def _one_core():
    os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})


def _run(command, log, timeout, env=None):
    # klayout-pex starts KLayout for its LVS with 22 threads, so the whole group is held to one core
    # and killed as a group on a time-out.
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       env=env, start_new_session=True, preexec_fn=_one_core)
        except OSError as error:
            raise KpexError(f"{command[0]} does not start: {error}") from None
        try:
            return process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise KpexError(f"{Path(command[0]).name} timed out after {timeout} s; see {log}") from None


def run_kpex(cell, gds, schematic, out, venv=KPEX_VENV, timeout=TIMEOUT_S):
    kpex, python = Path(venv) / "bin" / "kpex", Path(venv) / "bin" / "python"
    if not kpex.is_file() or not python.is_file():
        raise KpexError(f"klayout-pex is not installed: {kpex} is missing (run tools/kpex_venv.sh)")
    if not Path(gds).is_file():
        raise KpexError(f"no layout at {gds}")

    run = out / "run"
    shutil.rmtree(run, ignore_errors=True)
    netlist = out / f"{cell}.kpex.spice"
    netlist.unlink(missing_ok=True)
    lvs_schematic = device_schematic(schematic, out / f"{cell}.lvs.spice")
    env = os.environ | {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "OMP_NUM_THREADS": "1"}

    # extraction
    command = [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "CC", "--threads", "1",
               "--cache-lvs", "false", "--gds", str(Path(gds).resolve()), "--schematic", str(lvs_schematic.resolve()),
               "--cell", cell, "--out-dir", str(run.resolve()), "--out-netlist", str(netlist.resolve())]
    log = out / "kpex.log"
    begin = time.monotonic()
    status = _run(command, log, timeout, env)
    seconds = time.monotonic() - begin
    if status:
        raise KpexError(f"klayout-pex failed with exit status {status}; see {log}")
    if not netlist.is_file():
        raise KpexError(f"klayout-pex wrote no netlist ({netlist}); see {log}")

    # version
    version_log = out / "kpex.version"
    if _run([str(kpex), "--version"], version_log, 60, env):
        raise KpexError(f"kpex --version failed; see {version_log}")
    words = version_log.read_text().split()
    if not words or not VERSION.fullmatch(words[-1]):
        raise KpexError(f"cannot read klayout-pex's version from {version_log}")
    version = words[-1]

    # schematic names of the layout's nets
    databases = sorted(run.glob(f"*/{cell}.lvsdb.gz"))
    if len(databases) != 1:
        raise KpexError(f"klayout-pex left {len(databases)} LVS databases for {cell} in {run}, not one")
    map_log = out / "netmap.json"
    if _run([str(python), "-c", NET_MAP, str(databases[0])], map_log, 300, env):
        raise KpexError(f"cannot read the net names from {databases[0]}; see {map_log}")
    try:
        found = json.loads(map_log.read_text())
    except json.JSONDecodeError:
        raise KpexError(f"cannot read the net names from {databases[0]}; see {map_log}") from None
    tops = [status for layout, schematic_name, status in found["circuits"] if layout == cell]
    if tops not in (["Match"], ["MatchWithWarning"]):
        raise KpexError(f"klayout-pex's LVS of {cell} against {lvs_schematic} gives {tops or 'no circuit'}, "
                        f"so its nets have no schematic names; see {run}")
    return netlist, found["nets"], seconds, version


def compare(magic_capacitors, kpex_capacitors, names, nets=NETS):
    rows = {}
    for net in nets:
        magic_ff = wiring_ff(magic_capacitors, net)
        kpex_ff = wiring_ff(kpex_capacitors, net, names)
        ratio, passed = judge(magic_ff, kpex_ff)
        rows[net] = {"magic_fF": round(magic_ff, 4), "kpex_fF": round(kpex_ff, 4), "ratio": round(ratio, 4), "pass": passed}
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fendo.kpex")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default: build/gds/CELL.gds")
    parser.add_argument("--magic", help="Magic's netlist from signoff extract; default: build/extracted/CELL.spice")
    parser.add_argument("--schematic", help="default: cells/CELL/CELL.spice")
    parser.add_argument("--out", help="default: build/kpex/CELL")
    parser.add_argument("--venv", default=str(KPEX_VENV))
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds")
    args = parser.parse_args(argv)
    cell = args.cell
    out = Path(args.out or ROOT / "build/kpex" / cell)
    out.mkdir(parents=True, exist_ok=True)
    report = out / "report.json"
    report.unlink(missing_ok=True)

    try:
        magic = read_capacitors(args.magic or ROOT / "build/extracted" / f"{cell}.spice")
        netlist, names, seconds, version = run_kpex(cell, args.gds or ROOT / "build/gds" / f"{cell}.gds",
                                                    args.schematic or ROOT / "cells" / cell / f"{cell}.spice",
                                                    out, args.venv, args.timeout)
        rows = compare(magic, read_capacitors(netlist), names)
    except KpexError as error:
        print(f"kpex: {error}", file=sys.stderr)
        return 1

    passed = all(row["pass"] for row in rows.values())
    report.write_text(json.dumps({
        "cell": cell,
        "verdict": "pass" if passed else "fail",
        "kpex_version": version,
        "engine": "2.5D, mode CC",
        "kpex_seconds": round(seconds, 1),
        "ratio": "kpex / magic, passes strictly between 0.5 and 2",
        "totals": "every capacitor between the net and another net, ground included; "
                  "junction and gate capacitances are the device models' and in neither netlist",
        "nets": rows,
    }, indent=2) + "\n")
    for net, row in rows.items():
        print(f"{'pass' if row['pass'] else 'fail'} {cell} {net}: magic {row['magic_fF']:.3f} fF, "
              f"kpex {row['kpex_fF']:.3f} fF, ratio {row['ratio']:.3f}")
    print(f"klayout-pex {version}, 2.5D engine, {seconds:.1f} s; report in {report}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
