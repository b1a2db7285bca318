import numpy as np
import pytest

from towlna import spice, tone

FREQUENCY = 2e9


def uneven_time(points, seed):
    rng = np.random.default_rng(seed)
    return np.concatenate([[0.0], np.cumsum(rng.uniform(0.2, 1.8, size=points))]) * 2.5e-12


def test_amplitude_and_phase_on_uneven_grid():
    time = uneven_time(2000, seed=11)
    signal = 0.3 + 1.5 * np.cos(2 * np.pi * FREQUENCY * time + 0.7)
    amplitude, phase = tone.tone_amplitude(time, signal, FREQUENCY, cycles=5)
    assert amplitude == pytest.approx(1.5, rel=1e-3)
    assert phase == pytest.approx(0.7, abs=1e-3)


def test_sign_and_sine():
    time = uneven_time(2000, seed=12)
    inverted = -1.5 * np.cos(2 * np.pi * FREQUENCY * time + 0.7)
    amplitude, phase = tone.tone_amplitude(time, inverted, FREQUENCY, cycles=5)
    assert amplitude == pytest.approx(1.5, rel=1e-3)
    assert phase == pytest.approx(0.7 - np.pi, abs=1e-3)

    _, phase = tone.tone_amplitude(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, cycles=5)
    assert phase == pytest.approx(-np.pi / 2, abs=1e-3)


def test_only_the_last_cycles_count():
    # the amplitude doubles halfway, and the window sits in the second half
    time = uneven_time(2000, seed=13)
    envelope = np.where(time < time[-1] / 2, 1.0, 2.0)
    signal = envelope * np.cos(2 * np.pi * FREQUENCY * time)
    amplitude, _ = tone.tone_amplitude(time, signal, FREQUENCY, cycles=3)
    assert amplitude == pytest.approx(2.0, rel=1e-3)


def test_short_record_fails():
    time = np.linspace(0, 2.5 / FREQUENCY, 200)
    signal = np.cos(2 * np.pi * FREQUENCY * time)
    assert tone.tone_amplitude(time, signal, FREQUENCY, cycles=2)[0] == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(ValueError, match="shorter"):
        tone.tone_amplitude(time, signal, FREQUENCY, cycles=3)
    with pytest.raises(ValueError):
        tone.tone_amplitude(time[::-1], signal, FREQUENCY, cycles=1)
    with pytest.raises(ValueError):
        tone.tone_amplitude(time, np.where(time > 1e-9, np.nan, signal), FREQUENCY, cycles=1)


def test_ngspice_low_pass(cases):
    # 1 V at 1 GHz through an RC with w R C = 1: 1/sqrt(2) and 45 degrees behind the sine
    plot = spice.read_plot(cases / "tone.raw")
    amplitude, phase = tone.tone_amplitude(plot.get("time"), plot.get("v(out)"), 1e9, cycles=2)
    assert amplitude == pytest.approx(1 / np.sqrt(2), rel=5e-3)
    assert phase == pytest.approx(-3 * np.pi / 4, abs=5e-3)


def test_powers_by_hand():
    # 1 V EMF behind 50 ohm has 1 / (8 * 50) W = 2.5 mW available
    assert tone.available_power_w(1.0, 50.0) == pytest.approx(2.5e-3)
    # 1 V peak across 100 ohm differential is 5 mW
    assert tone.load_power_w(1.0, 100.0) == pytest.approx(5e-3)
    # -30 dBm from 100 ohm needs sqrt(8 * 100 * 1e-6) V of EMF
    assert tone.emf_amplitude_v(-30.0, 100.0) == pytest.approx(np.sqrt(8e-4))
    assert tone.w_to_dbm(tone.dbm_to_w(-30.0)) == pytest.approx(-30.0)


def test_transducer_gain_by_hand():
    # a matched load sees half the EMF, which is 0 dB
    available = tone.available_power_w(0.2, 100.0)
    assert tone.transducer_gain_db(0.1, 100.0, available) == pytest.approx(0.0, abs=1e-12)
    assert tone.transducer_gain_db(1.0, 100.0, available) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        tone.transducer_gain_db(0.0, 100.0, available)
