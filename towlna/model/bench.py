"""model bench: block runs at the corner, the model composed from them, and the model
against the whole amplifier's transistors at 122.5 GHz."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from towlna.compression import input_p1db_dbm
from towlna.model import decks
from towlna.model.fit import (BLOCK_KEYS, DIFFERENTIAL_Z0, differential_y, forward_compression, model_card,
                              model_parameters, port_noise, saturation_current, step_phasors,
                              tanh_ratio)
from towlna.network import mixed_mode
from towlna.noise import noise_figure_from_plot
from towlna.post import BenchError, check_operating_point, corner_temperature_k, figure
from towlna.spice import SpiceOutputError, port_matrix, read_plot
from towlna.tone import load_power_w, w_to_dbm

CARRIER = decks.CARRIER
OSDI = Path("build/models/towlna.osdi")
SOURCE = Path("models/towlna.va")

# lines of an ngspice log that void its run
_FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small"
                      r"|no such command|unable to open|undefined parameter|too (few|many) parameters",
                      re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def simulate(folder, name, deck):
    """Run one deck in folder with ngspice; any error in its log raises."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if _FAILURE.search(line)]
    if done.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {path}: {reason}")
    check_operating_point(log)


def db(value):
    return float(20 * np.log10(np.abs(value)))


def sdd(plot):
    """Differential Sdd at the one frequency of a 4-port run."""
    if plot.points != 1:
        raise SpiceOutputError(f"{plot.source}: {plot.points} points, one expected at the carrier")
    return mixed_mode(port_matrix(plot, ports=[1, 2, 3, 4]))["dd"][0]


def block_admittances(folder):
    blocks = {}
    for cell in decks.BLOCK_NODES:
        plot = read_plot(folder / f"{cell}.raw")
        if plot.points != 1:
            raise SpiceOutputError(f"{plot.source}: {plot.points} points, one expected at the carrier")
        blocks[cell] = differential_y(port_matrix(plot))[0]
    return blocks


def stage_noise(folder, blocks):
    """Port noise of each stage from the plain noise run and the one with shunt capacitances."""
    shunt = 1 / DIFFERENTIAL_Z0 + 2j * np.pi * CARRIER * decks.NOISE_SHUNT
    terminations = {"": np.eye(2) / DIFFERENTIAL_Z0, "_shunt": np.eye(2) * shunt}
    noise = {}
    for cell, tag in decks.STAGES.items():
        runs = []
        for suffix, termination in terminations.items():
            densities = {}
            for port in ("in", "out"):
                plot = read_plot(folder / f"{tag}_{port}_noise{suffix}.raw")
                if plot.types.get("onoise_spectrum") != "voltage-density":
                    raise SpiceOutputError(f"{plot.source}: onoise_spectrum is not a voltage density")
                densities[port] = float(plot.get("onoise_spectrum").real[0]) ** 2
            runs.append((termination, densities["in"], densities["out"]))
        noise[cell] = port_noise(blocks[cell], runs)
    return noise


def stage_saturation(folder, blocks, curves=None):
    plot = read_plot(folder / "compression.raw")
    time = plot.get("time").real
    ends = decks.step_ends(len(decks.STEP_DBM), decks.STEP_CYCLES)
    cycles = decks.STEP_CYCLES // 2

    def phasors(plus, minus):
        return step_phasors(time, (plot.get(plus) - plot.get(minus)).real, CARRIER, ends, cycles)

    saturation = {}
    for cell, tag in decks.STAGES.items():
        v1 = phasors(f"v({tag}bp)", f"v({tag}bn)")
        v2 = phasors(f"v({tag}cp)", f"v({tag}cn)")
        # the current into the output port is the load's, reversed
        i2 = -phasors(f"v(t_{tag}cp)", f"v(t_{tag}cn)") / DIFFERENTIAL_Z0
        drive, ratio = forward_compression(blocks[cell], v1, v2, i2)
        saturation[cell] = saturation_current(drive, ratio)
        if curves is not None:
            curves[cell] = {"drive_ma": (drive * 1e3).tolist(), "transistors": ratio.tolist(),
                            "model": tanh_ratio(drive / saturation[cell]).tolist()}
    return saturation


def model_compression(folder):
    """Input and output power of each step of the model's stepped tone."""
    plot = read_plot(folder / "model_compression.raw")
    time = plot.get("time").real
    output = (plot.get("v(rfout_p)") - plot.get("v(rfout_n)")).real
    ends = decks.step_ends(len(decks.MODEL_STEP_DBM), decks.MODEL_STEP_CYCLES)
    amplitude = np.abs(step_phasors(time, output, CARRIER, ends, decks.MODEL_STEP_CYCLES // 2))
    pin = np.array(decks.MODEL_STEP_DBM, dtype=float)
    pout = w_to_dbm(load_power_w(amplitude, DIFFERENTIAL_Z0))
    return pin, pout


def main():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    corner = environment("SIGNOFF_CORNER")
    root = Path.cwd()
    osdi = (root / OSDI).resolve()
    if not osdi.is_file():
        raise BenchError(f"{OSDI} is missing; make model compiles it")
    if (root / SOURCE).stat().st_mtime > osdi.stat().st_mtime:
        raise BenchError(f"{OSDI} is older than {SOURCE}; make model compiles it again")

    # block runs
    for cell in decks.BLOCK_NODES:
        simulate(folder, cell, decks.block_deck(cell, header, netlist))
    simulate(folder, "noise", decks.noise_deck(header, netlist))
    simulate(folder, "noise_shunt", decks.noise_deck(header, netlist, decks.NOISE_SHUNT))
    simulate(folder, "compression", decks.compression_deck(header, netlist))

    # model parameters
    blocks = block_admittances(folder)
    stage_curves = {}
    parameters = model_parameters({cell: blocks[cell] for cell in BLOCK_KEYS}, blocks["det"],
                                  stage_noise(folder, blocks), stage_saturation(folder, blocks, stage_curves),
                                  CARRIER)
    card = model_card("towlna_corner", parameters)
    (folder / "model.card").write_text(card)

    # the model, and the transistors of the whole amplifier
    simulate(folder, "model_sparam", decks.model_sparam_deck(header, osdi, card))
    simulate(folder, "model_noise", decks.model_noise_deck(header, osdi, card))
    simulate(folder, "model_compression", decks.model_compression_deck(header, osdi, card))
    top = root / "circuits/towlna_analog.spice"
    simulate(folder, "amplifier", decks.amplifier_deck(header, netlist, top))
    simulate(folder, "amplifier_noise", decks.amplifier_noise_deck(header, netlist, top))

    model = sdd(read_plot(folder / "model_sparam.raw"))
    transistors = sdd(read_plot(folder / "amplifier.raw"))
    temperature = corner_temperature_k()
    nf = noise_figure_from_plot(read_plot(folder / "model_noise.raw"), DIFFERENTIAL_Z0, temperature)[0]
    transistor_nf = noise_figure_from_plot(read_plot(folder / "amplifier_noise.raw"), DIFFERENTIAL_Z0, temperature)[0]
    pin, pout = model_compression(folder)
    tone_gain = float(np.mean(pout[:3] - pin[:3]))

    figure("gain_error_db", abs(db(model[1, 0]) - db(transistors[1, 0])))
    figure("ip1db_dbm", input_p1db_dbm(pin, pout))
    figure("model_gain_db", db(model[1, 0]))
    figure("transistor_gain_db", db(transistors[1, 0]))
    figure("model_s11_db", db(model[0, 0]))
    figure("transistor_s11_db", db(transistors[0, 0]))
    figure("model_nf_db", float(nf))
    figure("transistor_nf_db", float(transistor_nf))
    figure("model_tone_gain_db", tone_gain)
    figure("stage1_isat_ma", parameters["s1_isat"] * 1e3)
    figure("stage2_isat_ma", parameters["s2_isat"] * 1e3)

    record = {
        "corner": corner,
        "frequency_hz": CARRIER,
        "gain_db": {"model": db(model[1, 0]), "transistors": db(transistors[1, 0])},
        "s11_db": {"model": db(model[0, 0]), "transistors": db(transistors[0, 0])},
        "nf_db": {"model": float(nf), "transistors": float(transistor_nf)},
        "model_compression": {"pin_dbm": pin.tolist(), "pout_dbm": pout.tolist()},
        "stage_compression": stage_curves,
        "parameters": parameters,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceOutputError, ValueError, OSError, subprocess.SubprocessError,
            np.linalg.LinAlgError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
