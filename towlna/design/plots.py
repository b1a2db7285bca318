"""Datasheet plot of Sdd21 and Sdd11 against frequency at each locked corner.

Run by `make plots`, which first runs the sparam bench at each corner and keeps its raw file.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from towlna.network import mixed_mode
from towlna.spice import port_matrix, read_raw

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
PLOT = Path("doc/plots/sparam.png")


def main(folder):
    figure, (gain_axis, match_axis) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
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
        axis.axvline(122.5, color="grey", linewidth=0.5)
    gain_axis.legend(fontsize=8)
    figure.suptitle("towlna with both stages extracted, sparam bench at each corner (make plots)", fontsize=10)
    figure.tight_layout()
    figure.savefig(PLOT)
    print(f"wrote {PLOT}")


if __name__ == "__main__":
    main(sys.argv[1])
