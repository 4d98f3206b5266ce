import os
import re
import subprocess
from pathlib import Path

SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# any of these in a log fails the run, whatever figures follow it
FAILURE = re.compile(r"(?im)^.*(?:\berror\b|\bfailed\b|\bfatal\b|timestep too small|simulation\(s\) aborted|"
                     r"no simulations run|no such command|unable to open|could not find|singular matrix).*$")
MEASURE = re.compile(r"(?i)^\s*(?:error: measure\s+(\S+)|meas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed\b)")
ABORTED = re.compile(r"(?i)timestep too small|simulation\(s\) aborted")
TRANSIENT = re.compile(r"(?i)^\s*tran\s")
END = re.compile(r"(?m)^\s*transient(\d+)_end\s*=\s*(\S+)\s*$")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?i)([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?s?")

# print keeps six or seven digits, so an end that matches its stop may read a little under it
END_TOLERANCE = 1e-5


class SpiceError(Exception):
    pass


def seconds(word):
    match = NUMBER.fullmatch(word)
    if not match:
        raise SpiceError(f"cannot read the time {word!r}")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def with_ends(deck):
    """The deck with the last time point of each transient printed after it, and the stop of each."""
    lines, stops = [], []
    control = False
    for line in deck.splitlines():
        lines.append(line)
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif control and TRANSIENT.match(line):
            words = line.split()
            if len(words) < 3:
                raise SpiceError(f"a transient without a stop time: {line.strip()}")
            name = f"transient{len(stops)}_end"
            stops.append(seconds(words[2]))
            lines += [f"let {name} = vecmax(time)", f"print {name}"]
    return "\n".join(lines) + "\n", stops


def spiceinit(folder, kit):
    """The kit's .spiceinit in the run folder, held to one thread."""
    source = Path(kit) / SPICEINIT
    if not source.is_file():
        raise SpiceError(f"no ngspice set-up of the kit under PDK_ROOT={kit}: {source} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(source.read_text() + "\nset num_threads=1\n")


def run(folder, stem, deck, kit, timeout):
    """Runs STEM.sp in the folder and returns its log once check has passed it."""
    folder = Path(folder)
    text, stops = with_ends(deck)
    (folder / f"{stem}.sp").write_text(text)
    log = folder / f"{stem}.log"
    log.unlink(missing_ok=True)
    environment = os.environ | {"PDK_ROOT": str(kit), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{stem}: ngspice did not finish within {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    return check(log, done.returncode, stops)


def check(log, status, stops):
    """The text of an ngspice log, which fails on a non-zero exit, an error or failed measure, or a
    transient that stopped short of its stop time or printed no end."""
    try:
        text = Path(log).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"cannot read the ngspice log {log}: {error}") from None

    failures = [line.strip() for line in FAILURE.findall(text)]
    aborted = [line for line in failures if ABORTED.search(line)]
    measures = [name for line in failures if (match := MEASURE.match(line)) for name in match.groups() if name]
    said = (aborted[0][:160] if aborted else f"measure {measures[0]} failed" if measures
            else failures[0][:160] if failures else "")
    if status != 0:
        raise SpiceError(f"{log}: ngspice exit code {status}" + (f" ({said})" if said else ""))
    if said:
        raise SpiceError(f"{log}: {said}")

    ends = END.findall(text)
    if [int(number) for number, _ in ends] != list(range(len(stops))):
        raise SpiceError(f"{log}: {len(ends)} transient ends printed for {len(stops)} transients")
    for (number, word), stop in zip(ends, stops):
        try:
            end = float(word)
        except ValueError:
            raise SpiceError(f"{log}: transient {number} ends at {word!r}, not a number") from None
        if not end >= stop * (1 - END_TOLERANCE):
            raise SpiceError(f"{log}: transient {number} stopped at {end:.6g} s, short of its stop at {stop:.6g} s")
    return text
