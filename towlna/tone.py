"""Tone amplitude and power from transient waveforms."""

import numpy as np


def tone_amplitude(time, signal, frequency, cycles):
    """Amplitude and phase of the fundamental over the last whole cycles of a record.

    The signal is projected on cos and sin by the trapezoidal rule, which
    copes with the uneven steps of a SPICE transient. The window start is
    placed by linear interpolation. The phase is that of A cos(2 pi f t + phase),
    with t as recorded.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be 1-D records of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("record holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    if not frequency > 0 or int(cycles) != cycles or cycles < 1:
        raise ValueError("frequency must be positive and cycles a positive whole number")

    window = cycles / frequency
    start = time[-1] - window
    # a relative tolerance lets a record of exactly the asked length through
    if start < time[0] - 1e-9 * window:
        raise ValueError(
            f"record spans {time[-1] - time[0]:.4g} s, shorter than {cycles} cycles at {frequency:.4g} Hz"
        )
    start = max(start, time[0])

    inside = time > start
    t = np.concatenate([[start], time[inside]])
    x = np.concatenate([[np.interp(start, time, signal)], signal[inside]])
    phase_angle = 2 * np.pi * frequency * t

    in_phase = 2 / window * np.trapezoid(x * np.cos(phase_angle), t)
    quadrature = 2 / window * np.trapezoid(x * np.sin(phase_angle), t)
    return float(np.hypot(in_phase, quadrature)), float(np.arctan2(-quadrature, in_phase))


def load_power_w(amplitude_v, load_resistance):
    """Power of a sine of peak amplitude amplitude_v across a resistance.

    For a differential load the amplitude is that of the difference
    (out_p - out_n) and the resistance is the differential one (100 ohm).
    """
    return np.asarray(amplitude_v, dtype=float) ** 2 / (2 * float(load_resistance))


def available_power_w(emf_amplitude_v, source_resistance):
    """Available power of a source of peak EMF amplitude and resistance."""
    return np.asarray(emf_amplitude_v, dtype=float) ** 2 / (8 * float(source_resistance))


def emf_amplitude_v(available_power_dbm, source_resistance):
    """Peak EMF that makes a source of this resistance deliver the given available power."""
    return np.sqrt(8 * float(source_resistance) * dbm_to_w(available_power_dbm))


def transducer_gain_db(output_amplitude_v, load_resistance, available_power):
    """Power into the load over the available power of the source, in dB."""
    delivered = load_power_w(output_amplitude_v, load_resistance)
    available = np.asarray(available_power, dtype=float)
    if np.any(delivered <= 0) or np.any(available <= 0):
        raise ValueError("powers must be positive to take a gain in dB")
    return 10 * np.log10(delivered / available)


def dbm_to_w(power_dbm):
    return 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10)


def w_to_dbm(power_w):
    power_w = np.asarray(power_w, dtype=float)
    if np.any(power_w <= 0):
        raise ValueError("power must be positive to express it in dBm")
    return 10 * np.log10(power_w / 1e-3)
