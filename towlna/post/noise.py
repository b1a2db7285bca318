"""noise bench: noise figure at 122.5 GHz, estimated from .noise."""

from towlna.noise import noise_figure_db
from towlna.post import corner_temperature_k, figure, run_dir
from towlna.spice import read_raw

SOURCE_RESISTANCE = 100.0


def main():
    plot = read_raw(run_dir() / "noise.raw")[0]
    inoise = plot.get("inoise_spectrum").real[0]
    figure("nf_db", noise_figure_db(inoise**2, SOURCE_RESISTANCE, corner_temperature_k()))
    figure("inoise_nv", inoise * 1e9)


if __name__ == "__main__":
    main()
