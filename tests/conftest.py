import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
os.environ["PDK"] = "ihp-sg13g2"


def needs(*commands):
    missing = [c for c in commands if shutil.which(c) is None]
    # A missing tool fails the test: CI installs every tool that the tests use.
    if missing:
        pytest.fail(f"not on PATH: {' '.join(missing)}")
