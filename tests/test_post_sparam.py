import shutil

import numpy as np
import pytest

from towlna.network import _MODES
from towlna.post import BenchError, sparam
from towlna.spice import SpiceOutputError

# 121.5, 122.5 and 123.5 GHz with one point each side
FREQUENCY = np.array([120e9, 121.5e9, 122.5e9, 123.5e9, 125e9])
CARRIER = 2


def four_port(sdd21=10.0, sdc21=0.0, scd21=0.0, s11=0.1):
    """Single-ended S of a differential two-port built from its modes, the carrier values at index 2."""
    modal = np.zeros((len(FREQUENCY), 4, 4), dtype=complex)
    modal[:, 0, 0] = modal[:, 1, 1] = 0.05
    modal[:, 2, 2] = modal[:, 3, 3] = 0.5
    modal[:, 1, 0] = 1.0
    modal[:, 0, 1] = modal[:, 2, 3] = 0.01
    modal[:, 3, 2] = 0.02
    # conversion off the carrier is larger, so reading the wrong point shows
    modal[:, 1, 2] = modal[:, 3, 0] = 0.5
    modal[CARRIER, 1, 0] = sdd21
    modal[CARRIER, 0, 0] = s11
    modal[CARRIER, 1, 2] = sdc21
    modal[CARRIER, 3, 0] = scd21
    return _MODES.T @ modal @ _MODES


def test_known_answer():
    # Sdd21 10 (20 dB), Sdc21 0.01 (-40 dB), Scd21 0.001 (-60 dB): 60 dB of margin
    result = sparam.sparam_figures(FREQUENCY, four_port(10, 0.01, 0.001))
    assert result["gain_db"] == pytest.approx(20)
    assert result["conversion_dc_db"] == pytest.approx(-40)
    assert result["conversion_cd_db"] == pytest.approx(-60)
    assert result["conversion_margin_db"] == pytest.approx(60)
    assert result["s11_db"] == pytest.approx(20 * np.log10(0.1))


@pytest.mark.parametrize("sdc21, scd21", [(0.02, 0.005), (0.005, 0.02)])
def test_margin_from_the_worse_conversion_either_way_round(sdc21, scd21):
    # -33.98 dB is the worse, so the margin is 20 + 33.98 dB whichever conversion it is
    result = sparam.sparam_figures(FREQUENCY, four_port(10, sdc21, scd21))
    assert result["conversion_margin_db"] == pytest.approx(20 - 20 * np.log10(0.02))
    assert result["conversion_margin_db"] == pytest.approx(53.979, abs=1e-3)


def test_margin_follows_the_gain():
    # half the gain takes 6.02 dB off the margin
    full = sparam.sparam_figures(FREQUENCY, four_port(10, 0.01, 0.01))["conversion_margin_db"]
    half = sparam.sparam_figures(FREQUENCY, four_port(5, 0.01, 0.01))["conversion_margin_db"]
    assert full - half == pytest.approx(20 * np.log10(2))


def test_perfect_match_is_floored_not_failed():
    result = sparam.sparam_figures(FREQUENCY, four_port(10, 0.0, 0.0))
    assert result["conversion_dc_db"] == pytest.approx(-300)
    assert result["conversion_cd_db"] == pytest.approx(-300)
    assert result["conversion_margin_db"] == pytest.approx(320)


def test_grid_without_the_carrier_fails():
    with pytest.raises(BenchError):
        sparam.sparam_figures(FREQUENCY + 0.2e9, four_port())


def test_missing_garbled_and_wrong_outputs_fail(tmp_path, monkeypatch, cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    shutil.copy(cases / "settled_op.log", tmp_path / "run.log")
    with pytest.raises(SpiceOutputError):
        sparam.main()

    (tmp_path / "sparam.raw").write_text("Title: sparam\nPlotname: SP Analysis\nNo. Variables: 17\n")
    with pytest.raises(SpiceOutputError):
        sparam.main()

    # a two-port run from 1 to 10 GHz
    shutil.copy(cases / "ladder_sp.raw", tmp_path / "sparam.raw")
    with pytest.raises((BenchError, SpiceOutputError)):
        sparam.main()
