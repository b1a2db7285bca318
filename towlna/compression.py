"""Input 1 dB compression point from a power sweep."""

import numpy as np


def input_p1db_dbm(pin_dbm, pout_dbm, small_signal_points=3):
    """Input power where the gain has fallen 1 dB below its small-signal value.

    The small-signal gain is the mean gain of the lowest small_signal_points
    powers, so the sweep must start well below compression. The first
    crossing of the 1 dB drop is interpolated linearly in input power.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    if pin_dbm.ndim != 1 or pin_dbm.shape != pout_dbm.shape:
        raise ValueError("input and output power must be 1-D sweeps of equal length")
    if pin_dbm.size <= small_signal_points or small_signal_points < 1:
        raise ValueError(f"need more than {small_signal_points} points, got {pin_dbm.size}")
    if not (np.all(np.isfinite(pin_dbm)) and np.all(np.isfinite(pout_dbm))):
        raise ValueError("power sweep holds NaN or infinite values")
    if np.any(np.diff(pin_dbm) <= 0):
        raise ValueError("input power must rise strictly along the sweep")

    gain = pout_dbm - pin_dbm
    drop = gain[:small_signal_points].mean() - gain
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        raise ValueError(f"gain never falls by 1 dB (at most {drop.max():.3f} dB) up to {pin_dbm[-1]} dBm")

    after = beyond[0]
    if after < small_signal_points:
        raise ValueError("gain is already 1 dB down within the small-signal points")
    before = after - 1
    fraction = (1.0 - drop[before]) / (drop[after] - drop[before])
    return float(pin_dbm[before] + fraction * (pin_dbm[after] - pin_dbm[before]))
