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


# PHASE PAIRS

def test_pairs_from_the_timing_section_only():
    assert runner.phase_pairs(case("sequencer_timing.md")) == [("rst", "samp"), ("pre", "rd_b"), ("ph1e", "ph2")]


def test_datasheet_lists_the_pairs_of_the_circuit():
    pairs = {frozenset(pair) for pair in runner.phase_pairs((ROOT / "doc" / "datasheet.md").read_text())}
    required = [("rst", "samp"), ("samp", "pre"), ("samp", "rd_b"), ("pre", "rd_b"), ("pre", "rd_r"),
                ("pre", "rd_s"), ("rd_b", "rd_r"), ("rd_b", "rd_s"), ("rd_r", "rd_s"), ("wr_r", "wr_s"),
                ("ph1", "ph2"), ("ph1e", "ph2")]
    assert {frozenset(pair) for pair in required} <= pairs


def timing_with(old, new):
    text = case("sequencer_timing.md")
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    ("| First phase | Second phase | Hazard of an overlap |\n|---|---|---|\n| rst", "| rst", "0 tables"),
    ("First phase | Second phase | Hazard", "First | Second | Hazard", "0 tables"),
    ("| pre | rd_b |", "| pre | rd_x |", "unknown phase 'rd_x'"),
    ("| pre | rd_b |", "| pre | pre |", "paired with itself"),
    ("| pre | rd_b | pre shorts Cb to vrst |", "| pre | rd_b |", "2 cells"),
    ("| pre | rd_b | pre shorts Cb to vrst |", "| pre | rd_b | |", "without its hazard"),
    ("| pre | rd_b |", "| samp | rst |", "listed twice"),
    ("| Hazard of an overlap |\n|---|---|---|", "| Hazard of an overlap |", "no separator"),
    ("## Timing", "## Line timing", "0 '## Timing' sections"),
])
def test_missing_or_garbled_table_fails(old, new, message):
    with pytest.raises(runner.BenchError, match=message):
        runner.phase_pairs(timing_with(old, new))


def test_table_without_rows_fails():
    text = case("sequencer_timing.md")
    rows = [line for line in text.splitlines() if line.startswith("| rst | samp") or line.startswith("| pre | rd_b")
            or line.startswith("| ph1e | ph2")]
    for row in rows:
        text = text.replace(row + "\n", "")
    with pytest.raises(runner.BenchError, match="no rows"):
        runner.phase_pairs(text)


def test_pairs_become_checks():
    include = runner.pairs_include([("rst", "samp"), ("ph1e", "ph2")])
    assert "check_gap(RST, SAMP);" in include
    assert "check_gap(PH1E, PH2);" in include


# WRAPPER ORDER

def wrapper_netlist():
    return (ROOT / "benches" / "common" / "sequencer.sp").read_text()


def test_wrapper_order_from_the_channel_netlist():
    inputs, outputs = runner.wrapper_vectors(wrapper_netlist())
    assert inputs == ["gain_code[1]", "gain_code[0]", "rst_n", "clk_run"]
    assert outputs[:64] == [f"sel[{column}]" for column in range(63, -1, -1)]
    assert outputs[64:69] == ["ro_valid", "ro_read", "hold_e", "hold", "line_start"]
    assert outputs[69:73] == ["gain[3]", "gain[2]", "gain[1]", "gain[0]"]
    assert outputs[-1] == "rst"
    assert len(outputs) == 85


def test_wrapper_netlist_bridges_every_output_but_line_start():
    text = wrapper_netlist()
    for name in ["hold", "hold_e", "ro_read", "ro_valid", "sel0", "sel63", "gain3", "rst"]:
        assert f"\nr_{name} q_{name} {name} 200\n" in text
    assert "q_line_start" not in text


@pytest.mark.parametrize("old, new, message", [
    ("d_wr_s d_wr_r", "d_wr_s d_wr_s", "not the 85 ports once each"),
    ("d_sel1 d_sel0", "d_sel1 d_sel1", "not the 85 ports once each"),
    ("d_sel1 d_sel0", "d_sel1", "not the 85 ports once each"),
    ("[d_gc1 d_gc0 d_rst_n d_clk_run] [d_sel63", "[d_gc1 d_gc0 d_rst_n d_clock] [d_sel63", "unknown input node 'd_clock'"),
    ("d_hold d_ls d_g3", "d_hold d_line d_g3", "unknown output node 'd_line'"),
    ("sequencer d_cosim", "sequencer d_digital", "0 d_cosim models"),
    ("d_pre d_samp d_rst] sequencer", "d_pre d_samp d_rst] other", "0 instances"),
])
def test_garbled_wrapper_netlist_fails(old, new, message):
    text = wrapper_netlist()
    assert old in text
    with pytest.raises(runner.BenchError, match=message):
        runner.wrapper_vectors(text.replace(old, new))


# WHOLE RUN

def run_sequencer(tmp_path, *arguments, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "benches/sequencer.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def test_runner_prints_both_counts(tmp_path):
    result = run_sequencer(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknowns = 0"]


def test_runner_fails_without_a_simulator(tmp_path):
    result = run_sequencer(tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""


def test_pair_added_to_the_table_is_checked(tmp_path):
    datasheet = (ROOT / "doc" / "datasheet.md").read_text()
    last = "| ph1e | ph2 |"
    assert last in datasheet
    changed = datasheet.replace(last, "| ph2 | rd_s | overlaps on purpose, to be caught |\n" + last)
    path = tmp_path / "datasheet.md"
    path.write_text(changed)
    result = run_sequencer(tmp_path, "--datasheet", str(path))
    assert result.returncode == 0, result.stderr
    failures = runner.read_count(result.stdout, "failures")
    assert failures > 0
    assert "less than 50 ns between ph2 and rd_s" in (tmp_path / "sequencer_check.log").read_text()


def test_runner_fails_without_the_table(tmp_path):
    datasheet = (ROOT / "doc" / "datasheet.md").read_text()
    path = tmp_path / "datasheet.md"
    path.write_text(datasheet.replace("| First phase | Second phase | Hazard of an overlap |", "| Phases |"))
    result = run_sequencer(tmp_path, "--datasheet", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "tables of phase pairs" in result.stderr


@pytest.mark.parametrize("old, new", [
    ("d_wr_s d_wr_r d_rd_b", "d_wr_r d_wr_s d_rd_b"),
    ("d_sel4 d_sel3 d_sel2", "d_sel3 d_sel4 d_sel2"),
    ("d_ro_valid d_ro_read", "d_ro_read d_ro_valid"),
])
def test_wrong_wrapper_order_is_caught(tmp_path, old, new):
    netlist = wrapper_netlist()
    start = netlist.index("\naseq ")
    end = netlist.index("\n", netlist.index("] sequencer", start))
    instance = netlist[start:end]
    assert instance.count(old) == 1
    path = tmp_path / "sequencer.sp"
    path.write_text(netlist[:start] + instance.replace(old, new) + netlist[end:])
    result = run_sequencer(tmp_path, "--wrapper-netlist", str(path))
    assert result.returncode == 0, result.stderr
    assert runner.read_count(result.stdout, "failures") > 0
    assert "wrapper vector" in (tmp_path / "sequencer_check.log").read_text()
