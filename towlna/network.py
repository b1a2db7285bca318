"""Network parameter conversion: S, Y and Z, and mixed-mode S of a differential two-port.

Matrices are numpy arrays of shape (..., n, n), usually with a leading
frequency axis, and every function works on one matrix or on a stack.
S parameters refer to one real impedance z0, equal at every port.
"""

import numpy as np


def _matrices(array, name="matrix"):
    array = np.asarray(array, dtype=complex)
    if array.ndim < 2 or array.shape[-1] != array.shape[-2]:
        raise ValueError(f"{name} must have shape (..., n, n), got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a NaN or an infinite value")
    return array


def _reference(z0):
    z0 = float(z0)
    if not np.isfinite(z0) or z0 <= 0:
        raise ValueError(f"reference impedance must be a positive real number, got {z0}")
    return z0


def _identity(array):
    return np.broadcast_to(np.eye(array.shape[-1]), array.shape)


def _checked(result, name):
    # a near-singular solve returns huge or NaN entries instead of raising
    if not np.all(np.isfinite(result)):
        raise np.linalg.LinAlgError(f"{name} is singular at some frequency")
    return result


def s_to_y(s, z0=50.0):
    """Y = (I - S)(I + S)^-1 / z0."""
    s = _matrices(s, "S")
    unit = _identity(s)
    return _checked(np.linalg.solve(unit + s, unit - s) / _reference(z0), "I + S")


def y_to_s(y, z0=50.0):
    """S = (I - z0 Y)(I + z0 Y)^-1."""
    y = _matrices(y, "Y")
    unit = _identity(y)
    normalised = _reference(z0) * y
    return _checked(np.linalg.solve(unit + normalised, unit - normalised), "I + z0 Y")


def s_to_z(s, z0=50.0):
    """Z = z0 (I - S)^-1 (I + S)."""
    s = _matrices(s, "S")
    unit = _identity(s)
    return _checked(_reference(z0) * np.linalg.solve(unit - s, unit + s), "I - S")


def z_to_s(z, z0=50.0):
    """S = (Z / z0 - I)(Z / z0 + I)^-1."""
    z = _matrices(z, "Z")
    unit = _identity(z)
    normalised = z / _reference(z0)
    return _checked(np.linalg.solve(normalised + unit, normalised - unit), "Z / z0 + I")


def y_to_z(y):
    """Z = Y^-1."""
    return _checked(np.linalg.inv(_matrices(y, "Y")), "Y")


def z_to_y(z):
    """Y = Z^-1."""
    return _checked(np.linalg.inv(_matrices(z, "Z")), "Z")


# single-ended ports (in+, in-, out+, out-) onto modes (d1, d2, c1, c2)
_MODES = np.array([
    [1, -1, 0, 0],
    [0, 0, 1, -1],
    [1, 1, 0, 0],
    [0, 0, 1, 1],
]) / np.sqrt(2)


def mixed_mode(s4):
    """Mixed-mode S of a differential two-port from its single-ended 4-port S.

    The single-ended ports are numbered 1 input +, 2 input -, 3 output +,
    4 output -, each referred to the same z0 (50 ohm on our benches). The
    differential wave of a pair is (a+ - a-)/sqrt(2) and the common wave
    (a+ + a-)/sqrt(2), so the differential mode is referred to 2 z0 (100 ohm)
    and the common mode to z0 / 2 (25 ohm). This is the usual convention of
    Bockelman and Eisenstadt, and the one of scikit-rf's se2gmm.

    Returns a dict of 2x2 stacks: 'dd' and 'cc' for the pure modes, 'dc' for
    the differential response to a common-mode drive and 'cd' for the
    common-mode response to a differential drive.
    """
    s4 = _matrices(s4, "S")
    if s4.shape[-1] != 4:
        raise ValueError(f"mixed_mode needs a 4-port, got {s4.shape[-1]} ports")
    modal = _MODES @ s4 @ _MODES.T
    return {
        "dd": modal[..., :2, :2],
        "dc": modal[..., :2, 2:],
        "cd": modal[..., 2:, :2],
        "cc": modal[..., 2:, 2:],
    }
