import importlib.util
from pathlib import Path

import pytest

STAGES = Path(__file__).resolve().parent.parent / "layout" / "stages.py"


@pytest.fixture(scope="module")
def stages():
    spec = importlib.util.spec_from_file_location("stages", STAGES)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_line_position_on_both_arms(stages):
    # P drops at -9 um: a P device at -12 um sits 3 um out, one at -3 um 6 um in
    assert stages.line_position("P", -12.0, 9.0)[:2] == ("out", pytest.approx(3.0))
    assert stages.line_position("P", -3.0, 9.0)[:2] == ("in", pytest.approx(6.0))
    # past the axis: 8.1 um to the jog at -0.9 um, 2.5 um up it and 3.8 um on
    assert stages.line_position("P", 2.9, 9.0)[:2] == ("in", pytest.approx(14.4))
    assert stages.line_position("N", 12.0, 9.0)[:2] == ("out", pytest.approx(3.0))
    assert stages.line_position("N", -2.9, 9.0)[:2] == ("in", pytest.approx(14.4))


def piece(start, end, value):
    return {"name": f"{start}-{end}", "from": start, "to": end, "kind": "bus", "inductance_ph": value}


def test_path_inductance_sums_the_way_between(stages):
    joined = stages.graph([piece("bp", "t1", 1.0), piece("t1", "q0.b", 2.0), piece("t1", "cn1.bp", 0.5)])
    assert stages.path_inductance(joined, "q0.b", "bp") == pytest.approx(3.0)
    assert stages.path_inductance(joined, "cn1.bp", "q0.b") == pytest.approx(2.5)
    assert stages.path_inductance(joined, "q0.b", "nowhere") is None


def test_check_graph_refuses_a_loose_terminal(stages):
    table = {"cell": "case", "devices": [{"name": "q0", "half": "P"}],
             "parts": [{"name": "cn1", "nets": ["bp", "cn"]}],
             "pieces": [piece("q0.b", "bp", 1.0), piece("q0.c", "cp", 1.0), piece("q0.e", "ep", 1.0),
                        piece("cn1.bp", "bp", 1.0), piece("cn1.cn", "cn", 1.0)]}
    stages.check_graph(table)
    table["pieces"] = table["pieces"][:2] + table["pieces"][3:]
    with pytest.raises(ValueError, match="q0.e"):
        stages.check_graph(table)
