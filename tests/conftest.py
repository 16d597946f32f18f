# ==============================================================================
# conftest.py    Shared fixtures for the script tests
# ==============================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

FIGURE = re.compile(r"\s*[A-Za-z_]\w*\s*=")


def bit_output(bits, delay=20e-9, high=1.8, edge=2e-9, start=2e-6, rate=2e6):
    """OUT corners of a bit pattern, mid-rail at each bit boundary plus delay."""
    level = 0.0
    corners = [(0.0, level)]
    for index, bit in enumerate(bits):
        target = high if bit else 0.0
        if target != level:
            middle = start + index / rate + delay
            corners += [(middle - edge / 2, level), (middle + edge / 2, target)]
            level = target
    return corners + [(start + (len(bits) + 1) / rate, level)]


def rows(text):
    """Cells of every reST list-table in text, one list a row, headers included."""
    found = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            found.append([line[7:]])
        elif line.startswith("     - "):
            found[-1].append(line[7:])
    return found


@dataclass
class Result:
    code: int
    stdout: str
    stderr: str

    @property
    def figures(self):
        """{name: value} of stdout, which must hold nothing but figure lines."""
        figures = {}
        for line in self.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return figures

    def failed(self):
        """True for a clean failure: non-zero exit, one line on stderr, and no figure anywhere."""
        lines = (self.stdout + self.stderr).splitlines()
        return (self.code != 0 and len(self.stderr.strip().splitlines()) == 1
                and not any(FIGURE.match(line) for line in lines))


@pytest.fixture
def script():
    """Run a script from the project root, as the sign-off tool does."""
    def run(name, *arguments):
        done = subprocess.run([sys.executable, f"scripts/{name}", *map(str, arguments)], cwd=ROOT,
                              env=os.environ | {"OPENBLAS_NUM_THREADS": "1"}, capture_output=True, text=True, timeout=60)
        return Result(done.returncode, done.stdout, done.stderr)
    return run


@pytest.fixture
def wrdata(tmp_path):
    """Write a wrdata file and return its path.

    Columns map a name to a number (held), to (time, value) corners of a
    piecewise-linear signal, or to an array on an explicit time column. Without
    a time column the samples fall on the union of every corner.
    """
    def write(columns, name="waves.txt"):
        corners = {key: np.array(value, dtype=float) for key, value in columns.items() if np.ndim(value) == 2}
        assert all(np.all(np.diff(points[:, 0]) >= 0) for points in corners.values()), "corners out of time order"
        time = columns.get("time")
        if time is None:
            time = np.unique(np.concatenate([points[:, 0] for points in corners.values()]))
        table = {"time": np.asarray(time, dtype=float)}
        for key, value in columns.items():
            if key in corners:
                table[key] = np.interp(table["time"], corners[key][:, 0], corners[key][:, 1])
            elif key != "time":
                table[key] = np.broadcast_to(np.asarray(value, dtype=float), table["time"].shape)
        rows = np.column_stack(list(table.values()))
        lines = [" " + " ".join(f"{key:<15}" for key in table)]
        lines += [" ".join(f"{value: .8e}" for value in row) + " " for row in rows]
        path = tmp_path / name
        path.write_text("\n".join(lines) + "\n")
        return path
    return write
