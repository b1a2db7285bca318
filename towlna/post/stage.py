"""stage1 and stage2 benches: mu of one drawn stage between its shunt inductors, both modes."""

import numpy as np

from towlna.gain import least_mu
from towlna.network import mixed_mode
from towlna.post import BenchError, check_run, figure, run_dir
from towlna.spice import port_matrix, read_raw


def stage_figures(frequency, s4):
    """Least mu over the sweep and where Sdd21 is above 0 dB, for each mode, with their frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    modes = mixed_mode(s4)
    active = np.abs(modes["dd"][:, 1, 0]) > 1

    # A stage between 50 ohm ports can have no gain at all at a slow corner, and then only
    # the whole sweep is read.
    result = {"gain_points": int(np.count_nonzero(active))}
    for mode in ("dd", "cc"):
        result[f"mu_{mode}"], result[f"mu_{mode}_ghz"] = least_mu(modes[mode], frequency)
        if np.any(active):
            result[f"mu_{mode}_gain"], result[f"mu_{mode}_gain_ghz"] = least_mu(modes[mode], frequency, where=active)
    for key in list(result):
        if key.endswith("_ghz"):
            result[key] /= 1e9
    result["mu_min"] = min(result["mu_dd"], result["mu_cc"])
    return result


def main():
    check_run()
    plot = read_raw(run_dir() / "stage.raw")[0]
    frequency = plot.get("frequency").real
    if frequency[0] > 1.001e9 or frequency[-1] < 0.999 * 300e9:
        raise BenchError(f"the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not 1 to 300 GHz")
    result = stage_figures(frequency, port_matrix(plot, ports=[1, 2, 3, 4]))
    for name, value in result.items():
        figure(name, value, 1 if name.endswith("_ghz") else 6)


if __name__ == "__main__":
    main()
