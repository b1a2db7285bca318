from pathlib import Path

import pytest

from towlna.design import crossed

CONFIG = Path(__file__).parent.parent / "design" / "crossed.toml"

SPARAM_LOG = """\
sparam ff_low_hot: gain_db=12.09, s11_db=-22.59
row gain, met on the schematic: 12.09 dB (at least 10) at ff_low_hot
row s11, missed on the schematic: -5.1 dB (at most -7) at ff_low_hot
Not a sign-off.
"""


def test_figures_and_missed_rows():
    figures, missed = crossed.read_log(SPARAM_LOG, "sparam", "ff_low_hot")
    assert figures == {"gain_db": 12.09, "s11_db": -22.59}
    assert missed == ["s11 (missed on the schematic)"]


def test_other_corner_or_bench_gives_no_figures():
    assert crossed.read_log(SPARAM_LOG, "sparam", "ss_res_bcs")[0] is None
    assert crossed.read_log(SPARAM_LOG, "tran", "ff_low_hot")[0] is None
    assert crossed.read_log("", "sparam", "ff_low_hot") == (None, [])


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        crossed.read_log("sparam ff_low_hot: gain_db=12.0.9\n", "sparam", "ff_low_hot")


def test_least_mu_with_gain_takes_every_network():
    figures = {"mu_min": 0.5, "mu_dd_amp_gain": 1.2, "mu_cc_stage2_gain": 1.05, "mu_dd_stage1_gain_ghz": 0.1}
    assert crossed.least_with_gain(figures) == 1.05
    with pytest.raises(crossed.CrossedError):
        crossed.least_with_gain({"mu_min": 1.02})


def test_plan_runs_testmode_only_where_listed():
    corners = crossed.crossings(CONFIG)
    runs = crossed.plan(corners)
    assert len(runs) == len(corners) * len(crossed.BENCHES) + len(crossed.TESTMODE)
    assert {corner for corner, bench in runs if bench == "testmode"} == set(crossed.TESTMODE)
    with pytest.raises(crossed.CrossedError):
        crossed.plan(["cap_wcs_hbt_bcs"])


def test_table_marks_failed_and_missing_runs(tmp_path):
    corners = crossed.crossings(CONFIG)
    runs = crossed.plan(corners)
    for corner, bench in runs[1:]:
        (tmp_path / f"{corner}.{bench}.log").write_text(f"{bench} {corner}: figure_mv=2.5, mu_dd_amp_gain=1.1\n")
    first_corner, first_bench = runs[0]
    (tmp_path / f"{first_corner}.{first_bench}.log").write_text("ngspice stopped\n")

    output, failed, missed = crossed.table(tmp_path, corners)
    assert failed == [f"{first_bench} at {first_corner}: no figures, see {tmp_path / f'{first_corner}.{first_bench}.log'}"]
    assert missed == []
    assert (tmp_path / "table.md").read_text() == output
    assert output.startswith("Each block as signoff/towlna.toml sets it")
    summary = output.splitlines()[4]
    assert summary.startswith(f"| {first_corner} | failed |")


def test_schematic_run_says_so(tmp_path):
    output = crossed.table(tmp_path, crossed.crossings(CONFIG), schematic=True)[0]
    assert output.startswith("Every block from its schematic")
