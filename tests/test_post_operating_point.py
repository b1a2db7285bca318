import shutil
import subprocess
import sys

import pytest

from towlna.model import bench
from towlna.post import BenchError, check_operating_point, check_run, noise, operating_point, sparam, stability, stage, tran


def test_transient_fallback_fails(cases):
    with pytest.raises(BenchError, match="Transient op started"):
        check_operating_point(cases / "floating_op.log")


def test_converged_logs_pass(cases):
    check_operating_point(cases / "settled_op.log")
    # dynamic gmin stepping that converged is no fallback
    check_operating_point(cases / "sparam_run.log")


def test_failed_transient_op_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                   "Error: Transient op failed, timestep too small\n")
    with pytest.raises(BenchError, match="Transient op failed"):
        check_operating_point(log)


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(BenchError):
        check_operating_point(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("")
    with pytest.raises(BenchError, match="no analysis"):
        check_operating_point(tmp_path / "run.log")


def test_run_folder_log(tmp_path, monkeypatch, cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchError):
        check_run()
    shutil.copy(cases / "floating_op.log", tmp_path / "run.log")
    with pytest.raises(BenchError):
        check_run()
    shutil.copy(cases / "settled_op.log", tmp_path / "run.log")
    check_run()


@pytest.mark.parametrize("post", [sparam, noise, stability, tran, stage])
def test_every_post_checks_first(tmp_path, monkeypatch, cases, post):
    # the fallback is reported before any missing output
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    shutil.copy(cases / "floating_op.log", tmp_path / "run.log")
    with pytest.raises(BenchError, match="transient"):
        post.main()


def test_plain_deck_post(tmp_path, cases):
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    command = [sys.executable, "-m", operating_point.__name__]
    shutil.copy(cases / "floating_op.log", tmp_path / "run.log")
    assert subprocess.run(command, env=environment, capture_output=True).returncode != 0
    shutil.copy(cases / "settled_op.log", tmp_path / "run.log")
    done = subprocess.run(command, env=environment, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout == ""


def fake_ngspice(log_case):
    def run(command, cwd, stdout, stderr):
        stdout.write(log_case.read_text())
        return subprocess.CompletedProcess(command, 0)
    return run


def test_model_bench_runs_fail_on_the_fallback(tmp_path, monkeypatch, cases):
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice(cases / "floating_op.log"))
    with pytest.raises(BenchError, match="transient"):
        bench.simulate(tmp_path, "block", "* deck\n.end\n")

    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice(cases / "settled_op.log"))
    bench.simulate(tmp_path, "block", "* deck\n.end\n")
