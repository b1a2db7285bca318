"""noise bench: noise figure at 122.5 GHz, estimated from .noise."""

from towlna.noise import noise_figure_from_plot
from towlna.post import BenchError, check_run, corner_temperature_k, figure, run_dir
from towlna.spice import read_raw

SOURCE_RESISTANCE = 100.0


def main():
    check_run()
    plot = read_raw(run_dir() / "noise.raw")[0]
    if plot.points != 1:
        raise BenchError(f"noise run has {plot.points} points, expected one at 122.5 GHz")
    nf = noise_figure_from_plot(plot, SOURCE_RESISTANCE, corner_temperature_k())
    figure("nf_db", float(nf[0]))


if __name__ == "__main__":
    main()
