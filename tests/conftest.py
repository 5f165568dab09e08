# -----------------------------------------------------------------------------
# conftest.py: shared paths and helpers for the pytest suite
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))


def write_wrdata(path, names, columns):
    """Write columns in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f" {value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(script, args, folder):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / script), *args],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


@pytest.fixture(scope="session")
def ngspice_cases(tmp_path_factory):
    """Run the known-answer decks of tests/cases in ngspice; returns the folder of their data files."""
    folder = tmp_path_factory.mktemp("ngspice_cases")
    for deck in ("rc_func.cir", "rc_noise.cir"):
        result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                                capture_output=True, text=True, timeout=300)
        data = folder / deck.replace(".cir", ".dat")
        if result.returncode != 0 or not data.exists():
            pytest.fail(f"ngspice failed on {deck}: {result.stderr[-2000:]}")
    return folder


@pytest.fixture
def uneven_time():
    """Non-uniform time points from 0 to 6 ms, steps of 0.2 to 1.8 us."""
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.2e-6, 1.8e-6, size=6500)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < 6e-3 - 0.1e-6], 6e-3)
