"""tran bench: tone gain of the whole circuit in transient, beside its AC gain."""

import numpy as np

from towlna.post import check_run, figure, run_dir
from towlna.spice import read_raw
from towlna.tone import tone_amplitude

CARRIER = 122.5e9
CYCLES = 100


def main():
    check_run()
    plot = read_raw(run_dir() / "tran.raw")[0]
    time = plot.get("time").real
    output = plot.get("v(rfout_p)").real - plot.get("v(rfout_n)").real
    source = plot.get("v(src_p)").real - plot.get("v(src_n)").real

    out_amplitude = tone_amplitude(time, output, CARRIER, CYCLES)[0]
    emf_amplitude = tone_amplitude(time, source, CARRIER, CYCLES)[0]

    # 100 ohm load and 100 ohm source: G = (A_out^2 / 2R) / (A_emf^2 / 8R)
    gain = 4 * out_amplitude**2 / emf_amplitude**2
    figure("gain_db", 10 * np.log10(gain))
    figure("out_mv", out_amplitude * 1e3)


if __name__ == "__main__":
    main()
