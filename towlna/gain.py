"""Gain and stability figures of a two-port, and the U/A gain plane.

Every function takes one 2x2 matrix or a stack of shape (..., 2, 2) and
returns one value per matrix. Gains are linear power ratios.

The gain plane follows New Circuit Techniques Enabling Millimeter-Wave and
Terahertz Transceivers in Nanoscale Silicon, Chapter 2. The equations of
that text were lost in our copy, so the relations below were derived again
from the definitions of U, A and K, and are written out where they are used.
"""

import numpy as np


def _two_ports(array, name):
    array = np.asarray(array, dtype=complex)
    if array.ndim < 2 or array.shape[-2:] != (2, 2):
        raise ValueError(f"{name} must have shape (..., 2, 2), got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a NaN or an infinite value")
    return array


def _entries(array):
    return array[..., 0, 0], array[..., 0, 1], array[..., 1, 0], array[..., 1, 1]


def _defined(value, name):
    if np.any(np.isnan(value)):
        raise ValueError(f"{name} is undefined at some frequency")
    return value


def mason_u(y):
    """Mason's unilateral gain U from Y.

    U = |y21 - y12|^2 / (4 (g11 g22 - g12 g21)), with g = Re(y). The same
    expression holds for Z (and for h and g parameters), since U is
    invariant under lossless reciprocal embedding, but not for S.
    """
    y11, y12, y21, y22 = _entries(_two_ports(y, "Y"))
    numerator = np.abs(y21 - y12) ** 2
    denominator = 4 * (y11.real * y22.real - y12.real * y21.real)
    with np.errstate(divide="ignore", invalid="ignore"):
        return _defined(numerator / denominator, "U")


def nonreciprocity(y):
    """A = y21 / y12."""
    _, y12, y21, _ = _entries(_two_ports(y, "Y"))
    if np.any(y12 == 0):
        raise ValueError("y12 is zero at some frequency, so A is unbounded")
    return y21 / y12


def u_over_a(y):
    """The gain-plane coordinate U/A = U y12 / y21 (zero for a unilateral two-port)."""
    y = _two_ports(y, "Y")
    _, y12, y21, _ = _entries(y)
    if np.any(y21 == 0):
        raise ValueError("y21 is zero at some frequency, so U/A is unbounded")
    return mason_u(y) * y12 / y21


def rollett_k(s):
    """Rollett's K = (1 - |s11|^2 - |s22|^2 + |det S|^2) / (2 |s12 s21|)."""
    s11, s12, s21, s22 = _entries(_two_ports(s, "S"))
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        return _defined(numerator / (2 * np.abs(s12 * s21)), "K")


def _edwards_sinsky(s, name):
    s11, s12, s21, s22 = _entries(s)
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
    return _defined(mu, name)


def mu_load(s):
    """Edwards and Sinsky's mu, the distance from the centre of the Smith
    chart to the nearest unstable load.

    mu = (1 - |s11|^2) / (|s22 - det(S) conj(s11)| + |s12 s21|)
    """
    return _edwards_sinsky(_two_ports(s, "S"), "mu")


def mu_source(s):
    """Edwards and Sinsky's mu', the same distance to the nearest unstable source.

    mu' = (1 - |s22|^2) / (|s11 - det(S) conj(s22)| + |s12 s21|), which is mu
    of the two-port with its ports exchanged.
    """
    return _edwards_sinsky(_two_ports(s, "S")[..., ::-1, ::-1], "mu'")


def mu_min(s):
    """The lesser of mu and mu' at each frequency. The two-port is
    unconditionally stable exactly where this is above 1."""
    return np.minimum(mu_load(s), mu_source(s))


def least_mu(s, frequency, where=None):
    """The least of mu and mu' over a sweep, and the frequency where it occurs.

    With a boolean mask in where, only the selected frequencies count (for
    example those where the amplifier has gain).
    """
    frequency = np.asarray(frequency, dtype=float)
    worst = mu_min(s)
    if worst.ndim != 1 or worst.shape != frequency.shape or worst.size == 0:
        raise ValueError(f"need one 2x2 matrix a frequency, got {worst.shape} for {frequency.shape}")
    if where is not None:
        where = np.asarray(where)
        if where.dtype != bool or where.shape != frequency.shape:
            raise ValueError(f"where must be a boolean mask of shape {frequency.shape}")
        if not np.any(where):
            raise ValueError("where selects no frequency")
        worst = np.where(where, worst, np.inf)
    index = int(np.argmin(worst))
    return float(worst[index]), float(frequency[index])


def gmax(s):
    """Maximum available gain where K >= 1, maximum stable gain |s21/s12| elsewhere.

    MAG = |s21/s12| / (K + sqrt(K^2 - 1)), the same as |s21/s12| (K -
    sqrt(K^2 - 1)) but without its cancellation for a nearly unilateral
    two-port, where K is huge. Only K is tested here, so where
    K >= 1 but |det S| > 1 the value is still the MAG expression although
    the two-port is not unconditionally stable (mu_min tells). A unilateral
    two-port (s12 = 0) gets |s21|^2 / ((1 - |s11|^2)(1 - |s22|^2)).
    """
    s11, s12, s21, s22 = _entries(_two_ports(s, "S"))
    delta = s11 * s22 - s12 * s21
    product = np.abs(s12 * s21)
    unilateral = product == 0
    product = np.where(unilateral, 1.0, product)

    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * product)
    stable_gain = np.abs(s21) / np.where(unilateral, 1.0, np.abs(s12))
    # K (1 + sqrt(1 - 1/K^2)) rather than K + sqrt(K^2 - 1), so that K^2 cannot overflow
    with np.errstate(all="ignore"):
        root = np.sqrt(np.maximum(1 - 1 / k**2, 0))
        available = stable_gain / (k * (1 + root))
    bilateral_gain = np.where(k >= 1, available, stable_gain)

    with np.errstate(divide="ignore", invalid="ignore"):
        unilateral_gain = np.abs(s21) ** 2 / ((1 - np.abs(s11) ** 2) * (1 - np.abs(s22) ** 2))
    return _defined(np.where(unilateral, unilateral_gain, bilateral_gain), "Gmax")


def k_from_u_and_a(u, a):
    """Rollett's K of a two-port with Mason's U and nonreciprocity A.

    With g = Re(y) and y21 = A y12, the identity 2 g11 g22 = K |y12 y21| +
    Re(y12 y21) turns the denominator of U into 2 |y12|^2 (K |A| - Re A), so
    U = |A - 1|^2 / (2 (K |A| - Re A)) and K = (Re A + |A - 1|^2 / (2 U)) / |A|.
    """
    u = np.asarray(u, dtype=float)
    a = np.asarray(a, dtype=complex)
    return (a.real + np.abs(a - 1) ** 2 / (2 * u)) / np.abs(a)


def gain_bound(u):
    """The highest Gmax of any two-port with this U that still has K >= 1.

    At K = 1 the gain is Gmax = |A|. Putting K = 1 and A = -|A| (the best
    phase) into K = (Re A + |A - 1|^2 / (2 U)) / |A| gives
    |A|^2 - (4U - 2)|A| + 1 = 0, whose larger root is
    2U - 1 + 2 sqrt(U (U - 1)). It tends to 4U - 2 for large U.
    """
    u = np.asarray(u, dtype=float)
    if np.any(~np.isfinite(u)) or np.any(u < 1):
        raise ValueError("the gain bound needs a finite U of at least 1")
    return 2 * u - 1 + 2 * np.sqrt(u * (u - 1))


def parabola_margin(w):
    """Re(w) - Im(w)^2 + 1/4 for w = U/A: positive inside the stability
    parabola, zero on it.

    Dividing K > 1, that is Re A + |A - 1|^2 / (2U) > |A|, by |A|^2 / (2U)
    gives 2 Re(w) + |1 - w/U|^2 > 2 |w| exactly. For |A| >> 1 the middle
    term is 1, and squaring 1 + 2 Re(w) > 2 |w| leaves
    Re(w) > Im(w)^2 - 1/4, a parabola through -1/4 on the real axis and
    +-j/2 on the imaginary axis.
    """
    w = np.asarray(w, dtype=complex)
    return w.real - w.imag**2 + 0.25


def inside_parabola(w, u=None):
    """True where w = U/A lies inside the stability region (K > 1).

    Without u the parabola of the |A| >> 1 approximation is used. With u
    the exact condition 2 Re(w) + |1 - w/U|^2 > 2 |w| is tested, which
    bends towards the parabola as U grows.
    """
    w = np.asarray(w, dtype=complex)
    if u is None:
        return parabola_margin(w) > 0
    u = np.asarray(u, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        exact = 2 * w.real + np.abs(1 - w / u) ** 2 - 2 * np.abs(w) > 0
    return exact & (u > 0)
