import argparse
import itertools
import json
import math
import queue
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from fendo import liberty, ngspice

ROOT = Path(__file__).resolve().parent.parent

MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

# time points of one transient
MOST_STEPS = 400_000
# a guard against a hung ngspice only; a run that reaches it has failed
TIMEOUT_S = 1800

NS, PF = 1e-9, 1e-12
EDGES = ("fall", "rise")
LEAD = 0.1 * NS
QUICK = 0.05 * NS


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25),
    "ss": Corner("ss", "mos_ss", 1.08, 125),
}


@dataclass(frozen=True)
class Domino:
    data: tuple
    clock: str
    output: str
    dynamic: str

    @property
    def inputs(self):
        return (*self.data, self.clock)

    @property
    def function(self):
        return f"{self.clock}&({'|'.join(self.data)})"

    def clock_groups(self):
        """(when, candidate side states) for the clock arcs: exactly one data input high, or two and more.

        Each table holds the slowest state that its condition allows. A lone input is up to a fifth slower
        than two, so one table over every state would stand well above nearly all of them."""
        alone = "|".join("(" + "&".join(pin if pin == high else f"!{pin}" for pin in self.data) + ")" for high in self.data)
        several = "|".join(f"({first}&{second})" for first, second in itertools.combinations(self.data, 2))
        pairs = list(zip(self.data, self.data[1:] + self.data[:1]))
        return [(alone, [(pin,) for pin in self.data]), (several, [*pairs, self.data])]


CELLS = {
    "dor8_1": Domino(tuple(f"A{index}" for index in range(8)), "CLK", "Z", "dyn"),
}


@dataclass(frozen=True)
class Trial:
    """A transient from the DC state of start: quick moves a settling time apart, then the event."""

    start: tuple
    moves: tuple
    event: tuple
    slew: float
    load: float
    measures: tuple


@dataclass
class Job:
    name: str
    corner: Corner
    trials: list = field(default_factory=list)
    states: list = field(default_factory=list)


def ramp(slew):
    # straight ramp whose 20-80% time is the slew
    return slew / 0.6


def settle(load):
    return 2 * NS + 50 * NS / PF * load


def longest_step(trial):
    # the slower of the input ramp and the output edge sets the step, within 1 to 10 ps
    return min(10e-12, max(1e-12, ramp(trial.slew) / 50, trial.load * 20e-12 / PF))


def node(pin):
    return pin.lower()


def read_ports(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read the netlist {netlist}: {error.strerror}") from None
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not found:
        raise CharacteriseError(f"{netlist} has no .subckt {cell}")
    return found[1].split()


def check_ports(ports, cell):
    wanted = [*cell.inputs, cell.output, "VDD", "VSS"]
    if sorted(ports) != sorted(wanted):
        raise CharacteriseError(f"the netlist's ports {' '.join(ports)} are not {' '.join(wanted)}")


# trials

def schedule(trial):
    """(time of each edge as (pin, level, begin, length), the event's begin, the end)."""
    edges, now = [], LEAD
    for pin, level in trial.moves:
        edges.append((pin, level, now, ramp(QUICK)))
        now += ramp(QUICK) + settle(trial.load)
    pin, level = trial.event
    edges.append((pin, level, now, ramp(trial.slew)))
    return edges, now, now + ramp(trial.slew) + settle(trial.load)


def window(trial):
    """(edges, begin, end) of the measures, which end a picosecond short of the run."""
    edges, begin, end = schedule(trial)
    return edges, begin, end - 1e-12


def pwl(cell, trial, vdd):
    edges, _, end = schedule(trial)
    levels = dict(zip(cell.inputs, trial.start))
    sources = {}
    for pin in cell.inputs:
        level = levels[pin]
        points = [(0.0, level * vdd)]
        for moved, new, begin, length in edges:
            if moved == pin:
                points += [(begin, level * vdd), (begin + length, new * vdd)]
                level = new
        points.append((end + NS, level * vdd))
        sources[pin] = " ".join(f"{at:.6g} {volts:.6g}" for at, volts in points)
    return sources


def measure_lines(cell, trial, at, vdd):
    _, begin, end = window(trial)
    pin, level = trial.event
    out = node(cell.output)
    edge = "rise" if level else "fall"
    ends = (0.2 * vdd, 0.8 * vdd) if level else (0.8 * vdd, 0.2 * vdd)
    lines = []
    if "delay" in trial.measures:
        lines.append(f"meas tran m{at}_delay trig v({node(pin)}) val={vdd / 2:.6g} {edge}=1 td={begin:.6g} "
                     f"targ v({out}) val={vdd / 2:.6g} {edge}=1 td={begin:.6g}")
        lines.append(f"meas tran m{at}_transition trig v({out}) val={ends[0]:.6g} {edge}=1 td={begin:.6g} "
                     f"targ v({out}) val={ends[1]:.6g} {edge}=1 td={begin:.6g}")
    lines.append(f"meas tran m{at}_out find v({out}) at={end:.6g}")
    lines.append(f"meas tran m{at}_vddq integ i(vvdd) from={begin:.6g} to={end:.6g}")
    if "charge" in trial.measures:
        lines.append(f"meas tran m{at}_pinq integ i(v{node(pin)}) from={begin:.6g} to={end:.6g}")
    return lines


def header(corner, netlist, cell_name, ports, title):
    kit = kit_root()
    return [
        f"* {cell_name} {title} at {corner.name}",
        f'.lib "{kit / MODELS}" {corner.section}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp}",
        f"xdut {' '.join(node(port) for port in ports)} {cell_name}",
        f"vvdd vdd 0 {corner.vdd}",
        "vvss vss 0 0",
    ]


def transient_deck(cell, cell_name, corner, netlist, ports, job):
    vdd = corner.vdd
    lines = header(corner, netlist, cell_name, ports, job.name)
    first = pwl(cell, job.trials[0], vdd)
    lines += [f"v{node(pin)} {node(pin)} 0 pwl({points})" for pin, points in first.items()]
    lines += [f"cload {node(cell.output)} 0 {job.trials[0].load:.6g}",
              ".option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17",
              ".control"]
    for at, trial in enumerate(job.trials):
        end = schedule(trial)[2]
        if at:
            lines += [f"alter @v{node(pin)}[pwl] = [ {points} ]" for pin, points in pwl(cell, trial, vdd).items()]
            lines.append(f"alter cload = {trial.load:.6g}")
        lines.append(f"tran {longest_step(trial) / 5:.4g} {end:.6g} 0 {longest_step(trial):.4g}")
        lines += measure_lines(cell, trial, at, vdd)
        lines += ["let steps = length(time)", f'echo "m{at}_steps = $&steps"', "destroy all"]
    return "\n".join([*lines, "quit", ".endc", ".end", ""])


def leakage_deck(cell, cell_name, corner, netlist, ports, job):
    """An operating point for each state, all with the output at the same level to start from."""
    vdd = corner.vdd
    high = {value_of(cell, state) for state in job.states}
    if len(high) != 1:
        raise CharacteriseError(f"{job.name}: its states leave the output at both levels")
    high = high.pop()
    lines = header(corner, netlist, cell_name, ports, job.name)
    lines += [f"v{node(pin)} {node(pin)} 0 {level * vdd:.6g}" for pin, level in zip(cell.inputs, job.states[0])]
    lines += [f".nodeset v(xdut.{cell.dynamic})={0 if high else vdd:.6g} v({node(cell.output)})={high * vdd:.6g}",
              ".option gmin=1e-15 itl1=1000", ".control"]
    for at, state in enumerate(job.states):
        lines += [f"alter v{node(pin)} dc = {level * vdd:.6g}" for pin, level in zip(cell.inputs, state)]
        power = " + ".join(f"{vdd:.6g} * i(v{node(pin)})" for pin in ("VDD", *(pin for pin, level in zip(cell.inputs, state) if level)))
        lines += ["op", f"let m{at}_leak = -({power})", f"print m{at}_leak", f"let m{at}_level = v({node(cell.output)})",
                  f"print m{at}_level", "destroy all"]
    return "\n".join([*lines, "quit", ".endc", ".end", ""])


def value_of(cell, levels):
    state = dict(zip(cell.inputs, levels))
    return int(bool(state[cell.clock] and any(state[pin] for pin in cell.data)))


# ngspice

VALUE = re.compile(r"(?m)^\s*(m\d+_\w+)\s*=\s*(\S+)")


def read_log(text, wanted):
    """{name: value} of the log's measures; a missing measure or a garbled number fails."""
    found = {}
    for name, word in VALUE.findall(text):
        try:
            number = float(word)
        except ValueError:
            raise CharacteriseError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(number):
            raise CharacteriseError(f"{name} is {word}")
        found[name.lower()] = number
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CharacteriseError(f"no value for {missing[0]}")
    over = [name for name, number in found.items() if name.endswith("_steps") and number > MOST_STEPS]
    if over:
        raise CharacteriseError(f"{over[0]} is {found[over[0]]:.0f}, over the limit of {MOST_STEPS}")
    return found


def kit_root():
    try:
        return liberty.kit_root()
    except liberty.LibertyError as error:
        raise CharacteriseError(str(error)) from None


def spice_folder(runs, cell_name, corner, worker):
    folder = Path(runs) / cell_name / corner.name / f"w{worker}"
    try:
        ngspice.spiceinit(folder, kit_root())
    except ngspice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    return folder


def run_ngspice(folder, stem, deck, timeout=TIMEOUT_S):
    try:
        return ngspice.run(folder, stem, deck, kit_root(), timeout)
    except ngspice.SpiceError as error:
        raise CharacteriseError(str(error)) from None


# plan

def index(corner):
    slews, loads = liberty.kit_index(corner.name)
    return [slew * NS for slew in slews], [load * PF for load in loads]


def grid_trials(cell, start, moves, event, slews, loads, measures=("delay",)):
    return [Trial(start, moves, event, slew, load, measures) for slew in slews for load in loads]


def levels(cell, high=(), clock=0):
    return tuple(int(pin in high) if pin != cell.clock else clock for pin in cell.inputs)


def clock_trials(cell, state, edge, slews, loads):
    start = levels(cell, state)
    if edge:
        return grid_trials(cell, start, (), (cell.clock, 1), slews, loads)
    return grid_trials(cell, start, ((cell.clock, 1),), (cell.clock, 0), slews, loads)


def probe_points(slews, loads):
    return [(slews[0], loads[0]), (slews[1], loads[1]), (slews[-1], loads[-1])]


def capacitance_trials(cell, pin, slew, load):
    if pin == cell.clock:
        first = cell.data[0]
        cases = [(levels(cell), (), 1), (levels(cell), ((cell.clock, 1),), 0),
                 (levels(cell, (first,)), (), 1), (levels(cell, (first,)), ((cell.clock, 1),), 0)]
    else:
        other = cell.data[(cell.data.index(pin) + 1) % len(cell.data)]
        clock = ((cell.clock, 1),)
        cases = [(levels(cell), (), 1), (levels(cell, (pin,)), (), 0), (levels(cell), clock, 1),
                 (levels(cell, (other,)), clock, 1), (levels(cell, (pin, other)), clock, 0)]
    return [Trial(start, moves, (pin, level), slew, load, ("charge",)) for start, moves, level in cases]


def energy_trials(cell, pin, slews, load):
    """[(weight, trials)] of edges of one input that leave the output still.

    A data input's edge charges the footed node only when every other data input is low. Once any other
    is high that node follows the dynamic node, so one other high input stands for all such states."""
    if pin == cell.clock:
        return [(1, [Trial(levels(cell), (), (pin, 1), slew, load, ()) for slew in slews]
                 + [Trial(levels(cell), ((pin, 1),), (pin, 0), slew, load, ()) for slew in slews])]
    other = cell.data[(cell.data.index(pin) + 1) % len(cell.data)]
    many = 2 ** (len(cell.data) - 1) - 1
    cases = [(1, levels(cell), levels(cell, (pin,)), ()),
             (many, levels(cell, (other,)), levels(cell, (pin, other)), ()),
             (many, levels(cell, (other,)), levels(cell, (pin, other)), ((cell.clock, 1),))]
    return [(weight, [Trial(low, moves, (pin, 1), slew, load, ()) for slew in slews]
             + [Trial(high, moves, (pin, 0), slew, load, ()) for slew in slews]) for weight, low, high, moves in cases]


def first_plan(cell, corner):
    slews, loads = index(corner)
    jobs = []
    for group, (_, states) in enumerate(cell.clock_groups()):
        for edge in (1, 0):
            trials = [trial for state in states for slew, load in probe_points(slews, loads)
                      for trial in clock_trials(cell, state, edge, [slew], [load])]
            jobs.append(Job(f"probe_{cell.clock.lower()}_{EDGES[edge]}_{group}", corner, trials))
    for pin in cell.data:
        moves = ((cell.clock, 1),)
        jobs.append(Job(f"arc_{pin.lower()}_rise", corner, grid_trials(cell, levels(cell), moves, (pin, 1), slews, loads)))
    for pin in cell.inputs:
        trials = capacitance_trials(cell, pin, slews[1], loads[0])
        trials += [trial for _, cases in energy_trials(cell, pin, slews, loads[0]) for trial in cases]
        jobs.append(Job(f"pin_{pin.lower()}", corner, trials))
    every = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    for level in (0, 1):
        jobs.append(Job(f"leakage_{'high' if level else 'low'}", corner, states=[state for state in every if value_of(cell, state) == level]))
    return jobs


def second_plan(cell, corner, chosen):
    slews, loads = index(corner)
    return {(group, edge): Job(f"arc_{cell.clock.lower()}_{EDGES[edge]}_{group}", corner, clock_trials(cell, state, edge, slews, loads))
            for (group, edge), state in chosen.items()}


# results

def final_state(cell, trial):
    state = dict(zip(cell.inputs, trial.start))
    for pin, level in (*trial.moves, trial.event):
        state[pin] = level
    return tuple(state[pin] for pin in cell.inputs)


def expected_output(cell, trial):
    return value_of(cell, final_state(cell, trial))


def wanted_names(job):
    if job.states:
        return [f"m{at}_{what}" for at in range(len(job.states)) for what in ("leak", "level")]
    names = []
    for at, trial in enumerate(job.trials):
        names += [f"m{at}_out", f"m{at}_vddq", f"m{at}_steps"]
        names += [f"m{at}_delay", f"m{at}_transition"] * ("delay" in trial.measures)
        names += [f"m{at}_pinq"] * ("charge" in trial.measures)
    return names


def evaluate(cell, job, values):
    """[per trial: {supplied, seconds, final, and delay, transition or charge}] or [per state: watts]."""
    vdd = job.corner.vdd
    if job.states:
        found = []
        for at, state in enumerate(job.states):
            level = values[f"m{at}_level"]
            if abs(level - vdd * value_of(cell, state)) > 0.1 * vdd:
                raise CharacteriseError(f"{job.name}: state {at} lost its output level ({level:.3g} V)")
            found.append(values[f"m{at}_leak"])
        return found
    found = []
    for at, trial in enumerate(job.trials):
        out = values[f"m{at}_out"]
        if abs(out - vdd * expected_output(cell, trial)) > 0.02 * vdd:
            raise CharacteriseError(f"{job.name}: trial {at} ends with {cell.output} at {out:.3g} V, not settled")
        _, begin, end = window(trial)
        # the tail of a slow edge is still flowing at the end, so the leakage comes from the operating points
        result = {"supplied": -vdd * values[f"m{at}_vddq"], "seconds": end - begin, "final": final_state(cell, trial)}
        if "delay" in trial.measures:
            result |= {"delay": values[f"m{at}_delay"], "transition": values[f"m{at}_transition"]}
            if result["delay"] <= 0 or result["transition"] <= 0:
                raise CharacteriseError(f"{job.name}: trial {at} has a delay or slew of zero or less")
        if "charge" in trial.measures:
            result["charge"] = abs(values[f"m{at}_pinq"])
        found.append(result)
    return found


def slowest(candidates, delays):
    """The candidate slowest at the most probe points; a tie goes to the larger sum, then to the earlier candidate."""
    if not candidates or any(len(row) != len(delays[0]) for row in delays) or len(candidates) != len(delays):
        raise CharacteriseError("no side state to choose from")
    points = range(len(delays[0]))
    wins = [sum(row[point] >= max(other[point] for other in delays) for point in points) for row in delays]
    ranked = max(range(len(candidates)), key=lambda at: (wins[at], sum(delays[at]), -at))
    return candidates[ranked]


def grid(values, size):
    return [values[row * size:(row + 1) * size] for row in range(len(values) // size)]


def internal(job, results, vdd, charged, leakage):
    """Supply energy of each trial, less leakage and the load's CV2 where the supply charges the load."""
    return [energy(result, leakage) - charged * trial.load * vdd ** 2 for trial, result in zip(job.trials, results)]


def energy(result, leakage):
    return result["supplied"] - leakage[result["final"]] * result["seconds"]


def assemble(cell, cell_name, corner, first, second, chosen, area):
    slews, loads = index(corner)
    vdd, size = corner.vdd, len(loads)
    states = [pair for name in ("leakage_low", "leakage_high") for pair in zip(first[name][0].states, first[name][1])]
    watts = dict(states)
    arcs, power, pins = [], [], {}
    for (group, edge), (job, results) in sorted(second.items(), key=lambda item: (item[0][0], -item[0][1])):
        arcs.append({"related": cell.clock, "when": cell.clock_groups()[group][0], "edge": edge, "side": list(chosen[group, edge]),
                     "delay": grid([result["delay"] for result in results], size),
                     "transition": grid([result["transition"] for result in results], size)})
    # the supply energy of the clock arcs is that of the single input, the slowest
    power.append({"pin": cell.output, "related": cell.clock, "rise": grid(internal(*second[0, 1], vdd, 1, watts), size),
                  "fall": grid(internal(*second[0, 0], vdd, 0, watts), size)})
    for pin in cell.data:
        job, results = first[f"arc_{pin.lower()}_rise"]
        arcs.append({"related": pin, "when": "", "edge": 1, "side": [],
                     "delay": grid([result["delay"] for result in results], size),
                     "transition": grid([result["transition"] for result in results], size)})
        power.append({"pin": cell.output, "related": pin, "rise": grid(internal(job, results, vdd, 1, watts), size)})
    for pin in cell.inputs:
        job, results = first[f"pin_{pin.lower()}"]
        measured = dict(zip(job.trials, results))
        rise = [measured[trial]["charge"] / vdd for trial in job.trials if "charge" in trial.measures and trial.event[1]]
        fall = [measured[trial]["charge"] / vdd for trial in job.trials if "charge" in trial.measures and not trial.event[1]]
        pins[pin] = {"capacitance": mean(rise + fall), "rise_capacitance": mean(rise), "fall_capacitance": mean(fall)}
        cases = energy_trials(cell, pin, slews, loads[0])
        total = sum(weight for weight, _ in cases)
        energies = [sum(weight * energy(measured[trials[at]], watts) for weight, trials in cases) / total for at in range(2 * len(slews))]
        power.append({"pin": pin, "rise": energies[:len(slews)], "fall": energies[len(slews):]})
    leakage = []
    for when, holds in leakage_classes(cell):
        found = [power for state, power in states if holds(dict(zip(cell.inputs, state)))]
        if not found:
            raise CharacteriseError(f"no state meets the leakage condition {when}")
        leakage.append({"when": when, "value": mean(found) / PF})
    return {
        "cell": cell_name, "corner": corner.name, "vdd": vdd, "temp": corner.temp, "area": area,
        "function": cell.function, "inputs": list(cell.inputs), "output": cell.output,
        "slews": [slew / NS for slew in slews], "loads": [load / PF for load in loads],
        "pins": {pin: {key: farads / PF for key, farads in caps.items()} for pin, caps in pins.items()},
        "arcs": [arc | {"delay": scaled(arc["delay"], NS), "transition": scaled(arc["transition"], NS)} for arc in arcs],
        "power": [entry | {edge: scaled(entry[edge], PF) for edge in ("rise", "fall") if edge in entry} for entry in power],
        "leakage": leakage,
        "cell_leakage": mean(list(watts.values())) / PF,
    }


def mean(values):
    if not values:
        raise CharacteriseError("nothing to average")
    return sum(values) / len(values)


def scaled(values, unit):
    if isinstance(values, list):
        return [scaled(value, unit) for value in values]
    return values / unit


def leakage_classes(cell):
    clock, data = cell.clock, cell.data
    return [
        (f"!{clock}", lambda state: not state[clock]),
        (f"{clock}&" + "&".join(f"!{pin}" for pin in data), lambda state: state[clock] and not any(state[pin] for pin in data)),
        (f"{clock}&({'|'.join(data)})", lambda state: state[clock] and any(state[pin] for pin in data)),
    ]


# running

def run_jobs(jobs, cell, cell_name, netlist, ports, runs, workers):
    folders = queue.Queue()
    for worker in range(workers):
        folders.put(worker)

    def one(job):
        worker = folders.get()
        try:
            folder = spice_folder(runs, cell_name, job.corner, worker)
            make = leakage_deck if job.states else transient_deck
            log = run_ngspice(folder, job.name, make(cell, cell_name, job.corner, netlist, ports, job))
            try:
                return evaluate(cell, job, read_log(log, wanted_names(job)))
            except CharacteriseError as error:
                raise CharacteriseError(f"{job.corner.name} {job.name}: {error} (see {folder / job.name}.log)") from None
        finally:
            folders.put(worker)

    # the longest jobs first, so that the workers finish together
    ordered = sorted(jobs, key=lambda job: -(len(job.trials) + len(job.states) / 20))
    found = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(one, job): job for job in ordered}
        for future in as_completed(futures):
            try:
                found[id(futures[future])] = future.result()
            except BaseException:
                pool.shutdown(wait=False, cancel_futures=True)
                raise
    return found


def lef_area(path, cell_name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}") from None
    macro = re.search(rf"(?s)MACRO\s+{re.escape(cell_name)}\b(.*?)END\s+{re.escape(cell_name)}", text)
    size = macro and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro[1])
    if not size:
        raise CharacteriseError(f"{path} gives no SIZE for {cell_name}")
    return round(float(size[1]) * float(size[2]), 6)


def characterise(cell_name, corner_names, workers, runs, netlist, lef):
    if cell_name not in CELLS:
        raise CharacteriseError(f"no characterisation for {cell_name}")
    if workers < 1:
        raise CharacteriseError("--jobs needs at least one worker")
    cell = CELLS[cell_name]
    ports = read_ports(netlist, cell_name)
    check_ports(ports, cell)
    area = lef_area(lef, cell_name)
    corners = [CORNERS[name] for name in corner_names]

    for corner in corners:
        shutil.rmtree(Path(runs) / cell_name / corner.name, ignore_errors=True)
    plans = {corner.name: first_plan(cell, corner) for corner in corners}
    done = run_jobs([job for jobs in plans.values() for job in jobs], cell, cell_name, netlist, ports, runs, workers)
    firsts = {corner.name: {job.name: (job, done[id(job)]) for job in plans[corner.name]} for corner in corners}
    chosen = {corner.name: {} for corner in corners}
    for corner, (group, (_, states)), edge in itertools.product(corners, enumerate(cell.clock_groups()), (1, 0)):
        _, results = firsts[corner.name][f"probe_{cell.clock.lower()}_{EDGES[edge]}_{group}"]
        points = len(results) // len(states)
        delays = [[result["delay"] for result in results[at * points:(at + 1) * points]] for at in range(len(states))]
        chosen[corner.name][group, edge] = slowest(states, delays)

    seconds = {corner.name: second_plan(cell, corner, chosen[corner.name]) for corner in corners}
    done = run_jobs([job for jobs in seconds.values() for job in jobs.values()], cell, cell_name, netlist, ports, runs, workers)
    libraries = {}
    for corner in corners:
        second = {key: (job, done[id(job)]) for key, job in seconds[corner.name].items()}
        libraries[corner.name] = assemble(cell, cell_name, corner, firsts[corner.name], second, chosen[corner.name], area)
    return libraries


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fendo.characterise")
    parser.add_argument("cell")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: tt and ss")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--runs", default=str(ROOT / "build/char"))
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--lef", help="default: cells/CELL/CELL.lef")
    parser.add_argument("--out", default=str(ROOT / "lib"))
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        netlist = args.netlist or ROOT / "build/extracted" / f"{args.cell}.spice"
        lef = args.lef or ROOT / "cells" / args.cell / f"{args.cell}.lef"
        found = characterise(args.cell, args.corner or ["tt", "ss"], args.jobs, args.runs, netlist, lef)
        for results in found.values():
            liberty.render(results, netlist)
        for corner, results in found.items():
            (Path(args.runs) / args.cell / corner / "results.json").write_text(json.dumps(results, indent=1) + "\n")
            path = liberty.write(results, args.out, netlist)
            sides = "; ".join(f"{arc['related']} {EDGES[arc['edge']]} {'alone' if len(arc['side']) == 1 else 'several'}: {' '.join(arc['side'])}"
                              for arc in results["arcs"] if arc["side"])
            print(f"wrote {path} (slowest side states: {sides})")
    except (CharacteriseError, liberty.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterised {args.cell} at {', '.join(found)} in {time.monotonic() - began:.0f} s with {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
