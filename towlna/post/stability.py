"""stability bench: least mu from 1 to 300 GHz, both modes, amplifier and each stage."""

import numpy as np

from towlna.gain import least_mu
from towlna.network import mixed_mode
from towlna.post import figure, run_dir
from towlna.spice import port_matrix, read_raw

NETWORKS = {"amp": [1, 2, 3, 4], "stage1": [5, 6, 7, 8], "stage2": [9, 10, 11, 12]}


def main():
    plot = read_raw(run_dir() / "stability.raw")[0]
    frequency = plot.get("frequency").real

    worst = np.inf
    for network, ports in NETWORKS.items():
        modes = mixed_mode(port_matrix(plot, ports=ports))
        for mode in ("dd", "cc"):
            mu, at = least_mu(modes[mode], frequency)
            figure(f"mu_{mode}_{network}", mu)
            figure(f"mu_{mode}_{network}_ghz", at / 1e9, 1)
            worst = min(worst, mu)
        # a perfectly symmetric netlist converts nothing, so floor the log at -300 dB
        conversion = max(np.max(np.abs(modes["dc"][:, 1, 0])), 1e-15)
        figure(f"conversion_dc_{network}_db", 20 * np.log10(conversion))

    figure("mu_min", worst)


if __name__ == "__main__":
    main()
