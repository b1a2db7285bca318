"""stability bench: least mu from 1 to 300 GHz, both modes, amplifier and each stage."""

import numpy as np

from towlna.gain import least_mu
from towlna.network import mixed_mode, z_to_s
from towlna.post import BenchError, figure, run_dir
from towlna.spice import port_matrix, read_raw

DRIVEN = ["b1p", "b1n", "c1p", "c1n", "b2p", "b2n", "c2p", "c2n"]
STAGES = {"stage1": [0, 1, 2, 3], "stage2": [4, 5, 6, 7]}


def driven_impedance(plots):
    """Impedance matrix of the driven nodes: column k is the node voltages for 1 A into node k."""
    if len(plots) != len(DRIVEN):
        raise BenchError(f"expected {len(DRIVEN)} AC runs, found {len(plots)}")
    frequency = plots[0].get("frequency").real
    z = np.zeros((len(frequency), len(DRIVEN), len(DRIVEN)), dtype=complex)
    for column, plot in enumerate(plots):
        if not np.array_equal(plot.get("frequency").real, frequency):
            raise BenchError("AC runs of the stages differ in frequency")
        for row, node in enumerate(DRIVEN):
            z[:, row, column] = plot.get(f"v(copy_{node})")
    return frequency, z


def report(network, modes, frequency):
    worst = np.inf
    for mode in ("dd", "cc"):
        mu, at = least_mu(modes[mode], frequency)
        figure(f"mu_{mode}_{network}", mu, 6)
        figure(f"mu_{mode}_{network}_ghz", at / 1e9, 1)
        worst = min(worst, mu)
    # a perfectly symmetric netlist converts nothing, so floor the log at -300 dB
    conversion = max(np.max(np.abs(modes["dc"][:, 1, 0])), 1e-15)
    figure(f"conversion_dc_{network}_db", 20 * np.log10(conversion))
    return worst


def main():
    folder = run_dir()

    amplifier = read_raw(folder / "stability.raw")[0]
    worst = report("amp", mixed_mode(port_matrix(amplifier, ports=[1, 2, 3, 4])),
                   amplifier.get("frequency").real)

    frequency, z = driven_impedance(read_raw(folder / "drive.raw"))
    for network, nodes in STAGES.items():
        s = z_to_s(z[:, nodes][:, :, nodes])
        worst = min(worst, report(network, mixed_mode(s), frequency))

    figure("mu_min", worst, 6)


if __name__ == "__main__":
    main()
