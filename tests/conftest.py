"""Shared helpers for the tests: repository paths, sweep writer, CLI runner."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
PYTHON = REPO / "python"
CASES = REPO / "tests" / "cases"

if str(PYTHON) not in sys.path:
    sys.path.insert(0, str(PYTHON))


def write_sweep(path, current, order=None, fmt="%d %.12e\n"):
    """Write `code current` lines for codes in `order` (default ascending)."""
    codes = list(range(len(current))) if order is None else list(order)
    with open(path, "w") as f:
        for k in codes:
            f.write(fmt % (k, current[k]))
    return path


def run_cli(*args):
    """Run `python3 -m haald_lin ARGS` as the benches do; return CompletedProcess."""
    env = dict(os.environ)
    env["PYTHONPATH"] = str(PYTHON) + os.pathsep + env.get("PYTHONPATH", "")
    return subprocess.run([sys.executable, "-m", "haald_lin", *map(str, args)],
                          env=env, capture_output=True, text=True, timeout=60)


@pytest.fixture
def cases():
    return CASES
