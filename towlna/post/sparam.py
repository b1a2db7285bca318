"""sparam bench: differential gain at 122.5 GHz and worst input match in band."""

import numpy as np

from towlna.network import mixed_mode
from towlna.post import figure, index_of, run_dir
from towlna.spice import port_matrix, read_raw

CARRIER = 122.5e9
BAND = (121.5e9, 123.5e9)


def db(x):
    return 20 * np.log10(np.abs(x))


def main():
    plot = read_raw(run_dir() / "sparam.raw")[0]
    frequency = plot.get("frequency").real
    modes = mixed_mode(port_matrix(plot, ports=[1, 2, 3, 4]))
    sdd, scc = modes["dd"], modes["cc"]

    carrier = index_of(frequency, CARRIER)
    low, high = index_of(frequency, BAND[0]), index_of(frequency, BAND[1])
    band = slice(low, high + 1)

    figure("gain_db", db(sdd[carrier, 1, 0]))
    figure("s11_db", np.max(db(sdd[band, 0, 0])))
    figure("s22_db", np.max(db(sdd[band, 1, 1])))
    figure("reverse_db", db(sdd[carrier, 0, 1]))
    figure("gain_cc_db", db(scc[carrier, 1, 0]))
    figure("conversion_dc_db", db(modes["dc"][carrier, 1, 0]))


if __name__ == "__main__":
    main()
