import re
from pathlib import Path

import numpy as np
import pytest

from towlna.model import decks
from towlna.model.fit import (differential_y, forward_compression, model_card, model_parameters, port_noise,
                              saturation_current, step_phasors, tanh_ratio)
from towlna.network import y_to_s

MODEL = Path(__file__).parent.parent / "models" / "towlna.va"


def single_ended(y4):
    return y_to_s(np.asarray(y4, dtype=complex), 50.0)


def amplifier_y4(gm=20e-3, feedback=1e-4):
    """A differential transconductor, in+ and in- on ports 1 and 2, out+ and out- on 3 and 4."""
    g_in, g_out = 2e-3, 1e-3
    y = np.diag([g_in, g_in, g_out, g_out]).astype(complex)
    for (out, inp, value) in ((2, 0, gm), (3, 1, gm), (0, 2, -feedback), (1, 3, -feedback)):
        y[out, inp] += value
    return y


def test_series_resistors_by_hand():
    # 100 ohm in each leg is 200 ohm between the differential ports
    g = 1 / 100
    y4 = g * np.array([[1, 0, -1, 0], [0, 1, 0, -1], [-1, 0, 1, 0], [0, -1, 0, 1]])
    assert differential_y(single_ended(y4)) == pytest.approx(np.array([[1, -1], [-1, 1]]) / 200, abs=1e-12)


def test_differential_one_port_by_hand():
    # 250 ohm across the pair, plus 1 kohm from each side to ground, which the differential mode halves
    y2 = np.array([[1 / 250 + 1e-3, -1 / 250], [-1 / 250, 1 / 250 + 1e-3]])
    assert differential_y(single_ended(y2))[0, 0] == pytest.approx(1 / 250 + 0.5e-3, abs=1e-12)


def test_transconductor_by_hand():
    # each half turns half the differential voltage into the current of a half
    y = differential_y(single_ended(amplifier_y4()))
    assert y[1, 0] == pytest.approx(10e-3, abs=1e-12)
    assert y[0, 1] == pytest.approx(-0.5e-4, abs=1e-12)
    assert y[0, 0] == pytest.approx(1e-3, abs=1e-12)


def test_swapped_ports_swap_the_transfer():
    forward = differential_y(single_ended(amplifier_y4()))
    order = [2, 3, 0, 1]
    swapped = differential_y(single_ended(amplifier_y4()[np.ix_(order, order)]))
    assert swapped[1, 0] == pytest.approx(forward[0, 1], abs=1e-12)
    assert abs(swapped[1, 0] - forward[1, 0]) > 1e-3


STAGE_Y = np.array([[1e-3 + 8e-3j, -2e-4], [15e-3 - 3e-3j, 5e-4 + 7e-3j]])
PLAIN = np.eye(2) / 100
SHUNTED = np.eye(2) * (1 / 100 + 10e-3j)


def noise_runs(first, second, correlation, terminations=(PLAIN, SHUNTED)):
    noise = np.array([[first, correlation], [np.conj(correlation), second]])
    runs = []
    for termination in terminations:
        z = np.linalg.inv(STAGE_Y + termination)
        densities = [float(np.real(z[row] @ noise @ np.conj(z[row]))) for row in range(2)]
        runs.append((termination, *densities))
    return runs


def test_port_noise_by_hand():
    first, second, correlation = 5e-23, 5e-22, -3e-23 + 1.2e-22j
    found = port_noise(STAGE_Y, noise_runs(first, second, correlation))
    assert found[:2] == pytest.approx((first, second), rel=1e-6)
    assert found[2] == pytest.approx(correlation, rel=1e-6)


def test_port_noise_swapped_ports():
    # the densities read across the wrong ports make no physical stage
    runs = [(termination, output, input) for termination, input, output in noise_runs(5e-23, 5e-22, 1e-22j)]
    with pytest.raises(ValueError):
        port_noise(STAGE_Y, runs)


def test_port_noise_needs_both_ports_turned():
    # a shunt at the input alone gives no new sight of the correlation
    terminations = (PLAIN, np.diag([1 / 100 + 10e-3j, 1 / 100]))
    with pytest.raises(ValueError, match="tell"):
        port_noise(STAGE_Y, noise_runs(5e-23, 5e-22, 1e-22j, terminations))


def test_port_noise_one_run_raises():
    with pytest.raises(ValueError, match="two noise runs"):
        port_noise(STAGE_Y, noise_runs(5e-23, 5e-22, 1e-22j)[:1])


def test_tanh_ratio_limits():
    assert tanh_ratio([0.0, 1e-3])[1] == pytest.approx(1.0, abs=1e-6)
    # far beyond saturation tanh is a square wave, whose fundamental is 4/pi
    assert tanh_ratio(200.0)[0] == pytest.approx(4 / (np.pi * 200), rel=1e-3)


def test_saturation_current_recovered():
    drive = 2e-3 * np.array([0.05, 0.2, 0.5, 0.8, 1.2, 2.0, 3.5])
    ratio = tanh_ratio(drive / 2e-3)
    assert saturation_current(drive, ratio) == pytest.approx(2e-3, rel=1e-4)


def test_saturation_needs_compression():
    drive = np.array([1e-5, 2e-5, 4e-5])
    with pytest.raises(ValueError, match="compression"):
        saturation_current(drive, np.ones(3))


def tone_record(amplitudes, frequency=122.5e9, cycles=8, points=80):
    """A sine that rises in steps, each step's rise starting on a whole cycle, as the bench's sources."""
    period = 1 / frequency
    time = np.arange(len(amplitudes) * cycles * points + 1) * period / points
    signal = np.zeros_like(time)
    previous = 0.0
    for index, amplitude in enumerate(amplitudes):
        start = index * cycles * period
        signal += np.where(time >= start, (amplitude - previous) * np.sin(2 * np.pi * frequency * (time - start)), 0)
        previous = amplitude
    ends = [(index + 1) * cycles * period for index in range(len(amplitudes))]
    return time, signal, ends


def test_step_phasors_by_hand():
    time, signal, ends = tone_record([0.01, 0.1, 0.5])
    phasors = step_phasors(time, signal, 122.5e9, ends, 4)
    assert np.abs(phasors) == pytest.approx([0.01, 0.1, 0.5], rel=1e-3)
    assert np.angle(phasors) == pytest.approx([-np.pi / 2] * 3, abs=1e-3)


def test_truncated_record_raises():
    time, signal, ends = tone_record([0.01, 0.1, 0.5])
    cut = time < 0.8 * time[-1]
    with pytest.raises(ValueError, match="ends"):
        step_phasors(time[cut], signal[cut], 122.5e9, ends, 4)


def test_forward_compression_of_a_linear_stage():
    y = np.array([[1e-3 + 8e-3j, -2e-4], [15e-3 - 3e-3j, 5e-4 + 7e-3j]])
    v1 = np.array([0.01, 0.1, 0.3]) * np.exp(0.2j)
    v2 = -0.5 * v1 * np.exp(1j)
    i2 = y[1, 0] * v1 + y[1, 1] * v2
    drive, ratio = forward_compression(y, v1, v2, i2)
    assert ratio == pytest.approx([1, 1, 1], abs=1e-12)
    assert drive == pytest.approx(np.abs((y[1, 0] - y[0, 1]) * v1), rel=1e-12)


def test_every_parameter_is_declared_in_the_model():
    blocks = {cell: np.eye(2) * 1e-3 for cell in ("match_in", "lna_stage1", "match_inter", "lna_stage2", "match_out")}
    noise = {"lna_stage1": (1e-23, 1e-22, 1e-23j), "lna_stage2": (1e-23, 1e-22, 0)}
    saturation = {"lna_stage1": 2e-3, "lna_stage2": 4e-3}
    parameters = model_parameters(blocks, 1e-4 + 1e-3j, noise, saturation, decks.CARRIER)
    declared = set(re.findall(r"parameter real (\w+)", MODEL.read_text()))
    assert set(parameters) <= declared
    card = model_card("towlna_corner", parameters)
    assert card.startswith(".model towlna_corner towlna_lna")
    assert card.count("\n+ ") == len(parameters)


def test_a_nan_parameter_raises():
    blocks = {cell: np.eye(2) * 1e-3 for cell in ("match_in", "lna_stage1", "match_inter", "lna_stage2", "match_out")}
    blocks["match_out"][0, 0] = np.nan
    with pytest.raises(ValueError):
        model_parameters(blocks, 1e-4, {"lna_stage1": (0, 0, 0), "lna_stage2": (0, 0, 0)},
                         {"lna_stage1": 1e-3, "lna_stage2": 1e-3}, decks.CARRIER)


def test_truncated_block_run_raises(cases, tmp_path):
    from towlna.model.bench import block_admittances
    from towlna.spice import SpiceOutputError

    content = (cases / "ladder_sp.raw").read_bytes()
    (tmp_path / "lna_stage1.raw").write_bytes(content[: len(content) - 100])
    with pytest.raises(SpiceOutputError):
        block_admittances(tmp_path)
