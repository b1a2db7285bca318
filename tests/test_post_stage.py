import shutil

import numpy as np
import pytest

from towlna.network import _MODES
from towlna.post import BenchError, stage
from towlna.spice import SpiceOutputError

FREQUENCY = np.array([10e9, 100e9, 200e9])

# Differential two-ports, mu and mu' by hand from (1 - |s11|^2) / (|s22 - D conj(s11)| + |s12 s21|)
# and its mirror, D = s11 s22 - s12 s21:
#   10 GHz, no gain:  s11 0.8, s12 0.1, s21 0.5, s22 0, D -0.05, mu 4.0, mu' 1 / 0.85 = 1.176471
#   100 GHz, gain 2:  s11 0.5, s12 0.1, s21 2, s22 0, D -0.2, mu 2.5, mu' 1 / 0.7 = 1.428571
#   200 GHz, gain 3:  s11 0.5, s12 0.1, s21 3, s22 0, D -0.3, mu 1.666667, mu' 1 / 0.8 = 1.25
DIFFERENTIAL = np.array([
    [[0.8, 0.1], [0.5, 0.0]],
    [[0.5, 0.1], [2.0, 0.0]],
    [[0.5, 0.1], [3.0, 0.0]],
])

# Common mode, reciprocal and symmetric, so mu = mu':
#   s11 = s22 0.2, s12 = s21 0.1: D 0.03, mu 0.96 / 0.204 = 4.705882
#   s11 = s22 0.9, s12 = s21 0.05: D 0.8075, mu 0.19 / 0.17575 = 1.081081
PASSIVE = [[0.2, 0.1], [0.1, 0.2]]
LOSSY = [[0.9, 0.05], [0.05, 0.9]]


def four_port(dd, cc):
    modal = np.zeros((len(dd), 4, 4), dtype=complex)
    modal[:, :2, :2] = dd
    modal[:, 2:, 2:] = cc
    return _MODES.T @ modal @ _MODES


def test_least_mu_overall_and_where_the_stage_has_gain():
    result = stage.stage_figures(FREQUENCY, four_port(DIFFERENTIAL, np.array([PASSIVE, LOSSY, PASSIVE])))
    assert result["mu_dd"] == pytest.approx(1.176471, rel=1e-6)
    assert result["mu_dd_ghz"] == pytest.approx(10)
    assert result["mu_dd_gain"] == pytest.approx(1.25, rel=1e-6)
    assert result["mu_dd_gain_ghz"] == pytest.approx(200)
    assert result["mu_cc"] == pytest.approx(1.081081, rel=1e-6)
    assert result["mu_cc_gain_ghz"] == pytest.approx(100)
    assert result["mu_min"] == pytest.approx(1.081081, rel=1e-6)
    assert result["gain_points"] == 2


def test_worst_mode_either_way_round():
    # the same figures with the modes exchanged must still pick the lesser
    cc = np.array([PASSIVE, PASSIVE, PASSIVE])
    result = stage.stage_figures(FREQUENCY, four_port(DIFFERENTIAL, cc))
    assert result["mu_cc"] == pytest.approx(4.705882, rel=1e-6)
    assert result["mu_min"] == pytest.approx(1.176471, rel=1e-6)


def test_gain_mask_follows_sdd21_not_its_inverse():
    # with the outputs reversed the stage has no gain above 0 dB anywhere
    reversed_stage = DIFFERENTIAL[:, ::-1, ::-1].copy()
    reversed_stage[:, 1, 0] = 0.5
    result = stage.stage_figures(FREQUENCY, four_port(reversed_stage, np.array([PASSIVE] * 3)))
    assert result["gain_points"] == 0
    assert "mu_dd_gain" not in result
    assert result["mu_min"] == pytest.approx(min(result["mu_dd"], result["mu_cc"]))


def test_missing_output_fails(tmp_path, monkeypatch, cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    shutil.copy(cases / "settled_op.log", tmp_path / "run.log")
    with pytest.raises(SpiceOutputError):
        stage.main()


def test_garbled_and_short_outputs_fail(tmp_path, monkeypatch, cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    shutil.copy(cases / "settled_op.log", tmp_path / "run.log")
    (tmp_path / "stage.raw").write_text("Title: stage\nPlotname: SP Analysis\nNo. Variables: 17\n")
    with pytest.raises(SpiceOutputError):
        stage.main()

    # a two-port sweep that stops short of 300 GHz
    shutil.copy(cases / "ladder_sp.raw", tmp_path / "stage.raw")
    with pytest.raises((BenchError, SpiceOutputError)):
        stage.main()
