import json
import shutil

import pytest

from towlna.design import branches

CELL = "branch_stage"


@pytest.fixture
def netlist(cases):
    return cases / "branch_stage.spice"


@pytest.fixture
def estimates(cases):
    return cases / "branch_stage.branches.json"


@pytest.fixture
def ext(cases):
    return cases / "branch_stage.ext"


def edited(tmp_path, estimates, change):
    table = json.loads(estimates.read_text())
    change(table)
    path = tmp_path / "edited.branches.json"
    path.write_text(json.dumps(table))
    return path


def lines_of(text):
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


def graph(text):
    """Inductor values (pH) between node pairs of a written netlist, each through its 1 mohm resistor."""
    words = lines_of(text)
    series = [line for line in words if line[0].startswith("R") and line[1].startswith("br_l_")]
    assert series and all(line[3] == "0.001" for line in series)
    resistors = {line[1]: line[2] for line in series}
    return {frozenset((line[1], resistors[line[2]])): float(line[3][:-1])
            for line in words if line[0].startswith("L")}


# own nodes

def test_each_device_and_plate_gets_its_own_node(netlist, estimates, ext):
    text, _ = branches.branch_netlist(CELL, netlist, estimates, ext)
    words = {line[0]: line[1:] for line in lines_of(text)}
    assert words["X0"][:4] == ["br_q0_c", "br_q0_b", "br_q0_e", "vss"]
    assert words["X1"][:4] == ["br_q1_c", "br_q1_b", "br_q1_e", "vss"]
    assert words["X2"][:2] == ["br_cn1_bp", "net_1"]
    assert words["X3"][:2] == ["br_cn1_cn", "net_1"]
    assert words["X5"][:2] == ["br_cn2_cp", "net_2"]
    assert words["X6"][:2] == ["br_ce1_ep", "br_ce1_en"]
    # tails and the extraction's own capacitances stay on the merged nets
    assert words["X7"][:3] == ["ep", "ib", "vss"]
    assert words["Cw0"] == ["bp", "cn", "4.0377e-16"]


def test_pieces_carry_the_factor(netlist, estimates, ext):
    doubled = graph(branches.branch_netlist(CELL, netlist, estimates, ext)[0])
    once = graph(branches.branch_netlist(CELL, netlist, estimates, ext, factor=1)[0])
    assert once[frozenset(("br_q0_b", "br_bp_tap"))] == 1.0
    assert once[frozenset(("br_cn1_cn", "br_q1_c"))] == 0.8
    assert doubled[frozenset(("br_bp_tap", "bp"))] == 4.0
    assert len(once) == 13


def test_path_to_each_port_is_the_sum_of_its_pieces(netlist, estimates, ext):
    _, summary = branches.branch_netlist(CELL, netlist, estimates, ext)
    assert summary["q0"] == {"bp": 6.0, "cp": 6.0, "ep": 3.0}
    assert summary["q1"] == {"bn": 2.4, "cn": 6.6, "en": 3.2}


def test_inductors_sit_inside_the_subcircuit(netlist, estimates, ext):
    text = branches.branch_netlist(CELL, netlist, estimates, ext)[0].splitlines()
    ends = next(index for index, line in enumerate(text) if line.startswith(".ends"))
    assert all(index < ends for index, line in enumerate(text) if line.startswith("L"))
    assert ".subckt branch_stage bp bn cp cn ib isense vdd vss" in text


# the drawing against the extraction

def test_a_plate_on_the_wrong_net_fails(netlist, estimates, ext, tmp_path):
    def swap(table):
        table["parts"][0]["caps"][0]["plates"] = ["cn", "mid"]
        table["parts"][0]["caps"][1]["plates"] = ["bp", "mid"]
    with pytest.raises(branches.BranchError, match="is on"):
        branches.branch_netlist(CELL, netlist, edited(tmp_path, estimates, swap), ext)


def test_a_device_away_from_its_place_fails(netlist, estimates, ext, tmp_path):
    def move(table):
        table["devices"][1]["x_um"] = 3.5
    with pytest.raises(branches.BranchError, match="no single extracted npn13G2"):
        branches.branch_netlist(CELL, netlist, edited(tmp_path, estimates, move), ext)


def test_halves_swapped_in_the_drawing_fail(netlist, estimates, ext, tmp_path):
    def swap(table):
        table["devices"][0]["half"], table["devices"][1]["half"] = "N", "P"
    with pytest.raises(branches.BranchError):
        branches.branch_netlist(CELL, netlist, edited(tmp_path, estimates, swap), ext)


def test_an_extra_extracted_device_fails(netlist, estimates, ext, tmp_path):
    more = tmp_path / "more.spice"
    more.write_text(netlist.read_text().replace("X1 cn bn en", "X9 cn bn en vss npn13g2 nx=1\nX1 cn bn en"))
    with pytest.raises(branches.BranchError, match="1 drawn and 2 extracted npn13g2"):
        branches.branch_netlist(CELL, more, estimates, ext)


def test_a_stack_whose_middle_joins_three_caps_fails(netlist, estimates, ext, tmp_path):
    odd = tmp_path / "odd.spice"
    odd.write_text(netlist.read_text().replace("X4 bn net_2", "X4 bn net_1"))
    with pytest.raises(branches.BranchError, match="joins 3 caps"):
        branches.branch_netlist(CELL, odd, estimates, ext)


# the graph

@pytest.mark.parametrize("change, message", [
    (lambda t: t["pieces"].pop(0), "loose end|not joined"),
    (lambda t: t["pieces"].append(dict(t["pieces"][0], name="loop", **{"from": "bp.tap", "to": "q0.b"})), "loop"),
    (lambda t: t["pieces"].append(dict(t["pieces"][0], name="cross", **{"from": "q0.b", "to": "cp"})), "join bp to"),
    (lambda t: t["pieces"].append(dict(t["pieces"][0], name="stub", **{"from": "q0.b", "to": "nowhere"})), "loose end"),
    (lambda t: t["pieces"][3].update(inductance_ph=0), "not above zero"),
    (lambda t: t["pieces"][3].update(inductance_ph="3 pH"), "not a number"),
    (lambda t: t["pieces"][3].update(kind="via"), "kind"),
    (lambda t: t["parts"][2].update(devices=["q0", "q9"]), "not two drawn devices"),
    (lambda t: t["parts"][2].update(devices=["q1", "q0"]), "no terminal on"),
    (lambda t: t["parts"][0]["caps"].pop(), "its one cap"),
    (lambda t: t["devices"][0].update(half="X"), "neither P nor N"),
])
def test_a_garbled_drawing_fails(netlist, estimates, ext, tmp_path, change, message):
    with pytest.raises(branches.BranchError, match=message):
        branches.branch_netlist(CELL, netlist, edited(tmp_path, estimates, change), ext)


def test_missing_or_garbled_files_fail(netlist, estimates, ext, tmp_path):
    with pytest.raises(branches.BranchError, match="missing"):
        branches.branch_netlist(CELL, netlist, tmp_path / "none.json", ext)
    with pytest.raises(branches.BranchError, match="missing"):
        branches.branch_netlist(CELL, tmp_path / "none.spice", estimates, ext)
    with pytest.raises(branches.BranchError, match="missing"):
        branches.branch_netlist(CELL, netlist, estimates, tmp_path / "none.ext")

    cut = tmp_path / "cut.json"
    cut.write_text(estimates.read_text()[:300])
    with pytest.raises(branches.BranchError, match="not JSON"):
        branches.branch_netlist(CELL, netlist, cut, ext)
    with pytest.raises(branches.BranchError, match="not the branch estimates"):
        branches.read_drawing(estimates, "lna_stage2")

    unscaled = tmp_path / "unscaled.ext"
    unscaled.write_text("\n".join(line for line in ext.read_text().splitlines() if not line.startswith("scale")))
    with pytest.raises(branches.BranchError, match="scale"):
        branches.branch_netlist(CELL, netlist, estimates, unscaled)
    cut_ext = tmp_path / "cut.ext"
    cut_ext.write_text(ext.read_text().replace('"nc0" 0 0\n', "\n", 1))
    with pytest.raises(branches.BranchError, match="terminals"):
        branches.branch_netlist(CELL, netlist, estimates, cut_ext)

    spaced = tmp_path / "spaced.spice"
    spaced.write_text(netlist.read_text().replace("l=1.39u w=1.39u", "l = 1.39u w = 1.39u", 1))
    with pytest.raises(branches.BranchError, match="cannot read"):
        branches.branch_netlist(CELL, spaced, estimates, ext)
    headless = tmp_path / "headless.spice"
    headless.write_text("\n".join(line for line in netlist.read_text().splitlines() if not line.startswith(".subckt")))
    with pytest.raises(branches.BranchError, match="one subcircuit"):
        branches.branch_netlist(CELL, headless, estimates, ext)


def test_budget_records_are_still_read(estimates):
    found = {branch.name: branch for branch in branches.read_branches(estimates, CELL)}
    assert found["ce1"].inductance_ph == 0.85 and found["cn2"].nets == frozenset(("bn", "cp"))


def test_main_writes_nothing_when_a_cell_fails(cases, tmp_path):
    extraction = tmp_path / "signoff" / "stage.extract" / "cells" / CELL
    extraction.mkdir(parents=True)
    shutil.copy(cases / "branch_stage.ext", extraction / "flat.ext")
    out = tmp_path / "out"
    common = ["--extracted", str(cases), "--estimates", str(cases), "--ext", str(tmp_path / "signoff"), "--out", str(out)]
    with pytest.raises(SystemExit) as stop:
        branches.main([CELL, "lna_stage9", *common])
    assert "lna_stage9" in str(stop.value.code)
    assert not out.exists()

    branches.main([CELL, "--factor", "1", *common])
    written = (out / f"{CELL}.spice").read_text().splitlines()
    assert "Lq0e br_q0_e br_l_q0e 1.5p" in written
    assert "Rq0e br_l_q0e ep 0.001" in written
