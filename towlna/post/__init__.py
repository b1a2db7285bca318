"""Post scripts of the signoff benches: each reads its run folder and prints figures."""

import os
from pathlib import Path

import numpy as np


class BenchError(RuntimeError):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return Path(folder)


def corner_temperature_k():
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise BenchError("SIGNOFF_TEMP is not set")
    return float(temp) + 273.15


def index_of(frequency, target, tolerance=1e-6):
    """Index of the grid point at target; the bench must put a point there."""
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > tolerance * target:
        raise BenchError(f"no frequency point at {target:g} Hz")
    return index


def figure(name, value, digits=4):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a number ({value})")
    print(f"{name} = {value:.{digits}f}")
