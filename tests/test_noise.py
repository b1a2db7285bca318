import dataclasses

import numpy as np
import pytest

from towlna import noise, spice
from towlna.spice import SpiceOutputError

KT0_50 = 4 * noise.BOLTZMANN * 290.0 * 50.0


def test_source_alone_is_0_db():
    assert noise.noise_figure_db(KT0_50, 50.0, 290.0) == pytest.approx(0.0, abs=1e-9)


def test_twice_the_source_noise_is_3_db():
    assert noise.noise_figure_db(2 * KT0_50, 50.0, 290.0) == pytest.approx(10 * np.log10(2))


def test_source_noise_at_its_own_temperature_is_removed():
    # 400 K source with an amplifier adding 4 k T0 R: F = 2
    source = 4 * noise.BOLTZMANN * 400.0 * 50.0
    assert noise.noise_figure_db(source + KT0_50, 50.0, 400.0) == pytest.approx(10 * np.log10(2))


def test_noise_below_the_source_fails():
    with pytest.raises(ValueError):
        noise.noise_figure_db(0.5 * KT0_50, 50.0, 290.0)
    with pytest.raises(ValueError):
        noise.noise_figure_db(KT0_50, 50.0, 400.0)
    with pytest.raises(ValueError):
        noise.noise_figure_db(np.nan, 50.0, 290.0)


# The decks behind these cases are in tests/cases/noise.cir. A matched tee pad of
# 6.02 dB (loss L = 4) at temperature T, with a noiseless load and amplifier, has
# F = 1 + (L - 1) T / T0: 4 (6.02 dB) at 290 K and 1 + 3 * 400 / 290 (7.108 dB) at 400 K.

def test_pad_at_t0_has_nf_equal_to_its_loss(cases):
    plot = spice.read_plot(cases / "noise_pad.raw")
    assert np.allclose(noise.noise_figure_from_plot(plot, 50.0, 290.0), 10 * np.log10(4), atol=1e-4)


def test_pad_when_hot(cases):
    plot = spice.read_plot(cases / "noise_pad_hot.raw")
    expected = 10 * np.log10(1 + 3 * 400 / 290)
    assert np.allclose(noise.noise_figure_from_plot(plot, 50.0, 400.0), expected, atol=1e-4)


def test_squared_spectrum_gives_the_same(cases):
    plot = spice.read_plot(cases / "noise_pad_squared.raw")
    assert plot.types["inoise_spectrum"] == "voltage^2-density"
    assert np.allclose(noise.noise_figure_from_plot(plot, 50.0, 290.0), 10 * np.log10(4), atol=1e-4)


def test_source_alone_in_ngspice(cases):
    plot = spice.read_plot(cases / "noise_source.raw")
    assert np.allclose(noise.noise_figure_from_plot(plot, 50.0, 290.0), 0.0, atol=1e-4)


def test_spectrum_of_unknown_kind_fails(cases):
    plot = spice.read_plot(cases / "noise_pad.raw")
    relabelled = dataclasses.replace(plot, types={**plot.types, "inoise_spectrum": "current-density"})
    with pytest.raises(SpiceOutputError):
        noise.noise_figure_from_plot(relabelled, 50.0, 290.0)
