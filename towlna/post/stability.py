"""stability bench: least mu from 1 to 300 GHz, both modes, amplifier and each stage,
over the whole sweep and where the amplifier has gain."""

import numpy as np

from towlna.gain import least_mu
from towlna.network import mixed_mode, z_to_s
from towlna.post import BenchError, check_run, figure, run_dir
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


def report(network, modes, frequency, gain):
    worst = np.inf
    for mode in ("dd", "cc"):
        mu, at = least_mu(modes[mode], frequency)
        figure(f"mu_{mode}_{network}", mu, 6)
        figure(f"mu_{mode}_{network}_ghz", at / 1e9, 1)
        worst = min(worst, mu)

        # Below about 40 GHz the pads pin mu near 1 whatever the stages do, so the
        # margin of the neutralized stages is read where the amplifier has gain.
        mu, at = least_mu(modes[mode], frequency, where=gain)
        figure(f"mu_{mode}_{network}_gain", mu, 6)
        figure(f"mu_{mode}_{network}_gain_ghz", at / 1e9, 1)
    # a perfectly symmetric netlist converts nothing, so floor the log at -300 dB
    conversion = max(np.max(np.abs(modes["dc"][:, 1, 0])), 1e-15)
    figure(f"conversion_dc_{network}_db", 20 * np.log10(conversion))
    return worst


def main():
    check_run()
    folder = run_dir()

    amplifier = read_raw(folder / "stability.raw")[0]
    frequency = amplifier.get("frequency").real
    modes = mixed_mode(port_matrix(amplifier, ports=[1, 2, 3, 4]))

    # band where Sdd21 of the amplifier is above 0 dB
    sdd21_db = 20 * np.log10(np.abs(modes["dd"][:, 1, 0]))
    gain = sdd21_db > 0
    if not np.any(gain):
        raise BenchError("Sdd21 of the amplifier is below 0 dB over the whole sweep")
    figure("gain_low_ghz", frequency[gain][0] / 1e9, 1)
    figure("gain_high_ghz", frequency[gain][-1] / 1e9, 1)

    worst = report("amp", modes, frequency, gain)

    stage_frequency, z = driven_impedance(read_raw(folder / "drive.raw"))
    if not np.array_equal(stage_frequency, frequency):
        raise BenchError("the AC runs of the stages and the .sp run of the amplifier differ in frequency")
    for network, nodes in STAGES.items():
        s = z_to_s(z[:, nodes][:, :, nodes])
        worst = min(worst, report(network, mixed_mode(s), frequency, gain))

    figure("mu_min", worst, 6)


if __name__ == "__main__":
    main()
