"""Datasheet plots from the benches' run folders: gain and match, noise figure and a test-mode reading.

Run by `make plots`, which first runs the benches and gathers their raw files in one folder.
"""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from towlna.design import kit
from towlna.network import mixed_mode
from towlna.noise import noise_figure_from_plot
from towlna.spice import SpiceOutputError, port_matrix, read_raw

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
TESTMODE_DECK = Path("benches/testmode.sp")
PLOTS = Path("doc/plots")
DIFFERENTIAL_SOURCE = 100.0
CARRIER_GHZ = 122.5

# state of the sequencer from (test_en, test_sel1, test_sel0)
STATES = {0: "OFF", 4: "DET", 7: "REF", 5: "SENSE1", 6: "SENSE2"}


def deck_seconds(path, name):
    """A time parameter of a deck's .param lines, such as tone_on=500n."""
    match = re.search(rf"(?im)^\.param\b.*?\b{name}=([0-9.]+)([munp]?)\b", Path(path).read_text())
    if not match:
        raise SpiceOutputError(f"{path}: no .param {name}")
    return float(match[1]) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match[2].lower()]


def save(figure, name):
    path = PLOTS / name
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def sparam_plot(folder):
    figure, (gain_axis, match_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for corner in CORNERS:
        plot = read_raw(Path(folder) / f"sparam_{corner}.raw")[0]
        frequency = plot.get("frequency").real / 1e9
        sdd = mixed_mode(port_matrix(plot, ports=[1, 2, 3, 4]))["dd"]
        gain_axis.plot(frequency, 20 * np.log10(np.abs(sdd[:, 1, 0])), label=corner)
        match_axis.plot(frequency, 20 * np.log10(np.abs(sdd[:, 0, 0])), label=corner)

    # the specification's limits
    gain_axis.axhline(10, color="grey", linestyle="--", linewidth=1)
    match_axis.plot([121.5, 123.5], [-7, -7], color="grey", linestyle="--", linewidth=1)

    gain_axis.set(xlabel="frequency (GHz)", ylabel="Sdd21 (dB)", title="gain")
    match_axis.set(xlabel="frequency (GHz)", ylabel="Sdd11 (dB)", title="input match")
    for axis in (gain_axis, match_axis):
        axis.grid(alpha=0.3)
        axis.axvline(CARRIER_GHZ, color="grey", linewidth=0.5)
    gain_axis.legend(fontsize=8)
    figure.suptitle("both stages extracted, sparam bench at each corner", fontsize=10)
    figure.tight_layout()
    save(figure, "sparam.png")


def noise_plot(folder):
    temperatures = {name: corner["temp"] + 273.15 for name, corner in kit.corners().items()}
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=80)
    for corner in CORNERS:
        plot = read_raw(Path(folder) / f"noise_{corner}.raw")[0]
        frequency = plot.get("frequency").real / 1e9
        nf = noise_figure_from_plot(plot, DIFFERENTIAL_SOURCE, temperatures[corner])
        axis.plot(frequency, nf, label=corner)

    # the specification's limit and the stretch row at typical
    axis.axhline(9, color="grey", linestyle="--", linewidth=1)
    axis.axhline(7, color="grey", linestyle=":", linewidth=1)
    axis.axvline(CARRIER_GHZ, color="grey", linewidth=0.5)
    axis.set(xlabel="frequency (GHz)", ylabel="NF (dB)",
             title="noise figure, .noise estimate, both stages extracted")
    axis.title.set_fontsize(9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "noise.png")


def testmode_plot(folder, deck=TESTMODE_DECK):
    plot = read_raw(Path(folder) / "testmode_tt.raw")[0]
    time = plot.scale.real * 1e9
    out = plot.get("v(test_out)").real * 1e3
    bits = [plot.get(name).real for name in ("v(xdut.test_en)", "v(xdut.test_sel1)", "v(xdut.test_sel0)")]
    supply = max(float(np.max(bit)) for bit in bits)
    if supply <= 0:
        raise SpiceOutputError(f"{folder}/testmode_tt.raw: the select lines never rise")
    code = sum(weight * (bit > supply / 2) for weight, bit in zip((4, 2, 1), bits))

    figure, (level_axis, select_axis) = plt.subplots(
        2, 1, figsize=(7, 3.8), dpi=80, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    level_axis.plot(time, out, color="C0", linewidth=1)

    # state names over each stretch of one code
    changes = np.flatnonzero(np.diff(code)) + 1
    starts, ends = np.r_[0, changes], np.r_[changes, len(code)]
    for start, end in zip(starts, ends):
        name = STATES.get(int(code[start]), f"code {int(code[start])}")
        middle = (time[start] + time[end - 1]) / 2
        level_axis.axvline(time[start], color="grey", linewidth=0.5)
        level_axis.text(middle, 1.02, name, transform=level_axis.get_xaxis_transform(),
                        ha="center", fontsize=8)

    tone_on = deck_seconds(deck, "tone_on") * 1e9
    window = deck_seconds(deck, "window") * 1e9
    level_axis.axvspan(tone_on, tone_on + window, color="C1", alpha=0.3, label="-30 dBm tone")
    level_axis.set(ylabel="test_out (mV)")
    level_axis.grid(alpha=0.3)
    level_axis.legend(fontsize=8, loc="upper right")

    for offset, (name, bit) in enumerate(zip(("test_en", "test_sel1", "test_sel0"), bits)):
        select_axis.plot(time, bit / supply + 1.3 * (2 - offset), linewidth=1, label=name)
    select_axis.set(xlabel="time (ns)", yticks=[0.5, 1.8, 3.1], yticklabels=["sel0", "sel1", "en"])
    select_axis.tick_params(axis="y", labelsize=8)
    figure.suptitle("one wafer-test reading at tt, testmode bench, both stages extracted", fontsize=10)
    figure.tight_layout()
    save(figure, "testmode.png")


def model_plot(records):
    """Model against transistors at each corner, from the model bench's model.json files."""
    figure, (gain_axis, compression_axis, stage_axis) = plt.subplots(1, 3, figsize=(10, 3.2), dpi=80)
    corners = []
    for index, path in enumerate(records):
        record = json.loads(Path(path).read_text())
        corner = record["corner"]
        corners.append(corner)
        gain = record["gain_db"]
        gain_axis.plot([index - 0.1], [gain["transistors"]], "o", color="C0",
                       label="transistors" if index == 0 else None)
        gain_axis.plot([index + 0.1], [gain["model"]], "s", color="C1",
                       label="model" if index == 0 else None)
        curve = record["model_compression"]
        pin, pout = np.asarray(curve["pin_dbm"]), np.asarray(curve["pout_dbm"])
        compression_axis.plot(pin, pout - pin, label=corner)

        # each stage's forward current against its drive, transistors and the fitted tanh law
        for stage, marker in (("lna_stage1", "o"), ("lna_stage2", "^")):
            stage_curve = record["stage_compression"][stage]
            drive = np.asarray(stage_curve["drive_ma"])
            color = f"C{index}"
            stage_axis.plot(drive, 20 * np.log10(stage_curve["transistors"]), marker, color=color,
                            markersize=3, linestyle="none")
            stage_axis.plot(drive, 20 * np.log10(stage_curve["model"]), color=color, linewidth=0.8,
                            label=corner if stage == "lna_stage1" else None)
    gain_axis.set_xticks(range(len(records)), corners, fontsize=8)
    gain_axis.set(ylabel=f"Sdd21 at {CARRIER_GHZ} GHz (dB)", title="gain, model and transistors")
    compression_axis.set(xlabel="input power (dBm)", ylabel="gain (dB)", title="model compression")
    stage_axis.set(xscale="log", xlabel="linear forward current (mA)", ylabel="compression (dB)",
                   title="stage compression")
    for axis in (gain_axis, compression_axis, stage_axis):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "model.png")


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "model":
        model_plot([Path(arguments[1]) / f"model_{corner}.json" for corner in CORNERS])
        return
    if len(arguments) != 1:
        raise SystemExit("usage: python -m towlna.design.plots FOLDER | model FOLDER")
    folder = arguments[0]
    sparam_plot(folder)
    noise_plot(folder)
    testmode_plot(folder)


if __name__ == "__main__":
    main(sys.argv[1:])
