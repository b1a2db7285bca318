"""Kit corners, deck headers and ngspice runs for the design scripts."""

import os
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "towlna.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

# two ngspice processes at a time, one thread each
PARALLEL_RUNS = 2

# cap_cmim: area and perimeter capacitance of the kit model
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_EDGE_F_PER_UM = 40e-18
MIM_AREA_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


def corners():
    """The locked corners, as dicts with every kit section named."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    result = {}
    for corner in table["corner"]:
        typical = "typ" if corner["process"] == "tt" else None
        result[corner["name"]] = {
            "name": corner["name"],
            "process": corner["process"],
            "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"]),
            "res": corner.get("res", typical),
            "cap": corner.get("cap", typical),
            "hbt": corner.get("hbt", typical),
        }
    for name, corner in result.items():
        if None in corner.values():
            raise ValueError(f"corner {name} leaves a kit section open")
    return result


def crossed(corner, cap, hbt):
    """A corner with its MIM and HBT sections replaced."""
    result = dict(corner)
    result.update(cap=cap, hbt=hbt, name=f"{corner['name']}_cap_{cap}_hbt_{hbt}")
    return result


def header(corner):
    return "\n".join([
        f".lib cornerHBT.lib hbt_{corner['hbt']}",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".lib cornerRES.lib res_{corner['res']}",
        f".lib cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ])


def mim_capacitance(side_um, cap_section="typ"):
    """Capacitance of a square cap_cmim of the given side."""
    area = MIM_AREA_F_PER_UM2 * MIM_AREA_FACTOR[cap_section] * side_um**2
    return area + MIM_EDGE_F_PER_UM * 4 * side_um


def mim_side(capacitance, cap_section="typ"):
    """Side of the square cap_cmim that gives a capacitance."""
    a = MIM_AREA_F_PER_UM2 * MIM_AREA_FACTOR[cap_section]
    b = 4 * MIM_EDGE_F_PER_UM
    return (-b + np.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


def nmos_junctions(width_um, fingers):
    """ad, as, pd, ps (in um and um^2) of an even-finger NMOS with shared drains.

    Same layout rule as the kit subcircuit uses when it computes them itself.
    """
    if fingers % 2:
        raise ValueError("shared drains need an even finger count")
    finger = max(width_um / fingers, 0.15)
    z1, z2 = 0.34, 0.38
    area_d = finger * z2 / 2 * fingers
    area_s = finger * (2 * z1 + max(0, (fingers - 2) / 2) * z2)
    perim_d = (finger + z2) * fingers
    perim_s = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2)
    return area_d, area_s, perim_d, perim_s


def run_deck(folder, deck, outputs):
    """Run one deck in batch mode and return the paths of its output files.

    Raises if ngspice fails or an expected output is missing or empty.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                               capture_output=True, text=True, timeout=600)
    log = completed.stdout + completed.stderr
    (folder / "run.log").write_text(log)
    problems = [line for line in log.splitlines()
                if line.lower().startswith(("error", "fatal")) or "singular matrix" in line.lower()
                or "timestep too small" in line.lower()]
    if completed.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed in {folder}: {problems[:3] or completed.returncode}")
    paths = [folder / name for name in outputs]
    for path in paths:
        if not path.exists() or path.stat().st_size == 0:
            raise RuntimeError(f"ngspice wrote no {path}")
    return paths


def run_decks(jobs):
    """Run (folder, deck, outputs) jobs, two at a time, in order of the list."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(run_deck, *job) for job in jobs]
        return [future.result() for future in futures]
