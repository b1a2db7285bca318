import json

import pytest

from towlna.design import branches

CELL = "branch_stage"


@pytest.fixture
def netlist(cases):
    return cases / "branch_stage.spice"


@pytest.fixture
def estimates(cases):
    return cases / "branch_stage.branches.json"


def write_estimates(path, table):
    path.write_text(json.dumps(table))
    return path


def series(text):
    """Inductor value (pH) and the far plate of every capacitor, checked to sit in series."""
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    inductors = {words[2]: (words[1], words[3]) for words in lines if words[0].startswith("L")}
    found = {}
    for words in lines:
        if words[-1] != "w=6.2u" and words[-1] != "w=1.19u":
            continue
        inner = words[1]
        assert sum(inner in other[1:] for other in lines) == 2, f"{inner} joins more than its inductor"
        near, value = inductors[inner]
        assert value.endswith("p")
        found[words[0]] = (near, words[2], float(value[:-1]))
    return found


def test_doubled_estimates_take_the_largest_on_each_pair(netlist, estimates):
    text, values = branches.branch_netlist(CELL, netlist, estimates)
    assert values == {"X2": 8.0, "X4": 8.0, "X5": 7.0, "X7": 7.0, "X3": 3.0, "X6": 3.0, "X8": 3.0}
    assert series(text) == {
        "X2": ("bp", "cn", 8.0), "X4": ("cn", "bp", 8.0),
        "X5": ("bn", "cp", 7.0), "X7": ("bn", "cp", 7.0),
        "X3": ("ep", "en", 3.0), "X6": ("ep", "en", 3.0), "X8": ("ep", "en", 3.0),
    }


def test_everything_else_is_kept(netlist, estimates):
    text = branches.branch_netlist(CELL, netlist, estimates)[0]
    original = netlist.read_text().splitlines()
    kept = [line for line in original if "cap_cmim" not in line]
    rewritten = [line for line in text.splitlines()
                 if not line.startswith("*") and "cap_cmim" not in line and not line.startswith("L")]
    assert rewritten == [line for line in kept if not line.startswith("*")]
    assert ".subckt branch_stage bp bn cp cn ib isense vdd vss" in text.splitlines()


def test_inner_node_avoids_a_used_name(netlist, estimates):
    text = branches.branch_netlist(CELL, netlist, estimates)[0]
    assert "LX2 bp X2_l_ 8p" in text.splitlines()
    assert "X2 X2_l_ cn cap_cmim l=1.19u w=1.19u" in text.splitlines()


def test_factor_and_fixed_values(netlist, estimates):
    values = branches.branch_netlist(CELL, netlist, estimates, factor=1)[1]
    assert values["X2"] == 4.0 and values["X3"] == 1.5
    values = branches.branch_netlist(CELL, netlist, estimates, fixed={"cn": 26, "ce": 13})[1]
    assert {values[name] for name in ("X2", "X4", "X5", "X7")} == {26}
    assert {values[name] for name in ("X3", "X6", "X8")} == {13}


def test_count_on_a_pair_must_match(netlist, estimates, tmp_path):
    table = json.loads(estimates.read_text())
    fewer = dict(table, branches=[branch for branch in table["branches"] if branch["name"] != "ce3"])
    with pytest.raises(branches.BranchError, match="2 branches .* but 3 capacitors on en ep"):
        branches.branch_netlist(CELL, netlist, write_estimates(tmp_path / "fewer.json", fewer))

    extra = dict(table["branches"][0], name="cnp3")
    more = dict(table, branches=table["branches"] + [extra])
    with pytest.raises(branches.BranchError, match="3 branches .* but 2 capacitors on bp cn"):
        branches.branch_netlist(CELL, netlist, write_estimates(tmp_path / "more.json", more))


def test_capacitor_without_branch_fails(netlist, estimates, tmp_path):
    table = json.loads(estimates.read_text())
    table["branches"] = [branch for branch in table["branches"] if not branch["name"].startswith("cnn")]
    with pytest.raises(branches.BranchError, match="X5 .* has no branch"):
        branches.branch_netlist(CELL, netlist, write_estimates(tmp_path / "cut.json", table))


@pytest.mark.parametrize("change", [
    {"inductance_ph": -4.0},
    {"inductance_ph": 0},
    {"inductance_ph": "4 pH"},
    {"kind": "cm"},
    {"nets": ["bp"]},
    {"nets": ["bp", "bp"]},
])
def test_garbled_branch_fails(netlist, estimates, tmp_path, change):
    table = json.loads(estimates.read_text())
    table["branches"][1].update(change)
    with pytest.raises(branches.BranchError):
        branches.branch_netlist(CELL, netlist, write_estimates(tmp_path / "garbled.json", table))


def test_missing_or_garbled_files_fail(netlist, estimates, tmp_path):
    with pytest.raises(branches.BranchError, match="missing"):
        branches.branch_netlist(CELL, netlist, tmp_path / "none.json")
    with pytest.raises(branches.BranchError, match="missing"):
        branches.branch_netlist(CELL, tmp_path / "none.spice", estimates)

    cut = tmp_path / "cut.json"
    cut.write_text(estimates.read_text()[:300])
    with pytest.raises(branches.BranchError, match="not JSON"):
        branches.branch_netlist(CELL, netlist, cut)
    with pytest.raises(branches.BranchError, match="not the branch estimates"):
        branches.read_branches(estimates, "lna_stage2")

    spaced = tmp_path / "spaced.spice"
    spaced.write_text(netlist.read_text().replace("l=1.19u w=1.19u", "l = 1.19u w = 1.19u", 1))
    with pytest.raises(branches.BranchError, match="cannot read"):
        branches.branch_netlist(CELL, spaced, estimates)
    headless = tmp_path / "headless.spice"
    headless.write_text("\n".join(line for line in netlist.read_text().splitlines() if not line.startswith(".subckt")))
    with pytest.raises(branches.BranchError, match="one subcircuit"):
        branches.branch_netlist(CELL, headless, estimates)


def test_main_writes_nothing_when_a_cell_fails(cases, tmp_path):
    out = tmp_path / "out"
    with pytest.raises(SystemExit) as stop:
        branches.main([CELL, "lna_stage9", "--extracted", str(cases), "--estimates", str(cases), "--out", str(out)])
    assert "lna_stage9" in str(stop.value.code)
    assert not out.exists()

    branches.main([CELL, "--fixed", "26", "13", "--extracted", str(cases), "--estimates", str(cases), "--out", str(out)])
    assert "LX3 ep X3_l 13p" in (out / f"{CELL}.spice").read_text().splitlines()
