import numpy as np
import pytest

from towlna import spice
from towlna.network import z_to_s
from towlna.spice import SpiceOutputError


def tee_z(frequency):
    # R1 = 50 and R3 = 10 in series arms, C1 = 1 pF in the shunt arm
    shunt = 1 / (2j * np.pi * frequency * 1e-12)
    return np.array([[[50 + x, x], [x, 10 + x]] for x in shunt])


def test_ascii_with_two_plots(cases):
    ac, op = spice.read_raw(cases / "ladder_ascii.raw")
    assert ac.name == "AC Analysis"
    assert op.name == "Operating Point"
    assert ac.variables[:4] == ["frequency", "v(in)", "v(out)", "v(out2)"]
    assert np.array_equal(ac.get("frequency"), [1e9, 2e9, 3e9])
    assert op.points == 1

    # 1 V behind 50 ohm into R1, then C1 in parallel with R3 and the 50 ohm port
    frequency = ac.get("frequency")
    shunt = 1 / (1 / 60 + 2j * np.pi * frequency * 1e-12)
    assert np.allclose(ac.get("V(OUT)"), shunt / (100 + shunt))


def test_sp_plot_gives_port_matrices(cases):
    plot = spice.read_plot(cases / "ladder_sp.raw")
    frequency = plot.scale
    assert np.allclose(spice.port_matrix(plot, "z"), tee_z(frequency))
    assert np.allclose(spice.port_matrix(plot, "s"), z_to_s(tee_z(frequency)))
    assert not np.allclose(spice.port_matrix(plot, "s")[:, 0, 0], spice.port_matrix(plot, "s")[:, 1, 1])


def test_port_subset_picks_and_orders(cases):
    plot = spice.read_plot(cases / "ladder_sp.raw")
    whole = spice.port_matrix(plot, "s")
    swapped = spice.port_matrix(plot, "s", ports=[2, 1])
    assert np.allclose(swapped[:, 0, 0], whole[:, 1, 1])
    assert np.allclose(swapped[:, 0, 1], whole[:, 1, 0])
    assert spice.port_matrix(plot, "s", ports=[2]).shape == (plot.points, 1, 1)
    with pytest.raises(spice.SpiceOutputError):
        spice.port_matrix(plot, "s", ports=[1, 3])


def test_binary_matches_ascii(cases):
    sp_binary, op_binary = spice.read_raw(cases / "ladder_binary.raw")
    sp_ascii = spice.read_plot(cases / "ladder_sp.raw")
    op_ascii = spice.read_plot(cases / "ladder_ascii.raw", "operating")
    assert sp_binary.variables == sp_ascii.variables
    for name in sp_ascii.variables:
        assert np.allclose(sp_binary.get(name), sp_ascii.get(name), rtol=1e-12, atol=1e-15)
    for name in op_ascii.variables:
        assert np.allclose(op_binary.get(name), op_ascii.get(name))


def test_binary_real_transient(cases):
    plot = spice.read_plot(cases / "tone.raw")
    assert plot.variables == ["time", "v(out)"]
    assert plot.get("time").dtype == float
    assert plot.get("time")[-1] == pytest.approx(4e-9)
    assert np.ptp(np.diff(plot.get("time"))) > 1e-12


def test_missing_vector_and_plot(cases):
    plot = spice.read_plot(cases / "ladder_sp.raw")
    with pytest.raises(SpiceOutputError, match="v\\(nowhere\\)"):
        plot.get("v(nowhere)")
    with pytest.raises(SpiceOutputError):
        spice.port_matrix(plot, "h")
    with pytest.raises(SpiceOutputError):
        spice.read_plot(cases / "ladder_ascii.raw")
    with pytest.raises(SpiceOutputError):
        spice.read_plot(cases / "ladder_ascii.raw", "transient")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceOutputError):
        spice.read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(SpiceOutputError):
        spice.read_raw(tmp_path / "empty.raw")


def write_edited(tmp_path, source, old, new):
    content = source.read_bytes()
    assert old in content
    edited = tmp_path / source.name
    edited.write_bytes(content.replace(old, new, 1))
    return edited


def test_truncated_ascii_fails(tmp_path, cases):
    content = (cases / "ladder_sp.raw").read_bytes()
    for cut in (len(content) - 60, len(content) // 2, 300):
        truncated = tmp_path / "truncated.raw"
        truncated.write_bytes(content[:cut])
        with pytest.raises(SpiceOutputError):
            spice.read_raw(truncated)


def test_fewer_points_than_header_fails(tmp_path, cases):
    # the first plot then runs into the header of the second
    edited = write_edited(tmp_path, cases / "ladder_ascii.raw", b"No. Points: 3", b"No. Points: 4")
    with pytest.raises(SpiceOutputError, match="3 of 4 points"):
        spice.read_raw(edited)


def test_truncated_binary_fails(tmp_path, cases):
    content = (cases / "ladder_binary.raw").read_bytes()
    for cut in (len(content) - 8, content.index(b"Binary:") + 100):
        truncated = tmp_path / "truncated.raw"
        truncated.write_bytes(content[:cut])
        with pytest.raises(SpiceOutputError):
            spice.read_raw(truncated)


def test_more_points_than_header_fails(tmp_path, cases):
    edited = write_edited(tmp_path, cases / "ladder_binary.raw", b"No. Points: 3", b"No. Points: 2")
    with pytest.raises(SpiceOutputError):
        spice.read_raw(edited)
    edited = write_edited(tmp_path, cases / "ladder_sp.raw", b"No. Points: 3", b"No. Points: 2")
    with pytest.raises(SpiceOutputError):
        spice.read_raw(edited)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 3", b"No. Points: three"),
    (b"No. Variables: 20", b"No. Variables: 19"),
    (b"Flags: complex", b"Flags: wobbly"),
    (b"Plotname: SP Analysis\n", b""),
    (b"\t2\ts_1_2", b"\t7\ts_1_2"),
    (b"\t2\ts_1_2", b"\t2\ts_1_1"),
    (b"Values:", b"Numbers:"),
])
def test_garbled_header_fails(tmp_path, cases, old, new):
    edited = write_edited(tmp_path, cases / "ladder_sp.raw", old, new)
    with pytest.raises(SpiceOutputError):
        spice.read_raw(edited)


@pytest.mark.parametrize("new", [b"3.55x762947852872e-01,", b"nan,", b"3.552762947852872e-01;"])
def test_garbled_value_fails(tmp_path, cases, new):
    edited = write_edited(tmp_path, cases / "ladder_sp.raw", b"3.552762947852872e-01,", new)
    with pytest.raises(SpiceOutputError):
        spice.read_raw(edited)


def test_measures_read(cases):
    assert spice.read_meas(cases / "ladder.log", ["out_db"]) == {"out_db": pytest.approx(-9.390322)}


def test_measures_fail(tmp_path, cases):
    log = cases / "ladder.log"
    with pytest.raises(SpiceOutputError, match="failed"):
        spice.read_meas(log, ["out_db", "out_beyond"])
    with pytest.raises(SpiceOutputError, match="no value"):
        spice.read_meas(log, ["out_gain"])
    with pytest.raises(SpiceOutputError):
        spice.read_meas(tmp_path / "absent.log", ["out_db"])

    garbled = write_edited(tmp_path, log, b"-9.390322e+00", b"-9.39o322e+00")
    with pytest.raises(SpiceOutputError, match="cannot read"):
        spice.read_meas(garbled, ["out_db"])


def test_failed_measure_with_stale_value_fails(tmp_path):
    # ngspice keeps the old value of a failed measure, so a later print shows it
    log = tmp_path / "stale.log"
    log.write_text(
        "gain_db             =  1.200000e+01\n"
        "Error: measure  gain_db  find(AT) : out of interval\n"
        " meas ac gain_db find vdb(out) at=9e9 failed!\n"
        "gain_db = 1.200000e+01\n"
    )
    with pytest.raises(SpiceOutputError, match="failed"):
        spice.read_meas(log, ["gain_db"])
