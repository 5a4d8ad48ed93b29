# Shared test fixtures

import os
import re
import subprocess
import sys
from pathlib import Path

# Keep BLAS to one thread, since the test machine is shared with simulation runs.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "measure"
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\S+ = \S+$", re.MULTILINE)

sys.path.insert(0, str(MEASURE))


def nonuniform_time(stop, count, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (stop / time[-1])


def write_wrdata(path, time, columns):
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    np.savetxt(path, table, fmt="% .12e", header=" ".join(names), comments="")
    return path


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in FIGURE.findall(stdout)}


def run_script(name, *arguments):
    return subprocess.run([sys.executable, str(MEASURE / name), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def script():
    return run_script


@pytest.fixture(scope="session")
def parse_figures():
    return figures


@pytest.fixture(scope="session")
def wrdata():
    return write_wrdata


@pytest.fixture(scope="session")
def timebase():
    return nonuniform_time
