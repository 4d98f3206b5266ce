import math
import os
import re
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).resolve().parent / "templates"

KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

# corner: (library name, the kit's library of the same conditions)
LIBRARIES = {
    "tt": ("fendo_typ_1p20V_25C", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "ss": ("fendo_slow_1p08V_125C", "sg13g2_stdcell_slow_1p08V_125C.lib"),
}

# the kit's seven index points thinned to five
KEPT = (0, 1, 3, 5, 6)


class LibertyError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set")
    return Path(root)


def kit_file(corner):
    if corner not in LIBRARIES:
        raise LibertyError(f"no library for corner {corner}")
    return kit_root() / KIT_LIB / LIBRARIES[corner][1]


def numbers(text, what):
    try:
        found = [float(word) for word in re.split(r"[,\s]+", text.strip()) if word]
    except ValueError:
        raise LibertyError(f"{what} is not a list of numbers: {text[:60]!r}") from None
    if not found or not all(map(math.isfinite, found)):
        raise LibertyError(f"{what} is empty or not finite")
    return found


def delay_index(text, what="the kit's library"):
    """(slews, loads) of the first delay template over input slew and output load."""
    for body in re.findall(r"(?s)lu_table_template\s*\(\s*\w+\s*\)\s*\{(.*?)\}", text):
        variables = dict(re.findall(r"(variable_\d)\s*:\s*(\w+)\s*;", body))
        if variables == {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"}:
            indices = dict(re.findall(r'(index_\d)\s*\(\s*"([^"]*)"\s*\)', body))
            if set(indices) != {"index_1", "index_2"}:
                raise LibertyError(f"{what}: its delay template lacks an index")
            return numbers(indices["index_1"], f"{what} index_1"), numbers(indices["index_2"], f"{what} index_2")
    raise LibertyError(f"{what} has no delay template over input_net_transition and total_output_net_capacitance")


def thinned(index, what):
    if len(index) != 7 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{what} is not a rising index of 7 points: {index}")
    return [index[at] for at in KEPT]


def kit_index(corner):
    path = kit_file(corner)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    slews, loads = delay_index(text, path.name)
    return thinned(slews, f"{path.name} slews"), thinned(loads, f"{path.name} loads")


def number(value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{value!r} is not a finite number")
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def check(results):
    """A missing value, a table of the wrong shape, or a delay, slew, capacitance or leakage of zero or less fails.

    Energies may be negative (the clock pin's rise returns charge to VDD); the template refuses any
    number that is not finite."""
    def positive(value, what):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LibertyError(f"{results.get('cell')} at {results.get('corner')}: {what} is {value!r}")

    try:
        if len(results["slews"]) != len(KEPT) or len(results["loads"]) != len(KEPT):
            raise LibertyError("the index is not 5 by 5")
        shape = [len(results["loads"])] * len(results["slews"])
        for arc in results["arcs"]:
            for kind in ("delay", "transition"):
                if [len(line) for line in arc[kind]] != shape:
                    raise LibertyError(f"a {kind} table of {arc['related']} is not 5 by 5")
                for value in (value for line in arc[kind] for value in line):
                    positive(value, f"a {kind} of {arc['related']}")
        for pin, caps in results["pins"].items():
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                positive(caps[key], f"{key} of {pin}")
        for entry in results["leakage"]:
            positive(entry["value"], f"the leakage when {entry['when']}")
        positive(results["cell_leakage"], "cell_leakage_power")
        positive(results["area"], "the area")
    except KeyError as error:
        raise LibertyError(f"the results lack {error}") from None


def render(results, netlist):
    check(results)
    corner = results["corner"]
    name = LIBRARIES[corner][0]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    environment.filters["number"] = number
    environment.filters["row"] = row
    try:
        shown = Path(netlist).resolve().relative_to(ROOT)
    except ValueError:
        shown = Path(netlist)
    return environment.get_template("liberty.lib.j2").render(
        name=name, netlist=shown, timing=timing(results["arcs"]), **results)


def timing(arcs):
    """One timing group for each related pin and condition, with the rise tables ahead of the fall ones."""
    groups = {}
    for arc in sorted(arcs, key=lambda arc: -arc["edge"]):
        word = "rise" if arc["edge"] else "fall"
        key = arc["related"], arc.get("when", "")
        group = groups.setdefault(key, {"related": key[0], "when": key[1], "tables": []})
        group["tables"] += [(f"cell_{word}", arc["delay"]), (f"{word}_transition", arc["transition"])]
    order = list(dict.fromkeys((arc["related"], arc.get("when", "")) for arc in arcs))
    return [groups[key] for key in order]


def write(results, folder, netlist):
    text = render(results, netlist)
    path = Path(folder) / f"{LIBRARIES[results['corner']][0]}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
