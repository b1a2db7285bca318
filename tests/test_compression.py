import numpy as np
import pytest

from towlna.compression import input_p1db_dbm
from towlna.tone import dbm_to_w, load_power_w, tone_amplitude, w_to_dbm

PIN = np.arange(-40.0, 0.01, 0.25)


def cubic_sweep(a1, a3, resistance=50.0):
    # y = a1 x - a3 x^3 has the fundamental (a1 - 3/4 a3 A^2) A
    amplitude = np.sqrt(2 * resistance * dbm_to_w(PIN))
    output = (a1 - 0.75 * a3 * amplitude**2) * amplitude
    return w_to_dbm(load_power_w(output, resistance))


def test_cubic_by_hand():
    # 1 dB down where 3/4 (a3/a1) A^2 = 1 - 10^(-1/20). With A = 0.1 V on 50 ohm
    # the input power is 0.01 / 100 W, which is -10 dBm.
    a1 = 10.0
    a3 = a1 * (1 - 10 ** (-1 / 20)) / (0.75 * 0.1**2)
    assert input_p1db_dbm(PIN, cubic_sweep(a1, a3)) == pytest.approx(-10.0, abs=0.02)
    assert input_p1db_dbm(PIN, cubic_sweep(a1, 2 * a3)) == pytest.approx(-10.0 - 3.0103, abs=0.02)


def test_rapp_limiter_by_hand():
    # A / (1 + (A / Asat)^4)^(1/4) is 1 dB down at (A / Asat)^4 = 10^(2/10) - 1
    saturation = 0.2
    amplitude = np.sqrt(100 * dbm_to_w(PIN))
    output = 3 * amplitude / (1 + (amplitude / saturation) ** 4) ** 0.25
    expected = w_to_dbm(load_power_w(saturation * (10**0.2 - 1) ** 0.25, 50.0))
    assert input_p1db_dbm(PIN, w_to_dbm(load_power_w(output, 50.0))) == pytest.approx(expected, abs=0.02)


def test_first_crossing_is_taken():
    # compresses by 1 dB at -20 dBm and again at -10 dBm after a recovery
    drop = np.interp(PIN, [-40, -30, -20, -15, -10, 0], [0, 0, 1, 0, 1, 2])
    assert input_p1db_dbm(PIN, PIN + 15 - drop) == pytest.approx(-20.0, abs=1e-9)
    drop = np.interp(PIN, [-40, -30, -20, -15, -10, 0], [0, 0, 0.9, 0.5, 1, 2])
    assert input_p1db_dbm(PIN, PIN + 15 - drop) == pytest.approx(-10.0, abs=1e-9)


def test_bad_sweeps_fail():
    linear = PIN + 20
    with pytest.raises(ValueError, match="never"):
        input_p1db_dbm(PIN, linear)
    with pytest.raises(ValueError, match="rise"):
        input_p1db_dbm(PIN[::-1], linear[::-1])
    with pytest.raises(ValueError):
        input_p1db_dbm(PIN, np.where(PIN > -5, np.nan, linear))
    with pytest.raises(ValueError):
        input_p1db_dbm(PIN[:3], linear[:3])
    with pytest.raises(ValueError):
        input_p1db_dbm(PIN, linear[:-1])


def test_cubic_through_transients():
    # the same cubic run through tone_amplitude on an uneven grid, one record a power
    rng = np.random.default_rng(5)
    frequency = 1e9
    a1 = 10.0
    a3 = a1 * (1 - 10 ** (-1 / 20)) / (0.75 * 0.1**2)
    time = np.cumsum(rng.uniform(0.5, 1.5, size=1200)) * 5e-12
    sweep = np.arange(-40.0, -4.9, 0.5)

    output = []
    for power in sweep:
        amplitude = np.sqrt(100 * dbm_to_w(power))
        x = amplitude * np.sin(2 * np.pi * frequency * time)
        measured, _ = tone_amplitude(time, a1 * x - a3 * x**3, frequency, cycles=4)
        output.append(w_to_dbm(load_power_w(measured, 50.0)))
    assert input_p1db_dbm(sweep, np.array(output)) == pytest.approx(-10.0, abs=0.05)
