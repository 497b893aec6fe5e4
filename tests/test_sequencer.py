import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("sequencer_runner", ROOT / "benches" / "sequencer.py")
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)


def case(name):
    return (CASES / name).read_text()


# PARSING

def test_good_log_gives_its_count():
    assert runner.check_log(case("sequencer_good.log"), "failures") == 0


def test_count_is_read_not_assumed():
    log = "mismatch at 4200 ns: ph2 is 1, expected 0\nfailures = 12\n"
    assert runner.check_log(log, "failures") == 12


def test_log_without_the_line_fails():
    with pytest.raises(runner.BenchError, match="no 'failures = N' line"):
        runner.check_log(case("sequencer_missing.log"), "failures")


def test_garbled_count_fails():
    with pytest.raises(runner.BenchError, match="not a count"):
        runner.check_log(case("sequencer_garbled.log"), "failures")


@pytest.mark.parametrize("line", ["failures = -1", "failures = 2.0", "failures =", "failures = x"])
def test_other_malformed_counts_fail(line):
    with pytest.raises(runner.BenchError):
        runner.check_log(line + "\n", "failures")


def test_count_printed_twice_fails():
    with pytest.raises(runner.BenchError, match="2 times"):
        runner.check_log("failures = 0\nfailures = 0\n", "failures")


def test_other_figure_does_not_stand_in():
    with pytest.raises(runner.BenchError):
        runner.check_log(case("sequencer_good.log"), "unknowns")


def test_simulator_error_fails_despite_a_zero_count():
    with pytest.raises(runner.BenchError, match="reported an error"):
        runner.check_log(case("sequencer_error.log"), "failures")


# WHOLE RUN

def test_runner_prints_both_counts(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "benches/sequencer.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknowns = 0"]


def test_runner_fails_without_a_simulator(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "benches/sequencer.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert result.stdout == ""
