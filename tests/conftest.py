import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


def built(path):
    """A file that `make cells` builds; a test that needs it fails when it is missing."""
    full = BUILD / path
    if not full.is_file():
        pytest.fail(f"{full} is not built; run make cells first")
    return full


def planted(fault, folder):
    """Copies into folder the files that tests/faults/FAULT.patch edits, applies the patch there and
    returns the copies; the project itself is left alone."""
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    if not patch.is_file():
        pytest.fail(f"{patch} is missing")
    text = patch.read_text()
    if not text.lower().startswith("deliberate test bug"):
        pytest.fail(f"{patch} does not begin by saying that it is a deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("patch is not on the PATH")
    targets = re.findall(r"^\+\+\+ b/(\S+)", text, re.MULTILINE)
    if not targets:
        pytest.fail(f"{patch} edits no file")
    for target in targets:
        (folder / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, folder / target)
    applied = subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "--no-backup-if-mismatch", "-d", str(folder),
                              "-i", str(patch)], capture_output=True, text=True)
    if applied.returncode != 0:
        pytest.fail(f"{patch} does not apply: {applied.stdout[-1000:]}{applied.stderr[-1000:]}")
    return [folder / target for target in targets]


MISSES = Path(__file__).resolve().parent / "misses.txt"


def listed_misses(path=MISSES):
    """Test ids that fail for a known reason, each with its reason, from tests/misses.txt."""
    if not path.is_file():
        return {}
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise pytest.UsageError(f"{path}:{number}: a miss needs a test id and a reason")
        misses[words[0]] = words[1].strip()
    return misses


def pytest_collection_modifyitems(config, items):
    # A listed miss still runs. It is reported as expected to fail, and it fails the run once it
    # passes, so that its line is taken out of the list.
    misses = listed_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason=misses[item.nodeid]))
