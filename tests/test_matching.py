import numpy as np
import pytest

from towlna.design import embedding, matching


def test_mim_follows_the_corner_by_area_only():
    # 4 um square: 24.0 fF of area and 0.64 fF of edge at typ
    typical = 24.64e-15
    assert matching.mim(typical, "typ") == pytest.approx(typical, rel=1e-6)
    assert matching.mim(typical, "wcs") == pytest.approx(27.04e-15, rel=1e-4)
    assert matching.mim(typical, "bcs") == pytest.approx(22.24e-15, rel=1e-4)


def test_trap_tends_to_its_resistors_and_can_be_left_out():
    omega = np.array([1e16])
    # two 125 ohm sides in series across the differential port
    assert matching.trap(omega, "dd")[0] == pytest.approx(1 / 250, rel=1e-3)
    assert matching.trap(omega, "dd", present=False)[0] == 0
    assert matching.trap(omega, "cc")[0] == 0
    low = np.array([2 * np.pi * 1e9])
    assert abs(matching.trap(low, "dd")[0]) < 1e-4


def test_series_capacitor_moves_with_the_corner():
    net = matching.Networks(20e-15, 40e-12, 50e-12, 20e-15, 50e-12, 40e-12, 20e-15)
    omega = np.array([2 * np.pi * 122.5e9])
    typical = matching.blocks(net, omega, "dd", "typ")[2]
    larger = matching.blocks(net, omega, "dd", "wcs")[2]
    assert abs(larger[0, 0, 1]) < abs(typical[0, 0, 1])


def test_core_deck_takes_each_stage_current(monkeypatch):
    monkeypatch.setattr(embedding, "core_text", lambda stage, extracted=None: f".subckt {stage}_core\n.ends")
    corner = {"hbt": "typ", "process": "tt", "res": "typ", "cap": "typ", "temp": 27.0, "vdd": 1.2}
    first = embedding.core_deck("lna_stage1", corner, "lin 3 1e9 3e9", True)
    second = embedding.core_deck("lna_stage2", corner, "lin 3 1e9 3e9", True)
    assert "Iref vdd ib dc 5.33e-05" in first.splitlines()
    assert "Iref vdd ib dc 5.4e-05" in second.splitlines()
