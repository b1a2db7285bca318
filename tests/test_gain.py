import numpy as np
import pytest

from towlna import gain
from towlna.network import y_to_s, y_to_z


def swap_ports(matrix):
    return np.asarray(matrix)[..., ::-1, ::-1]


# Hybrid-pi at one frequency, common emitter: g_pi = 10 mS, w C_pi = 20 mS,
# w C_mu = 2 mS, gm = 100 mS, g_o = 1 mS.
#   y11 = g_pi + j w (C_pi + C_mu) = 0.01 + j0.022
#   y12 = -j w C_mu = -j0.002
#   y21 = gm - j w C_mu = 0.1 - j0.002
#   y22 = g_o + j w C_mu = 0.001 + j0.002
# U = |y21 - y12|^2 / (4 (g11 g22 - g12 g21)) = 0.1^2 / (4 * 1e-5) = 250
# A = y21 / y12 = 1 + j50
# y12 y21 = -4e-6 - j2e-4, so K = (2 g11 g22 - Re(y12 y21)) / |y12 y21|
#   = (2e-5 + 4e-6) / 2.0004e-4 = 0.119976, and Gmax is the MSG |A| = 50.0100
HYBRID_PI = np.array([[0.01 + 0.022j, -0.002j], [0.1 - 0.002j, 0.001 + 0.002j]])

# A real Y with feedback, stable:
#   U = 0.101^2 / (4 (0.02 * 0.01 - (-0.001)(0.1))) = 0.010201 / 0.0012 = 8.500833
#   A = -100, K = (2 * 2e-4 + 1e-4) / 1e-4 = 5
#   Gmax = |A| (K - sqrt(K^2 - 1)) = 100 (5 - sqrt(24)) = 10.102051
STABLE = np.array([[0.02, -0.001], [0.1, 0.01]])


def test_hybrid_pi_by_hand():
    s = y_to_s(HYBRID_PI)
    assert gain.mason_u(HYBRID_PI) == pytest.approx(250.0)
    assert gain.nonreciprocity(HYBRID_PI) == pytest.approx(1 + 50j)
    assert gain.rollett_k(s) == pytest.approx(0.119976, rel=1e-5)
    assert gain.gmax(s) == pytest.approx(50.0100, rel=1e-5)
    assert gain.u_over_a(HYBRID_PI) == pytest.approx(250 / (1 + 50j))
    assert not gain.inside_parabola(gain.u_over_a(HYBRID_PI))


def test_stable_two_port_by_hand():
    s = y_to_s(STABLE)
    assert gain.mason_u(STABLE) == pytest.approx(8.500833, rel=1e-6)
    assert gain.nonreciprocity(STABLE) == pytest.approx(-100)
    assert gain.rollett_k(s) == pytest.approx(5.0)
    assert gain.gmax(s) == pytest.approx(10.102051, rel=1e-6)
    assert gain.mu_min(s) > 1
    assert gain.inside_parabola(gain.u_over_a(STABLE))


def test_u_is_the_same_from_z():
    for y in (HYBRID_PI, STABLE):
        assert gain.mason_u(y_to_z(y)) == pytest.approx(gain.mason_u(y))


def test_swapped_ports():
    # U and K are the same both ways round, A inverts and the gain collapses
    for y in (HYBRID_PI, STABLE):
        swapped = swap_ports(y)
        assert gain.mason_u(swapped) == pytest.approx(gain.mason_u(y))
        assert gain.nonreciprocity(swapped) == pytest.approx(1 / gain.nonreciprocity(y))
        assert gain.rollett_k(y_to_s(swapped)) == pytest.approx(gain.rollett_k(y_to_s(y)))
    assert gain.gmax(y_to_s(swap_ports(HYBRID_PI))) == pytest.approx(1 / 50.0100, rel=1e-5)
    assert gain.gmax(y_to_s(swap_ports(STABLE))) == pytest.approx(10.102051e-4, rel=1e-6)


def test_matched_bilateral_by_hand():
    # S = [[0, 0.1], [2, 0]]: det = -0.2, K = (1 + 0.04) / 0.4 = 2.6,
    # MAG = 20 (2.6 - 2.4) = 4, and mu = mu' = 1 / 0.2 = 5
    s = np.array([[0, 0.1], [2, 0]])
    assert gain.rollett_k(s) == pytest.approx(2.6)
    assert gain.gmax(s) == pytest.approx(4.0)
    assert gain.mu_load(s) == pytest.approx(5.0)
    assert gain.mu_source(s) == pytest.approx(5.0)
    assert gain.gmax(swap_ports(s)) == pytest.approx(0.01)


def test_potentially_unstable_gives_msg():
    # S = [[0.9, 0.2], [3, 0.8]]: det = 0.12, K = (1 - 0.81 - 0.64 + 0.0144) / 1.2 = -0.363,
    # so Gmax is the MSG 3 / 0.2 = 15, and 0.2 / 3 with the ports swapped
    s = np.array([[0.9, 0.2], [3, 0.8]])
    assert gain.rollett_k(s) == pytest.approx(-0.363)
    assert gain.gmax(s) == pytest.approx(15.0)
    assert gain.gmax(swap_ports(s)) == pytest.approx(0.2 / 3)
    assert gain.mu_min(s) < 1


def test_unilateral_mu_and_gain_by_hand():
    # with s12 = 0, mu = 1 / |s22| and mu' = 1 / |s11|,
    # and Gmax = |s21|^2 / ((1 - |s11|^2)(1 - |s22|^2)) = 4 / (0.75 * 0.9375)
    s = np.array([[0.5, 0], [2, 0.25]])
    assert gain.mu_load(s) == pytest.approx(4.0)
    assert gain.mu_source(s) == pytest.approx(2.0)
    assert gain.gmax(s) == pytest.approx(4 / (0.75 * 0.9375))

    swapped = swap_ports(s)
    assert gain.mu_load(swapped) == pytest.approx(2.0)
    assert gain.mu_source(swapped) == pytest.approx(4.0)
    assert gain.gmax(swapped) == pytest.approx(0.0)


def test_nearly_unilateral_gain_by_hand():
    # s12 = 1e-17 s21, so K = 0.703125 / 8e-17 = 8.8e15 and MAG is the unilateral gain of the
    # case above, 4 / (0.75 * 0.9375) = 5.688889, and 4e-34 / 0.703125 swapped
    s = np.array([[0.5, 2e-17], [2, 0.25]])
    assert gain.rollett_k(s) == pytest.approx(0.703125 / 8e-17)
    assert gain.gmax(s) == pytest.approx(4 / (0.75 * 0.9375), rel=1e-9)
    assert gain.gmax(swap_ports(s)) == pytest.approx(4e-34 / (0.75 * 0.9375), rel=1e-9)

    # the same with phases, s12 = 1e-17 j s21: the unilateral figure is unchanged
    s = np.array([[0.5j, 2e-17j], [-2, -0.25]])
    assert gain.gmax(s) == pytest.approx(4 / (0.75 * 0.9375), rel=1e-9)


def test_gain_at_huge_k_does_not_overflow():
    # |s12 s21| of 1e-300 puts K near 3.5e299, whose square overflows
    s = np.array([[0.5, 1e-300], [1, 0.25]])
    assert gain.gmax(s) == pytest.approx(1 / (0.75 * 0.9375), rel=1e-9)


# S = [[0.5, 0.1], [2, 0]]: det = -0.2,
# mu = 0.75 / (|0 + 0.2 * 0.5| + 0.2) = 2.5, mu' = 1 / (0.5 + 0.2) = 1.428571
LOAD_BETTER = np.array([[0.5, 0.1], [2, 0]])


def test_mu_min_takes_either_term():
    assert gain.mu_load(LOAD_BETTER) == pytest.approx(2.5)
    assert gain.mu_source(LOAD_BETTER) == pytest.approx(1 / 0.7)
    assert gain.mu_min(LOAD_BETTER) == pytest.approx(1 / 0.7)

    source_better = swap_ports(LOAD_BETTER)
    assert gain.mu_load(source_better) == pytest.approx(1 / 0.7)
    assert gain.mu_source(source_better) == pytest.approx(2.5)
    assert gain.mu_min(source_better) == pytest.approx(1 / 0.7)


def test_least_mu_over_frequency_at_either_end():
    matched = np.array([[0, 0.1], [2, 0]])
    unstable = np.array([[0.9, 0.2], [3, 0.8]])
    frequency = np.array([1e9, 2e9, 3e9])
    worst = gain.mu_min(unstable)

    first = np.stack([unstable, matched, LOAD_BETTER])
    assert gain.least_mu(first, frequency) == (pytest.approx(worst), 1e9)

    last = np.stack([matched, LOAD_BETTER, unstable])
    assert gain.least_mu(last, frequency) == (pytest.approx(worst), 3e9)

    with pytest.raises(ValueError):
        gain.least_mu(last, frequency[:2])


def test_least_mu_where_masked():
    matched = np.array([[0, 0.1], [2, 0]])
    unstable = np.array([[0.9, 0.2], [3, 0.8]])
    frequency = np.array([1e9, 2e9, 3e9])
    stack = np.stack([unstable, matched, LOAD_BETTER])

    # the unstable point is left out, so mu' of LOAD_BETTER (1 / 0.7) at 3 GHz is the least
    assert gain.least_mu(stack, frequency, np.array([False, True, True])) == (pytest.approx(1 / 0.7), 3e9)
    assert gain.least_mu(stack, frequency, np.array([False, True, False])) == (pytest.approx(5.0), 2e9)
    assert gain.least_mu(stack, frequency, np.array([True, True, True])) == gain.least_mu(stack, frequency)

    reversed_stack = stack[::-1]
    assert gain.least_mu(reversed_stack, frequency, np.array([True, True, False])) == (pytest.approx(1 / 0.7), 1e9)


def test_least_mu_bad_mask():
    stack = np.stack([LOAD_BETTER, LOAD_BETTER])
    frequency = np.array([1e9, 2e9])
    with pytest.raises(ValueError, match="no frequency"):
        gain.least_mu(stack, frequency, np.array([False, False]))
    with pytest.raises(ValueError):
        gain.least_mu(stack, frequency, np.array([True, False, True]))
    with pytest.raises(ValueError):
        gain.least_mu(stack, frequency, np.array([1, 0]))


def test_stack_gives_one_value_a_matrix():
    stack = np.stack([HYBRID_PI, STABLE])
    assert np.allclose(gain.mason_u(stack), [250.0, 8.500833], rtol=1e-6)
    assert np.allclose(gain.gmax(y_to_s(stack)), [50.0100, 10.102051], rtol=1e-5)


def test_gain_bound():
    assert gain.gain_bound(1.0) == pytest.approx(1.0)
    assert gain.gain_bound(2.0) == pytest.approx(3 + 2 * np.sqrt(2))
    assert gain.gain_bound(1e6) / 4e6 == pytest.approx(1.0, rel=1e-6)
    assert gain.gain_bound(1e6) - 4e6 == pytest.approx(-2.0, abs=1e-3)
    with pytest.raises(ValueError):
        gain.gain_bound(0.5)


def test_bound_sits_at_the_parabola_tip():
    # a two-port with A = -bound has K = 1, and U/A tends to -1/4 as U grows
    for u in (2.0, 10.0, 1e4):
        a = -gain.gain_bound(u)
        assert gain.k_from_u_and_a(u, a) == pytest.approx(1.0)
    assert u / a == pytest.approx(-0.25, rel=1e-4)


def test_parabola_crossings():
    for w in (-0.25, 0.5j, -0.5j):
        assert gain.parabola_margin(w) == pytest.approx(0.0)
    assert gain.inside_parabola(0)
    assert gain.inside_parabola(-0.24)
    assert not gain.inside_parabola(-0.26)
    assert gain.inside_parabola(0.49j)
    assert not gain.inside_parabola(-0.51j)
    # at Re(w) = 2 the boundary is at Im(w) = +-1.5
    assert gain.inside_parabola(2 + 1.45j)
    assert not gain.inside_parabola(2 - 1.55j)


def test_exact_region_agrees_with_k():
    rng = np.random.default_rng(7)
    y = rng.normal(size=(400, 2, 2)) + 1j * rng.normal(size=(400, 2, 2))
    y[..., 0, 0] = abs(y[..., 0, 0].real) + 1j * y[..., 0, 0].imag
    y[..., 1, 1] = abs(y[..., 1, 1].real) + 1j * y[..., 1, 1].imag
    y[..., 1, 0] *= 5
    u = gain.mason_u(y)
    k = gain.rollett_k(y_to_s(y))

    assert np.allclose(gain.k_from_u_and_a(u, gain.nonreciprocity(y)), k)
    assert np.array_equal(gain.inside_parabola(gain.u_over_a(y), u), k > 1)
    assert 50 < np.count_nonzero(k > 1) < 350


def test_complex_mu_by_hand():
    # S = [[0.5j, 0.1], [2, 0.3]]: det = 0.15j - 0.2
    # mu  = 0.75 / (|0.3 - det * (-0.5j)| + 0.2) = 0.75 / (|0.225 - 0.1j| + 0.2) = 1.680780
    # mu' = 0.91 / (|0.5j - det * 0.3| + 0.2) = 0.91 / (|0.06 + 0.455j| + 0.2) = 1.381008
    s = np.array([[0.5j, 0.1], [2, 0.3]])
    assert gain.mu_load(s) == pytest.approx(1.680780, rel=1e-6)
    assert gain.mu_source(s) == pytest.approx(1.381008, rel=1e-6)
    assert gain.mu_load(swap_ports(s)) == pytest.approx(1.381008, rel=1e-6)
    assert gain.mu_source(swap_ports(s)) == pytest.approx(1.680780, rel=1e-6)
