import os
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
