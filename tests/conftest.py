# ============================================================================
# conftest.py        shared helpers for the tools tests
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(TOOLS))
sys.path.insert(0, str(TOOLS / "tables"))


def write_columns(path, names, columns):
    """Write a file the way ngspice wrdata does with wr_vecnames set."""
    data = np.column_stack(columns)
    lines = [" " + " ".join(f"{name:<15s}" for name in names)]
    for row in data:
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


class PostRun:
    def __init__(self, result):
        self.returncode = result.returncode
        self.stdout = result.stdout
        self.stderr = result.stderr

    def figures(self):
        values = {}
        for line in self.stdout.splitlines():
            name, _, value = line.partition(" = ")
            values[name] = float(value)
        return values


@pytest.fixture
def run_post(tmp_path):
    """Run tools/post_NAME.py from the project root with SIGNOFF_DIR set."""
    def run(script, *arguments, folder=tmp_path):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        result = subprocess.run(
            [sys.executable, str(TOOLS / script), *map(str, arguments)],
            cwd=ROOT, env=environment, capture_output=True, text=True,
            timeout=60)
        return PostRun(result)
    return run


def assert_failed(run):
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.strip() != ""
