import numpy as np
import pytest
import skrf

from towlna import network


def random_s(ports, count, seed):
    # a passive-looking stack, well away from the singular points of the conversions
    rng = np.random.default_rng(seed)
    s = rng.normal(size=(count, ports, ports)) + 1j * rng.normal(size=(count, ports, ports))
    return 0.3 * s / ports


def test_y_and_z_conversions_match_scikit_rf():
    s = random_s(2, 5, seed=1)
    y = network.s_to_y(s, 50.0)
    z = network.s_to_z(s, 50.0)

    assert np.allclose(y, skrf.network.s2y(s, 50.0))
    assert np.allclose(z, skrf.network.s2z(s, 50.0))
    assert np.allclose(network.y_to_s(y, 50.0), skrf.network.y2s(y, 50.0))
    assert np.allclose(network.z_to_s(z, 50.0), skrf.network.z2s(z, 50.0))
    assert np.allclose(network.y_to_z(y), z)
    assert np.allclose(network.z_to_y(z), y)


def test_reference_impedance_is_used():
    s = random_s(2, 3, seed=2)
    assert np.allclose(network.s_to_y(s, 75.0), skrf.network.s2y(s, 75.0))
    assert np.allclose(network.s_to_z(s, 75.0), skrf.network.s2z(s, 75.0))
    assert not np.allclose(network.s_to_y(s, 75.0), network.s_to_y(s, 50.0))


def test_series_resistor_by_hand():
    # 50 ohm in series between 50 ohm ports: S11 = R / (R + 2 z0) = 1/3, S21 = 2/3
    y = np.array([[1, -1], [-1, 1]]) / 50.0
    s = network.y_to_s(y, 50.0)
    assert np.allclose(s, [[1 / 3, 2 / 3], [2 / 3, 1 / 3]])
    assert np.allclose(network.s_to_y(s, 50.0), y)


def test_single_matrix_and_stack_agree():
    s = random_s(3, 4, seed=3)
    stacked = network.s_to_y(s)
    single = network.s_to_y(s[2])
    assert single.shape == (3, 3)
    assert np.allclose(stacked[2], single)


def test_bad_input_raises():
    with pytest.raises(ValueError):
        network.s_to_y(np.zeros((2, 3)))
    with pytest.raises(ValueError):
        network.s_to_y(np.full((2, 2), np.nan))
    with pytest.raises(ValueError):
        network.s_to_y(np.zeros((2, 2)), z0=0.0)
    with pytest.raises(np.linalg.LinAlgError):
        network.s_to_y(-np.eye(2))


def test_mixed_mode_matches_scikit_rf():
    s4 = random_s(4, 3, seed=4)
    mixed = network.mixed_mode(s4)

    reference = skrf.Network(frequency=skrf.Frequency(1, 3, 3, "GHz"), s=s4, z0=50.0)
    reference.se2gmm(p=2)
    assert np.allclose(reference.z0[0], [100, 100, 25, 25])
    assert np.allclose(mixed["dd"], reference.s[:, :2, :2])
    assert np.allclose(mixed["dc"], reference.s[:, :2, 2:])
    assert np.allclose(mixed["cd"], reference.s[:, 2:, :2])
    assert np.allclose(mixed["cc"], reference.s[:, 2:, 2:])


def test_mixed_mode_of_straight_and_crossed_lines():
    # matched lines 1 to 3 and 2 to 4, then the same with the output pair swapped
    straight = np.zeros((4, 4))
    straight[[2, 0, 3, 1], [0, 2, 1, 3]] = 1
    crossed = np.zeros((4, 4))
    crossed[[3, 0, 2, 1], [0, 3, 1, 2]] = 1

    assert np.allclose(network.mixed_mode(straight)["dd"], [[0, 1], [1, 0]])
    assert np.allclose(network.mixed_mode(straight)["cc"], [[0, 1], [1, 0]])
    assert np.allclose(network.mixed_mode(crossed)["dd"], [[0, -1], [-1, 0]])
    assert np.allclose(network.mixed_mode(crossed)["cc"], [[0, 1], [1, 0]])
    assert np.allclose(network.mixed_mode(crossed)["dc"], 0)


def test_mixed_mode_of_one_sided_line():
    # only in+ reaches out+: half of each mode passes and half converts
    s4 = np.zeros((4, 4))
    s4[2, 0] = s4[0, 2] = 1
    mixed = network.mixed_mode(s4)
    assert mixed["dd"][1, 0] == pytest.approx(0.5)
    assert mixed["cc"][1, 0] == pytest.approx(0.5)
    assert mixed["dc"][1, 0] == pytest.approx(0.5)
    assert mixed["cd"][1, 0] == pytest.approx(0.5)

    # the same from in- with inverted sense: conversion changes sign
    s4 = np.zeros((4, 4))
    s4[2, 1] = s4[1, 2] = 1
    mixed = network.mixed_mode(s4)
    assert mixed["dd"][1, 0] == pytest.approx(-0.5)
    assert mixed["dc"][1, 0] == pytest.approx(0.5)
    assert mixed["cd"][1, 0] == pytest.approx(-0.5)


def test_mixed_mode_needs_four_ports():
    with pytest.raises(ValueError):
        network.mixed_mode(np.zeros((3, 3)))
