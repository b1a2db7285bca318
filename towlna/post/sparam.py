"""sparam bench: differential gain at 122.5 GHz, worst input match in band, and mode conversion."""

import numpy as np

from towlna.network import mixed_mode
from towlna.post import check_run, figure, index_of, run_dir
from towlna.spice import port_matrix, read_raw

CARRIER = 122.5e9
BAND = (121.5e9, 123.5e9)

# A netlist whose halves are exact images converts nothing, so the conversion is floored at
# -300 dB, far below any mismatch or drawn asymmetry, and the margin stays a finite number.
CONVERSION_FLOOR = 1e-15


def db(x):
    return 20 * np.log10(np.abs(x))


def sparam_figures(frequency, s4):
    frequency = np.asarray(frequency, dtype=float)
    modes = mixed_mode(s4)
    sdd, scc = modes["dd"], modes["cc"]

    carrier = index_of(frequency, CARRIER)
    low, high = index_of(frequency, BAND[0]), index_of(frequency, BAND[1])
    band = slice(low, high + 1)

    # Sdc21 is the differential output for a common-mode input, Scd21 the reverse
    dc = db(max(abs(modes["dc"][carrier, 1, 0]), CONVERSION_FLOOR))
    cd = db(max(abs(modes["cd"][carrier, 1, 0]), CONVERSION_FLOOR))
    gain = db(sdd[carrier, 1, 0])

    return {
        "gain_db": gain,
        "s11_db": np.max(db(sdd[band, 0, 0])),
        "s22_db": np.max(db(sdd[band, 1, 1])),
        "reverse_db": db(sdd[carrier, 0, 1]),
        "gain_cc_db": db(scc[carrier, 1, 0]),
        "conversion_dc_db": dc,
        "conversion_cd_db": cd,
        "conversion_margin_db": gain - max(dc, cd),
    }


def main():
    check_run()
    plot = read_raw(run_dir() / "sparam.raw")[0]
    frequency = plot.get("frequency").real
    for name, value in sparam_figures(frequency, port_matrix(plot, ports=[1, 2, 3, 4])).items():
        figure(name, value)


if __name__ == "__main__":
    main()
