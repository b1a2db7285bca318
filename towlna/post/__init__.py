"""Post scripts of the signoff benches: each reads its run folder and prints figures."""

import os
import re
from pathlib import Path

import numpy as np


RUN_LOG = "run.log"

# ngspice 45 prints these once gmin and source stepping have failed, and then carries on from
# an operating point of a short transient, where a node with no DC path is left wherever it drifted.
_TRANSIENT_OP = re.compile(r"Transient op (started|finished|failed)|Transient operation point")
_ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return Path(folder)


def check_operating_point(log):
    """Raise unless the ngspice log shows an analysis whose operating point converged by itself."""
    log = Path(log)
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the ngspice log {log}: {error}") from None
    if not _ANALYSIS.search(text):
        raise BenchError(f"{log} shows no analysis")
    fallback = [line.strip() for line in text.splitlines() if _TRANSIENT_OP.search(line)]
    if fallback:
        raise BenchError(f"{log}: the operating point fell back to a transient one ({fallback[0]})")


def check_run():
    check_operating_point(run_dir() / RUN_LOG)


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
